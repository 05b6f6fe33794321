channel with a 150 uV and an 800 uV spike
.include circuits/lna.sp
.include circuits/channel.sp

* supplies and reference current
* The supplies ramp up over 20 us, because the run starts from initial conditions.
vdda vdda 0 pwl(0 0 20u {vdd})
vddd vddd 0 pwl(0 0 20u {vddd})
iref vdda iref 100n
ciref iref 0 1p

* test spike, 0.3 ms trough and 0.7 ms peak
.func lobe(x, w) = (x > 0 && x < w) ? sin(3.14159265 * x / w) : 0
.func spike(x, a) = -0.6 * a * lobe(x, 0.3m) + 0.4 * a * lobe(x - 0.3m, 0.7m)
bsrc src 0 v = spike(time - 0.3m, 150u) + spike(time - 2.7m, 800u)

* electrode model on both inputs
re_elec src e1 20k
ce_elec e1 elec 1n
rct_elec e1 elec 10G
re_ref 0 r1 20k
ce_ref r1 ref 1n
rct_ref r1 ref 10G

* threshold, 4 mV below the rest level of amp_out
vthr vthr_src 0 {0.4732*vdd - 0.004}
rthr vthr_src vthr 10k

* digital controls through a source resistance
* Each 10 ns edge is written as ten 1 ns segments, so that ngspice keeps its
* timestep short while the standard cells switch.
vclk clk_src 0 pwl(0 0 10.0u 0 10.001u {0.1*vddd} 10.002u {0.2*vddd} 10.003u {0.3*vddd}
+ 10.004u {0.4*vddd} 10.005u {0.5*vddd} 10.006u {0.6*vddd} 10.007u {0.7*vddd}
+ 10.008u {0.8*vddd} 10.009u {0.9*vddd} 10.010u {vddd} 25.260u {vddd}
+ 25.261u {0.9*vddd} 25.262u {0.8*vddd} 25.263u {0.7*vddd} 25.264u {0.6*vddd}
+ 25.265u {0.5*vddd} 25.266u {0.4*vddd} 25.267u {0.3*vddd} 25.268u {0.2*vddd}
+ 25.269u {0.1*vddd} 25.270u 0 40.518u 0) r=10.0u
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 50u 0 50.001u {0.1*vddd} 50.002u {0.2*vddd} 50.003u {0.3*vddd}
+ 50.004u {0.4*vddd} 50.005u {0.5*vddd} 50.006u {0.6*vddd} 50.007u {0.7*vddd}
+ 50.008u {0.8*vddd} 50.009u {0.9*vddd} 50.010u {vddd})
rrst rst_src rst_n 1k
vmode mode_src 0 {vddd}
rmode mode_src mode 1k
vleak leak_src 0 0
rleak0 leak_src leak0 1k
rleak1 leak_src leak1 1k

xdut elec ref amp_out peak trough vthr iref mode leak1 leak0 clk rst_n
+ cross valid boost freeze vdda vddd 0 channel

* reader loads
camp amp_out 0 0.5p
cpeak peak 0 100f
ctrough trough 0 100f

* initial state of the high-impedance nodes
* The operating point of the whole channel does not converge, because the
* amplifier inputs and vref hang on gigaohm pseudo-resistors. The run starts
* from the amplifier's own operating point at tt instead, scaled to the supply.
.ic v(xdut.xlna.inp)={0.5333*vdd} v(xdut.xlna.inn)={0.5333*vdd} v(xdut.vref)={0.4455*vdd}
+ v(amp_out)={0.4732*vdd} v(peak)={0.4732*vdd} v(trough)={0.4732*vdd}
+ v(xdut.xvref.mid)={0.4993*vdd} v(xdut.ctl)={0.283*vdd}

.control
set num_threads=1
save v(amp_out) v(peak) v(trough) v(valid) v(cross) v(boost) v(vthr) v(vddd)

tran 1u 5m uic

* crossings and the amplifier's own extremes around them
meas tran thr find v(vthr) at=0.25m
meas tran supply find v(vddd) at=0.25m
let half = supply / 2
meas tran cross1 when v(amp_out)=$&thr fall=1
meas tran cross2 when v(amp_out)=$&thr fall=1 from=2.7m
let from1 = ((cross1 - 1m) + abs(cross1 - 1m)) / 2
let to1 = cross1 + 2m
let from2 = ((cross2 - 1m) + abs(cross2 - 1m)) / 2
let to2 = cross2 + 2m
meas tran amp_max1 max v(amp_out) from=$&from1 to=$&to1
meas tran amp_min1 min v(amp_out) from=$&from1 to=$&to1
meas tran amp_max2 max v(amp_out) from=$&from2 to=$&to2
meas tran amp_min2 min v(amp_out) from=$&from2 to=$&to2

* held values at each valid
meas tran valid1 when v(valid)=$&half rise=1
meas tran valid2 when v(valid)=$&half rise=2
let read1 = valid1 + 10u
let read2 = valid2 + 10u
meas tran peak1 find v(peak) at=$&read1
meas tran trough1 find v(trough) at=$&read1
meas tran peak2 find v(peak) at=$&read2
meas tran trough2 find v(trough) at=$&read2

* count events past the two expected ones
let valid3 = -1
meas tran valid3 when v(valid)=$&half rise=3
let extra_events = valid3 > 0

let amp_pt1 = amp_max1 - amp_min1
let amp_pt2 = amp_max2 - amp_min2
let held_pt1 = peak1 - trough1
let held_pt2 = peak2 - trough2
let ratio1 = abs(held_pt1 - amp_pt1) / (0.1 * amp_pt1 + 6m)
let ratio2 = abs(held_pt2 - amp_pt2) / (0.1 * amp_pt2 + 6m)
let error_ratio = (ratio1 + ratio2 + abs(ratio1 - ratio2)) / 2 + 100 * extra_events
let event1_ms = valid1 * 1e3
let event2_ms = valid2 * 1e3
let event1_held_pt_mv = held_pt1 * 1e3
let event1_amp_pt_mv = amp_pt1 * 1e3
let event2_held_pt_mv = held_pt2 * 1e3
let event2_amp_pt_mv = amp_pt2 * 1e3
print error_ratio ratio1 ratio2 extra_events
print event1_ms event1_held_pt_mv event1_amp_pt_mv event2_ms event2_held_pt_mv event2_amp_pt_mv
.endc
.end
