* bias bank

.subckt bias_bank iref mode ib_lna ctl ctn ib_peak ib_trough ileak_peak ileak_trough iboost_peak iboost_trough ib_comp vdda vss

* reference diode, 100 nA
* ten 0.5/20 fingers: one unit is 10 nA, strong enough inversion to leave the cascode room
* every nmos branch sits under a cascode, because a plain sg13_lv_nmos mirror runs
* 47% high at 0.8 V of drain voltage
xn_refb c_ref iref vss vss sg13_lv_nmos w=5u l=20u ng=10
xn_reft iref cg c_ref vss sg13_lv_nmos w=200u l=2u ng=10

* amplifier current, 30 nA always and 270 nA more in spike mode
* 270 nA sets the OTA near 5 uA, which brings its thermal noise at 70 C under the limit
xn_lna0b c_lna0 iref vss vss sg13_lv_nmos w=1.5u l=20u ng=3
xn_lna0t ib_lna cg c_lna0 vss sg13_lv_nmos w=60u l=2u ng=3
xn_lna1b c_lna1 gbs vss vss sg13_lv_nmos w=13.5u l=20u ng=27
xn_lna1t ib_lna cg c_lna1 vss sg13_lv_nmos w=540u l=2u ng=27

* detector and comparator sinks
xn_peakb c_peak iref vss vss sg13_lv_nmos w=5u l=20u ng=10
xn_peakt ib_peak cg c_peak vss sg13_lv_nmos w=200u l=2u ng=10
xn_troughb c_trough iref vss vss sg13_lv_nmos w=5u l=20u ng=10
xn_trought ib_trough cg c_trough vss sg13_lv_nmos w=200u l=2u ng=10
xn_boostb c_boost iref vss vss sg13_lv_nmos w=0.5u l=20u ng=1
xn_boostt iboost_trough cg c_boost vss sg13_lv_nmos w=20u l=2u ng=1
* 0.5/100: 3.4 nA at tt, 2.8 to 4.2 nA over corners
xn_leakb c_leak iref vss vss sg13_lv_nmos w=0.5u l=100u ng=1
xn_leakt ileak_trough cg c_leak vss sg13_lv_nmos w=6u l=2u ng=1

* pmos reference, 20 nA
xn_prefb c_pref iref vss vss sg13_lv_nmos w=1u l=20u ng=2
xn_preft pref cg c_pref vss sg13_lv_nmos w=40u l=2u ng=2
* two 1/4 fingers: one unit is 10 nA
xp_ref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=2

* detector and comparator sources
xp_comp ib_comp pref vdda vdda sg13_lv_pmos w=10u l=4u ng=10
xp_boost iboost_peak pref vdda vdda sg13_lv_pmos w=1u l=4u ng=1
* 1/15: 3 nA
xp_leak ileak_peak pref vdda vdda sg13_lv_pmos w=1u l=15u ng=1

* cascode gate, about 15 nA
* fed from a plain mirror of iref, so the cascoded branches cannot hold themselves off
xn_cgref pcg iref vss vss sg13_lv_nmos w=0.5u l=20u ng=1
xp_cgref pcg pcg vdda vdda sg13_lv_pmos w=1u l=4u ng=1
xp_cg cg pcg vdda vdda sg13_lv_pmos w=1u l=4u ng=1
* two 1/20 diodes: keep every bottom device above 0.15 V, ff hot included
xn_cg1 cg cg kg vss sg13_lv_nmos w=1u l=20u ng=1
xn_cg2 kg kg vss vss sg13_lv_nmos w=1u l=20u ng=1

* mid-supply node for the pseudo-resistor replica
* 0.3/20: long diodes, about 15 nA
xp_top mid mid vdda vdda sg13_lv_pmos w=0.3u l=20u ng=1
xp_bot vss vss mid mid sg13_lv_pmos w=0.3u l=20u ng=1

