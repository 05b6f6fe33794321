channel power in spike mode with one spike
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
bsrc src 0 v = spike(time - 1m, 800u)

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
save v(amp_out) i(vdda) i(vddd) v(vdda) v(vddd)

tran 1u 5m uic

* average supply power, reference current included
meas tran idda avg i(vdda) from=0.1m to=5m
meas tran iddd avg i(vddd) from=0.1m to=5m
meas tran vdda_v find v(vdda) at=1m
meas tran vddd_v find v(vddd) at=1m
let power_uw = -(idda * vdda_v + iddd * vddd_v) * 1e6
let analog_ua = -idda * 1e6
let digital_ua = -iddd * 1e6
print power_uw analog_ua digital_ua
.endc
.end
