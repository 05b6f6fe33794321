* amplifier OTA

.subckt lna_ota inp inn out ib vdda vss

* tail bias
* 2/4 finger: weak inversion, tail headroom at ss cold
xmb ib ib vdda vdda sg13_lv_pmos w=2u l=4u ng=1
* five 2/4 fingers: tail at five times ib, 1.5 uA in spike mode
xmt tail ib vdda vdda sg13_lv_pmos w=10u l=4u ng=5

* input pair
* 50/4 in five fingers: 200 um2 of flicker area. Its gate current is a source part that
* grows with the source-gate voltage and a drain-overlap part of the other sign that grows
* with the width. At 50/4 the two nearly cancel in lfp mode at every corner (within 1.7 pA),
* where 100/2 left 7 pA at ff hot.
xm1 n1 inn tail tail sg13_lv_pmos w=50u l=4u ng=5
xm2 n2 inp tail tail sg13_lv_pmos w=50u l=4u ng=5

* nmos loads, self-cascoded
* 1/30 bottom: strong inversion, low noise current
xm3b m3 n1 vss vss sg13_lv_nmos w=1u l=30u ng=1
* 40/5 top: wide, leaves about 0.2 V on the bottom device
xm3t n1 n1 m3 vss sg13_lv_nmos w=40u l=5u ng=4
xm4b m4 n2 vss vss sg13_lv_nmos w=1u l=30u ng=1
* regulated like the output branch below, so both bottom devices see the same drain voltage
xm4t n2 g4 m4 vss sg13_lv_nmos w=40u l=5u ng=4
xma4 g4 m4 vss vss sg13_lv_nmos w=1u l=40u ng=1
xmpa4 g4 ib vdda vdda sg13_lv_pmos w=2u l=16u ng=1

* nmos mirror to the pmos side, ratio 2
* 2/30 in two fingers: twice the load
xm5b m5 n1 vss vss sg13_lv_nmos w=2u l=30u ng=2
xm5t p1 n1 m5 vss sg13_lv_nmos w=80u l=5u ng=8

* nmos output mirror, ratio 2, regulated cascode
* an nmos cascode alone gives only 73 dB at ff hot, so its gate is driven from the bottom drain
xm6b m6 n2 vss vss sg13_lv_nmos w=2u l=30u ng=2
* 80/5: wide cascode, weak inversion
xm6t out g6 m6 vss sg13_lv_nmos w=80u l=5u ng=8
* 1/40: holds the bottom drain near 0.26 V at ff hot, so the bottom device stays saturated
* and the booster and its source add no noise through its drain conductance
xma g6 m6 vss vss sg13_lv_nmos w=1u l=40u ng=1
* 2/16: about a quarter of ib for the booster
xmpa g6 ib vdda vdda sg13_lv_pmos w=2u l=16u ng=1

* pmos output mirror, self-cascoded
* 8/24 bottom: long, low flicker current; wide enough to leave the p1 mirror in saturation
* at 1.5 uA and ss cold, where 4/24 cost 30 dB of supply rejection
xm7b q7 p1 vdda vdda sg13_lv_pmos w=8u l=24u ng=4
* 64/2: wide cascode
xm7t p1 p1 q7 vdda sg13_lv_pmos w=64u l=2u ng=8
xm8b q8 p1 vdda vdda sg13_lv_pmos w=8u l=24u ng=4
xm8t out p1 q8 vdda sg13_lv_pmos w=64u l=2u ng=8

* output wire load
xcw_out out vss cparasitic c=10f
.ends lna_ota
