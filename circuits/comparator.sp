* Level comparator
.subckt comparator inp inn out ib vdda vss

* bias
* 4/4: reference diode, copied 1:1 by the tail
xmref ib ib vss vss sg13_lv_nmos w=4u l=4u
* 4/4: 100 nA tail
xmtail tail ib vss vss sg13_lv_nmos w=4u l=4u

* input pair
* 16/2: 32 um2 for about 1 mV pair sigma, weak inversion keeps the tail in saturation at 0.42 V
xm1 d1 inp tail vss sg13_lv_nmos w=16u l=2u
* 16/2: matched to xm1
xm2 o1 inn tail vss sg13_lv_nmos w=16u l=2u

* first-stage load
* 4/5: 20 um2, moderate inversion keeps its gm and its offset share low
xm3 d1 d1 vdda vdda sg13_lv_pmos w=4u l=5u
* 4/5: matched to xm3
xm4 o1 d1 vdda vdda sg13_lv_pmos w=4u l=5u

* second stage
* The sink copies the inp-side current instead of sitting on a fixed bias, so the falling
* edge of o2, which raises out, is driven harder as the overdrive grows.
* 0.5/2: common-source driver, small gate on the slow node
xm6 o2 o1 vdda vdda sg13_lv_pmos w=0.5u l=2u
* 0.5/2: same as xm6, so both stage-two currents meet at the balance point
xm8 d8 d1 vdda vdda sg13_lv_pmos w=0.5u l=2u
* 1/2: sink mirror diode
xm9 d8 d8 vss vss sg13_lv_nmos w=1u l=2u
* 1/2: sink, 1:1 with xm9
xm7 o2 d8 vss vss sg13_lv_nmos w=1u l=2u

* output Schmitt trigger
* o2 slews for microseconds near its trip point, and a plain inverter then hands
* the logic a slow edge on cross. The feedback pair makes the output regenerate,
* so cross switches once and cannot chatter on noise at o2.
* 0.5/0.5 and 1/0.5: stacks of the old output inverter, long to limit the crowbar current
xmn1 out o2 sn vss sg13_lv_nmos w=0.5u l=0.5u
xmn2 sn o2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xmp1 out o2 sp vdda sg13_lv_pmos w=1u l=0.5u
xmp2 sp o2 vdda vdda sg13_lv_pmos w=1u l=0.5u
* 0.3/0.5: feedback, weaker than the stacks for a hysteresis of tens of mV at o2
xmnf vdda out sn vss sg13_lv_nmos w=0.3u l=0.5u
xmpf vss out sp vdda sg13_lv_pmos w=0.3u l=0.5u

* output edge
* 25.5/25.5 um, 1 pF: slows the edge on cross to 50 to 150 ns (10 to 90 % at
* ss_cold). The kit's PSP model has no voltage limiting, and a regeneration of a
* few ns taken in one long step drove Newton to NaN and stopped the channel runs
* at a crossing.
xc_out out vss cap_cmim w=25.5u l=25.5u

* wire loads
xcw_o1 o1 vss cparasitic c=5f
xcw_o2 o2 vss cparasitic c=2f

.ends comparator
