* trough detector

.subckt trough_detector in hold boost freeze leak0 leak1 ib ileak iboost vdda vss

* bias mirrors from the 100 nA ib
* 1/4: moderate inversion, reference diode
xmp_ref ib ib vdda vdda sg13_lv_pmos w=1u l=4u
* 0.25/4: 25 nA tail of the pmos pair; near the bottom of the range this pair alone sets the
* loop gain, and at 100 nA the 10 nA crossing at ss cold reached the lag of the outer rectifier
* device, whose drain the inner device then holds in triode (30.8 degrees)
xmp_tailp tailp ib vdda vdda sg13_lv_pmos w=0.25u l=4u
* 0.2/4: 20 nA tail of the guard follower
xmp_gtail gtail ib vdda vdda sg13_lv_pmos w=0.2u l=4u
* 0.5/4: 50 nA into the nmos bias diode
xmp_nbias nbias ib vdda vdda sg13_lv_pmos w=0.5u l=4u
* 1/4: nmos bias diode at 50 nA
xmn_nbias nbias nbias vss vss sg13_lv_nmos w=1u l=4u
* 2/4: 100 nA tail of the nmos pair
xmn_tailn tailn nbias vss vss sg13_lv_nmos w=2u l=4u

* input pairs, the rectifier drain on the left
* 5/3: 15 um2 for offset, bulk on the tail for a low vsg. A cascode holds its drain near the
* input level; with the drain on the nmos diode (10/1.5) the overlap tunnelling sank 14 pA
* from the rectifier drain at 1.07 V and ff hot, so the loop had no crossing at 3 pA
xmp_in1 ndc drain tailp tailp sg13_lv_pmos w=5u l=3u
xmp_in2 nxc in tailp tailp sg13_lv_pmos w=5u l=3u
* 10/1: cascodes with their gates on the nmos tail, a vgs below the input, wide for a low vsg,
* and in the tail's well, so the input devices keep 0.1 V or more at 0.25 V and ff hot
xmp_cas1 nd tailn ndc tailp sg13_lv_pmos w=10u l=1u
xmp_cas2 nx tailn nxc tailp sg13_lv_pmos w=10u l=1u
* 9/5.4: 48 um2 for offset, wider than the 6/8 before for a lower vgs, because its channel
* tunnelling sinks from the drain and grows with the level
xmn_in1 pac drain tailn vss sg13_lv_nmos w=9u l=5.4u
xmn_in2 pbc in tailn vss sg13_lv_nmos w=9u l=5.4u
* 1/1: cascodes with their gates on the pmos tail, which keep the drains near the input level
xmn_cas3 pa tailp pac vss sg13_lv_nmos w=1u l=1u
xmn_cas4 pb tailp pbc vss sg13_lv_nmos w=1u l=1u

* summing mirrors
* 1/10: strong inversion, low gm for a small share of the offset
xmn_fx nx nx vss vss sg13_lv_nmos w=1u l=10u
xmn_fx2 nd nx vss vss sg13_lv_nmos w=1u l=10u
* 4/2: weak inversion, a low vsg leaves the nmos pair headroom at 0.89 V and ss cold
xmp_fa pa pa vdda vdda sg13_lv_pmos w=4u l=2u
xmp_fa2 gate pa vdda vdda sg13_lv_pmos w=4u l=2u
xmp_fb pb pb vdda vdda sg13_lv_pmos w=4u l=2u
xmp_fb2 nd pb vdda vdda sg13_lv_pmos w=4u l=2u
* 0.5/16: 25 nA standing current, keeps the output biased when the pmos pair is off
xmp_src1 nd ib vdda vdda sg13_lv_pmos w=0.5u l=16u
xmp_src2 gate ib vdda vdda sg13_lv_pmos w=0.5u l=16u
* 1/8: output load; long for output resistance, as the lv nmos has little of it, and small,
* because at 2/12 the pole on nd cost the loop 8 degrees at 10 nA
xmn_load nd nd vss vss sg13_lv_nmos w=1u l=8u
xmn_load2 gate nd vss vss sg13_lv_nmos w=1u l=8u

* rectifier pair
* The outer gate is shifted down by a follower. The amplifier output only reaches about
* 0.1 V without a large input error, where a bare lv nmos still conducts hundreds of pA.
* 1.2/1: follower, about 0.2 V of shift at 40 nA
* four times the current and width of a 10 nA follower: the same shift, and four times
* the gm for the pole on gshift, which sits near the loop's 1 MHz crossing at 10 nA
xmn_shift vdda gate gshift vss sg13_lv_nmos w=1.2u l=1u
* 0.8/4: 40 nA follower bias
xmn_shiftbias gshift nbias vss vss sg13_lv_nmos w=0.8u l=4u
* 0.15/40: weak, for a low off current at ff hot; at 0.15/20 it passed 1.3 nA there with its
* gate near 30 mV, and the held trough sat 3.7 mV below the amplifier minimum at 150 uV
xmn_rup rmid gshift vss vss sg13_lv_nmos w=0.15u l=40u
* 0.15/2: small gate and overlap on the drain
xmn_rlo drain gate rmid vss sg13_lv_nmos w=0.15u l=2u

* rectifier guard
* 1.5/10: gate and source on rmid, so it sources its own off current. At 0.45/10 it passed
* less than the outer rectifier device at ff hot (0.4 against 1.3 nA), whose gate the shift
* follower leaves near 30 mV.
xmn_lim vdda rmid rmid vss sg13_lv_nmos w=1.5u l=10u
* 0.3/2: clamp to the guard follower
xmn_clamp rmid rmid guard vss sg13_lv_nmos w=0.3u l=2u

