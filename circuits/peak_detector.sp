* peak detector

.subckt peak_detector in hold boost freeze leak0 leak1 ib ileak iboost vdda vss

* bias mirrors from the 100 nA ib
* 1/4: moderate inversion, reference diode
xmp_ref ib ib vdda vdda sg13_lv_pmos w=1u l=4u
* 1/4: 100 nA tail of the pmos pair
xmp_tailp tailp ib vdda vdda sg13_lv_pmos w=1u l=4u
* 0.5/4: 50 nA into the nmos bias diode
xmp_nbias nbias ib vdda vdda sg13_lv_pmos w=0.5u l=4u
* 1/4: nmos bias diode at 50 nA
xmn_nbias nbias nbias vss vss sg13_lv_nmos w=1u l=4u
* 1.4/4: 70 nA tail of the nmos pair; near the top of the range this pair alone sets the loop
* gain, and at 100 nA the 10 nA crossing at ss cold had 42.9 degrees
xmn_tailn tailn nbias vss vss sg13_lv_nmos w=1.4u l=4u
* 0.4/4: 20 nA tail of the guard follower
xmn_gtail gtail nbias vss vss sg13_lv_nmos w=0.4u l=4u

* input pairs, the rectifier drain on the left
* 12/4: 48 um2 for offset. A cascode holds its drain near the input level, so the overlap
* tunnelling to the drain no longer swings with the level (at 6/8 with its drain near vdda it
* sourced 5.9 pA into the rectifier drain at 0.25 V and ff hot); wide and short for a low vgs,
* because the channel tunnelling of 6/8 sank 2.3 pA at 0.6 V
xmn_in1 pdc drain tailn vss sg13_lv_nmos w=12u l=4u
xmn_in2 pxc in tailn vss sg13_lv_nmos w=12u l=4u
* 1/1: cascodes with their gates on the pmos tail, which sits a vsg above the input; at the top
* of the range the tail rises to vdda and the cascodes go into triode on the diode loads
xmn_cas1 pd tailp pdc vss sg13_lv_nmos w=1u l=1u
xmn_cas2 px tailp pxc vss sg13_lv_nmos w=1u l=1u
* 5/3: 15 um2 for offset, bulk on the tail: the lower vsg cuts the tunnelling into the drain
* at 0.25 V (4.2 pA with the bulk at vdda at ff hot)
xmp_in1 na drain tailp tailp sg13_lv_pmos w=5u l=3u
xmp_in2 nb in tailp tailp sg13_lv_pmos w=5u l=3u

* summing mirrors
* 3/2: weak inversion for headroom at 0.89 V and ss cold; small, because the pole on pd sat
* near the loop crossing at 10 nA (8/2 gave 42 degrees at ff hot)
xmp_fx px px vdda vdda sg13_lv_pmos w=3u l=2u
xmp_fx2 pd px vdda vdda sg13_lv_pmos w=3u l=2u
* 1/10: strong inversion, low gm for a small share of the offset
xmn_fa na na vss vss sg13_lv_nmos w=1u l=10u
xmn_fa2 gate na vss vss sg13_lv_nmos w=1u l=10u
xmn_fb nb nb vss vss sg13_lv_nmos w=1u l=10u
xmn_fb2 pd nb vss vss sg13_lv_nmos w=1u l=10u
* 0.5/8: 25 nA standing current, keeps the output biased when the pmos pair is off
xmn_sink1 pd nbias vss vss sg13_lv_nmos w=0.5u l=8u
xmn_sink2 gate nbias vss vss sg13_lv_nmos w=0.5u l=8u
* 3/2: output load, matched to the fold mirror
xmp_load pd pd vdda vdda sg13_lv_pmos w=3u l=2u
xmp_load2 gate pd vdda vdda sg13_lv_pmos w=3u l=2u

* rectifier pair, both gates on the amplifier output
* 0.15/10: weak, so its off current stays in the pA range at ff hot
xmp_rup rmid gate vdda vdda sg13_lv_pmos w=0.15u l=10u
* 0.15/2: small gate and overlap on the drain; bulk at vdda keeps well capacitance off rmid
xmp_rlo drain gate rmid vdda sg13_lv_pmos w=0.15u l=2u

* rectifier guard
* two 0.45/50 in series, gates and source on the guard, so they pass at most their own off
* current, still above the off current of the pmos pair. While the rectifier conducts, the
* guard current also flows through the outer device, which raises the gain into rmid and
* puts a pole-zero pair near the picoampere crossings: 0.45/10 passed 310 pA at 0.25 V and ff
* hot and left 36 degrees at 3 pA.
xmn_lim rmid guard limx vss sg13_lv_nmos w=0.45u l=50u
xmn_lim2 limx guard guard vss sg13_lv_nmos w=0.45u l=50u

* boost gain reduction
* While boost is high the output is tied to a replica of the boosted rectifier gate.
* The lower loop gain keeps the phase margin at 10 to 13 nA without moving the hold.
* 0.15/9: about 3.3 nA replica current; at 5 nA the boosted hold sat 6 mV high at ff hot
xmn_greplica gx nbias vss vss sg13_lv_nmos w=0.15u l=9u
* 0.15/20 and 0.15/4: the rectifier pair at half its current density
xmp_greplica1 gy gx vdda vdda sg13_lv_pmos w=0.15u l=20u
xmp_greplica2 gx gx gy vdda sg13_lv_pmos w=0.15u l=4u
* 0.3/0.5: switch
xmp_gsw gate boostb gx vdda sg13_lv_pmos w=0.3u l=0.5u

