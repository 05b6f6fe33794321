* whole-channel harness

.include circuits/lna.sp
.include circuits/channel.sp

* supplies and reference current
* They ramp from supply_start and iref_start to their values in 100 us, which is
* flat unless a deck starts them lower (power-up record).
.param supply_start=1 iref_start=100n
vdda vdda 0 pwl(0 {supply_start*vdd} 100u {vdd})
vddd vddd 0 pwl(0 {supply_start*vddd} 100u {vddd})
iref vdda iref pwl(0 {iref_start} 100u 100n)

* test spike, 0.3 ms trough and 0.7 ms peak
.func lobe(x, w) = (x > 0 && x < w) ? sin(3.14159265 * x / w) : 0
.func shaped(x, a, trough, peak) = -0.6 * a * lobe(x, trough) + 0.4 * a * lobe(x - trough, peak)
.func spike(x, a) = shaped(x, a, 0.3m, 0.7m)

* electrode model on both inputs
re_elec src e1 20k
ce_elec e1 elec 1n
rct_elec e1 elec 10G
re_ref 0 r1 20k
ce_ref r1 ref 1n
rct_ref r1 ref 10G

* threshold
* The deck stops at 1 us and sets vset 4 mV below the settled amp_out. The
* threshold starts at 0 V and reaches vset within 20 us, before reset is
* released: with the comparator input pair on at t = 0 no method finds the
* operating point of the channel.
.param thr_level={0.5*vdd - 0.004}
vset vset 0 {thr_level}
bthr vthr_src 0 v = v(vset) * min(time / 20u, 1)
rthr vthr_src vthr 10k

* digital controls through a source resistance
* The clock starts low and rst_n releases the sequencer at 50 us, so the
* operating point has every flop reset and boost asserted. The clock edges
* are 10 ns, because ngspice drops the corners of a much shorter ramp as
* breakpoints and the bridge may then see the edge a long step late.
vclk clk_src 0 pulse(0 {vddd} 10u 10n 10n 15.249u 30.518u)
rclk clk_src clk 1k
* A power-up record releases reset later, with release.
.param release=50u spike_mode=1
vrst rst_src 0 pwl(0 0 {release} 0 {release+10n} {vddd})
rrst rst_src rst_n 1k
vmode mode_src 0 {spike_mode*vddd}
rmode mode_src mode 1k
vleak leak_src 0 0
rleak0 leak_src leak0 1k
rleak1 leak_src leak1 1k

xdut elec ref amp_out peak trough vthr iref mode leak1 leak0 cross boost freeze
+ vdda 0 channel

* sequencer RTL, co-simulated
* One bridge threshold at vddd/2: between two thresholds the bridge gives X,
* which Verilog counts as two clock edges. The co-simulator holds its outputs
* at 0 through the operating point, so the RTL gives boost inverted and the
* output bridge inverts it back. A delay of 10 ns lets the RTL's answer to cross
* fall inside the accepted step. With the default 1 ns and a faster cross edge,
* ngspice redid such a step, and a shorter redo put the analog time behind the
* Verilog time (design notes, "Time reversal in the co-simulation").
aseq_in [clk rst_n cross mode] [clk_d rst_n_d cross_d mode_d] logic_in
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
aseq [clk_d rst_n_d cross_d mode_d] [boost_n_d freeze_d valid_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=10n
aseq_out [~boost_n_d freeze_d valid_d] [boost_drv freeze_drv valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* sequencer drive and input load
* 5k stands for a standard cell's output, 3 fF for the input buffer on cross.
rboost boost_drv boost 5k
rfreeze freeze_drv freeze 5k
ccross cross 0 3f

* reader loads
camp amp_out 0 0.5p
cpeak peak 0 100f
ctrough trough 0 100f
cvalid valid 0 20f