* boost gain reduction
* While boost is high the output is tied to a replica of the boosted rectifier gate.
* The lower loop gain keeps the phase margin at 10 to 13 nA without moving the hold.
* 0.2/4: 20 nA replica current
xmp_greplica gx ib vdda vdda sg13_lv_pmos w=0.2u l=4u
* 0.6/1 and 0.3/40: follower and outer rectifier device at their boosted current density
xmn_greplica1 gx gx gy vss sg13_lv_nmos w=0.6u l=1u
xmn_greplica2 gy gy vss vss sg13_lv_nmos w=0.3u l=40u
* 0.3/0.5: switch
xmn_gsw gate boost gx vss sg13_lv_nmos w=0.3u l=0.5u

* freeze: pulls the amplifier output to vss, which turns the rectifier off
* 0.5/0.5: stronger than the 125 nA the amplifier output can source
xmn_freeze gate freeze vss vss sg13_lv_nmos w=0.5u l=0.5u
* 0.3/0.5: inverters
xmp_bsi boostb boost vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_bsi boostb boost vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp_l0i leak0b leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_l0i leak0b leak0 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp_l1i leak1b leak1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_l1i leak1b leak1 vss vss sg13_lv_nmos w=0.3u l=0.5u

* leak enable for any nonzero code
* 0.3/0.5: nor gate and inverter
xmp_lnor1 lnor leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_lnor2 leakb leak1 lnor vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_lnor1 leakb leak0 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmn_lnor2 leakb leak1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp_leni leaken leakb vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_leni leaken leakb vss vss sg13_lv_nmos w=0.3u l=0.5u

* source pair: boost reaches the drain only through this switch
* 0.3/0.5: switch on the drain, its source follows the hold while off
xmp_source drain boostb smid vdda sg13_lv_pmos w=0.3u l=0.5u
* 0.3/0.5: transmission gate from the guard follower, closed while boost is low
xmn_sguard smid boostb guard vss sg13_lv_nmos w=0.3u l=0.5u
xmp_sguard smid boost guard vdda sg13_lv_pmos w=0.3u l=0.5u

* boost branch, 10 nA
* 0.5/4: diode for the 10 nA the bias bank sinks
xmp_bref iboost iboost vdda vdda sg13_lv_pmos w=0.5u l=4u
* 0.3/0.5: enable
xmp_ben smid boostb bx vdda sg13_lv_pmos w=0.3u l=0.5u
* 0.5/4: 1:1 output
xmp_bout bx iboost vdda vdda sg13_lv_pmos w=0.5u l=4u

* leak pair: the leak has its own switch on the drain, so it acts while boost is low
* 0.15/0.5: switch on the drain, its source follows the hold at code 0
xmp_leak drain leakb lmid vdda sg13_lv_pmos w=0.15u l=0.5u
* 0.3/0.5: transmission gate from the guard follower, closed at code 0
xmn_lguard lmid leakb guard vss sg13_lv_nmos w=0.3u l=0.5u
xmp_lguard lmid leaken guard vdda sg13_lv_pmos w=0.3u l=0.5u

* leak branches from the 3 nA ileak: leak0 30 pA, leak1 300 pA, both 3 nA
* Each branch is switched at its gate, not in series, because an off series switch at ff hot
* passes hundreds of pA, more than the 30 pA of code 1.
* 0.5/4: diode for the 3 nA the bias bank sinks
xmp_lref ileak ileak vdda vdda sg13_lv_pmos w=0.5u l=4u
* 0.3/0.5: gate switches
xmp_g1on lg1 leak0b ileak vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g1off lg1 leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g2on lg2 leak1b ileak vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g2off lg2 leak1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g3on lg3 leak0b lg3x vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g3on2 lg3x leak1b ileak vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g3off lg3 leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_g3off2 lg3 leak1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
* 0.15/100: about 1:100
xmp_l1 lmid lg1 vdda vdda sg13_lv_pmos w=0.15u l=100u
* 0.15/12: about 1:10
xmp_l2 lmid lg2 vdda vdda sg13_lv_pmos w=0.15u l=12u
* 0.45/4: about 1:1 with the two lower codes added
xmp_l3 lmid lg3 vdda vdda sg13_lv_pmos w=0.45u l=4u

* hold
* 0.5/45 rhigh, about 125 kohm: the loop zero with the hold capacitor; short enough that
* the pole of this resistor with the 0.5 pF of sensing gates on the drain stays above the
* 1 MHz crossing at 10 nA of rectifier current
xr_zero drain hold vss rhigh w=0.5u l=45u
* 51.64/51.64: 4 pF, the same as the peak hold, so every leak code decays both holds alike
xc_hold hold vss cap_cmim w=51.64u l=51.64u

* guard follower of the hold, drives rmid, smid and lmid while their pairs are off
* 0.15/0.5: little gate area on the hold; its offset only needs to be tens of mV
xmp_gin fd hold gtail gtail sg13_lv_pmos w=0.15u l=0.5u
xmp_gfb guard guard gtail gtail sg13_lv_pmos w=0.15u l=0.5u
* 0.5/2: load
xmn_gld fd fd vss vss sg13_lv_nmos w=0.5u l=2u
xmn_gld2 guard fd vss vss sg13_lv_nmos w=0.5u l=2u
.ends trough_detector