* freeze: pulls the amplifier output to vdda, which turns the rectifier off
* 0.3/0.5: inverters
xmp_fzi freezeb freeze vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_fzi freezeb freeze vss vss sg13_lv_nmos w=0.3u l=0.5u
* 0.5/0.5: stronger than the 125 nA the amplifier output can sink
xmp_freeze gate freezeb vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xmp_bsi boostb boost vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_bsi boostb boost vss vss sg13_lv_nmos w=0.3u l=0.5u

* leak enable for any nonzero code
* 0.3/0.5: nor gate and inverter
xmp_lnor1 lnor leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_lnor2 leakb leak1 lnor vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_lnor1 leakb leak0 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmn_lnor2 leakb leak1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmp_leni leaken leakb vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmn_leni leaken leakb vss vss sg13_lv_nmos w=0.3u l=0.5u

* sink pair: boost reaches the drain only through this switch
* 0.3/0.5: switch on the drain, its source follows the hold while off
xmn_sink drain boost smid vss sg13_lv_nmos w=0.3u l=0.5u
* 0.3/0.5: transmission gate from the guard follower, closed while boost is low
xmn_sguard smid boostb guard vss sg13_lv_nmos w=0.3u l=0.5u
xmp_sguard smid boost guard vdda sg13_lv_pmos w=0.3u l=0.5u

* boost branch, 10 nA
* 0.5/4: diode for the 10 nA from the bias bank
xmn_bref iboost iboost vss vss sg13_lv_nmos w=0.5u l=4u
* 0.3/0.5: enable
xmn_ben smid boost bx vss sg13_lv_nmos w=0.3u l=0.5u
* 0.5/4: 1:1 output
xmn_bout bx iboost vss vss sg13_lv_nmos w=0.5u l=4u

* leak pair: the leak has its own switch on the drain, so it acts while boost is low
* 0.15/0.5: switch on the drain, its source follows the hold at code 0
xmn_leak drain leaken lmid vss sg13_lv_nmos w=0.15u l=0.5u
* 0.3/0.5: transmission gate from the guard follower, closed at code 0
xmn_lguard lmid leakb guard vss sg13_lv_nmos w=0.3u l=0.5u
xmp_lguard lmid leaken guard vdda sg13_lv_pmos w=0.3u l=0.5u

* leak branches from the 3 nA ileak: leak0 30 pA, leak1 300 pA, both 3 nA
* At ff hot the 3 nA diode sits near 25 mV, so an nmos branch with a grounded gate or an off
* foot switch still passes hundreds of pA, more than the 30 pA of code 1. An off branch
* therefore has its foot pulled to vdda, which leaves its gate well below both its ends.
* 0.5/4: diode for the 3 nA from the bias bank
xmn_lref ileak ileak vss vss sg13_lv_nmos w=0.5u l=4u
* six 0.15/50 in series: about 1:40 at tt on the extracted cell. A chain of 50 um segments
* passes less than one long device; twelve (600 um, as the four 0.15/150 before) passed under
* 1:500, and with eight the channel's operating point at ss cold did not converge at code 1.
* The segments keep the leak rows near the width of the amplifier rows.
xmn_l1s1 lmid ileak l1s1 vss sg13_lv_nmos w=0.15u l=50u
xmn_l1s2 l1s1 ileak l1s2 vss sg13_lv_nmos w=0.15u l=50u
xmn_l1s3 l1s2 ileak l1s3 vss sg13_lv_nmos w=0.15u l=50u
xmn_l1s4 l1s3 ileak l1s4 vss sg13_lv_nmos w=0.15u l=50u
xmn_l1s5 l1s4 ileak l1s5 vss sg13_lv_nmos w=0.15u l=50u
xmn_l1s6 l1s5 ileak l1x vss sg13_lv_nmos w=0.15u l=50u
* two 0.15/45 in series, 90 um in all: about 1:10 (0.15/48 gave 1:6)
xmn_l2s1 lmid ileak l2s1 vss sg13_lv_nmos w=0.15u l=45u
xmn_l2s2 l2s1 ileak l2x vss sg13_lv_nmos w=0.15u l=45u
* 0.3/4: about 1:1 with the two lower codes added, the output runs high at its larger drain voltage
xmn_l3 lmid ileak l3x vss sg13_lv_nmos w=0.3u l=4u
* 0.3/0.5: foot switches
xmn_l1en l1x leak0 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmn_l2en l2x leak1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xmn_l3en l3x leak0 l3y vss sg13_lv_nmos w=0.3u l=0.5u
xmn_l3en2 l3y leak1 vss vss sg13_lv_nmos w=0.3u l=0.5u
* 0.3/0.5: foot lifts of the off branches
xmp_l1off l1x leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_l2off l2x leak1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_l3off l3x leak0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmp_l3off2 l3x leak1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u

* hold
* 0.5/75 rhigh, about 200 kohm: the loop zero with the hold capacitor
xr_zero drain hold vss rhigh w=0.5u l=75u
* 51.64/51.64: 4 pF. With 3 pF the zero sat at 265 kHz, and the drawn wiring on the
* amplifier output lowered the 10 nA crossing at ff hot to 380 kHz (43 degrees). A larger
* resistor moved the ss cold crossing into the higher poles (33 degrees at 280 kohm).
xc_hold hold vss cap_cmim w=51.64u l=51.64u

* guard follower of the hold, drives rmid, smid and lmid while their pairs are off
* 0.15/0.5: little gate area on the hold; its offset only needs to be tens of mV
xmn_gin fd hold gtail vss sg13_lv_nmos w=0.15u l=0.5u
xmn_gfb guard guard gtail vss sg13_lv_nmos w=0.15u l=0.5u
* 0.5/2: load
xmp_gld fd fd vdda vdda sg13_lv_pmos w=0.5u l=2u
xmp_gld2 guard fd vdda vdda sg13_lv_pmos w=0.5u l=2u
.ends peak_detector