* pseudo-resistor bias, spike mode
* 640 fingers of 0.15/40: each finger is a copy of the feedback path's fixed device
* (tracking_res xf), narrow width included, so the replica stays in weak inversion
* and tracks it over corners. Its well sits on its source mid, as xf's sits on the
* output side at rest. mid sits 2 to 12 mV under vref, and amp_out rests 8 to
* 46 mV above vdda/2, so xf has 19 to 51 mV more gate drive than a replica
* finger (ss cold to ff hot), about 1.7 to 3 times its current.
xp_rep ctl ctl mid mid sg13_lv_pmos w=96u l=40u ng=640
* 0.5/50: 5.6 nA at tt (4.9 to 6.2 nA), about 9 pA per finger; with the tracking
* device beside it the feedback path gives a 145 to 267 Hz lower corner (ss cold
* to ff hot). 0.5/40 gave 304 Hz at ff hot.
xn_ctlb c_ctl gbs vss vss sg13_lv_nmos w=0.5u l=50u ng=1
xn_ctlt ctl cg c_ctl vss sg13_lv_nmos w=20u l=2u ng=1

* pseudo-resistor bias, lfp mode
* 0.15/1800: 0.16 nA at tt, a 5.1 to 9.3 Hz corner; at ff hot the input pair's gate
* current through the pseudo-resistors sets most of it. Against 0.15/900 it took
* the ff hot corner from 13.8 to 11.9 Hz with a 0.15/40 input device.
xn_ctllb c_ctll gbl vss vss sg13_lv_nmos w=0.15u l=1800u ng=1
xn_ctllt ctl cg c_ctll vss sg13_lv_nmos w=20u l=2u ng=1

* gate shifter current for the amplifier's tracking pseudo-resistor, spike mode
* four 0.6/2 fingers between mid and ctl: the replica's gate-source voltage on the
* shifter's device, so the current that sets it there sets it again at the
* amplifier's output over corners. Its well is at vdda like the shifter's, so the
* pair matches; against the replica, whose well is on its source, that costs a
* factor of about 15 in current, which the short, wide fingers win back (two 0.15/8
* fingers carried 4.5 pA at tt)
xp_trk ntrk ctl mid vdda sg13_lv_pmos w=2.4u l=2u ng=4
* thick-oxide 0.35/20 diode and a 1:1 sink on ctn, its gate switched like the other
* mode branches. A thin-oxide 0.15/40 diode sat at 12 mV at ff hot, unsaturated, so
* its sink ran 3.4 times high, and leaked into ctl when switched off.
xn_trkd ntrk ntrk vss vss sg13_hv_nmos w=0.35u l=20u ng=1
xn_trk ctn gtrk vss vss sg13_hv_nmos w=0.35u l=20u ng=1
* thick-oxide 0.6/0.45 switches: a thin-oxide gate at the supply leaks tens of pA,
* as much as this branch carries
xs_trkon gtrk mode ntrk vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xs_trkoff gtrk modeb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
* lfp mode: ctn pulled to vdda, which turns the tracking device and its shifter off
* thick oxide, so that its gate at the digital level leaks nothing onto ctn
xs_ctn ctn mode vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1

* mode switching at the mirror gates
* a switched branch turns off at its bottom gate, because a series switch leaves the cascode
* drain without a dc path in lfp mode and a grounded cascode gate still passes most of the current
* 1/0.5: mode inverter
xi_p modeb mode vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
xi_n modeb mode vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* 1/0.5: passes the mirror gate in spike mode, grounds it in lfp mode
xs_on gbs mode iref vss sg13_lv_nmos w=1u l=0.5u ng=1
xs_off gbs modeb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* 1/0.5: the same for the lfp-mode branch, on while mode is low
xs_onl gbl modeb iref vss sg13_lv_nmos w=1u l=0.5u ng=1
xs_offl gbl mode vss vss sg13_lv_nmos w=1u l=0.5u ng=1

.ends bias_bank
