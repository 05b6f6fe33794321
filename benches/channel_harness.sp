* whole-channel harness

.include circuits/lna.sp
.include circuits/channel.sp

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100n

* test spike, 0.3 ms trough and 0.7 ms peak
.func lobe(x, w) = (x > 0 && x < w) ? sin(3.14159265 * x / w) : 0
.func spike(x, a) = -0.6 * a * lobe(x, 0.3m) + 0.4 * a * lobe(x - 0.3m, 0.7m)

* electrode model on both inputs
re_elec src e1 20k
ce_elec e1 elec 1n
rct_elec e1 elec 10G
re_ref 0 r1 20k
ce_ref r1 ref 1n
rct_ref r1 ref 10G

* threshold
* The deck sets vset to 4 mV below the settled amp_out of its own operating
* point. The threshold starts at 0 V and reaches vset within 20 us, before
* reset is released: with the comparator input pair on at t = 0 no method
* finds the operating point of the channel.
vset vset 0 {0.5*vdd - 0.004}
bthr vthr_src 0 v = v(vset) * min(time / 20u, 1)
rthr vthr_src vthr 10k

* digital controls through a source resistance
* The clock starts low and rst_n releases the sequencer at 50 us, so the
* operating point has every flop reset and boost asserted. The clock is a
* pulse source with 100 ps edges, as from a clock buffer: ngspice puts a
* breakpoint at each corner of a pulse, so its step is in picoseconds while
* the standard cells switch (design notes, "Standard cells stop ngspice at
* clock edges").
vclk clk_src 0 pulse(0 {vddd} 10u 100p 100p 15.25u 30.518u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 50u 0 50.0001u {vddd})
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
