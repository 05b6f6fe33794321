* two blocks, one inside the other
.subckt inner a b vdd
xm1 a b vdd vdd sg13_lv_pmos w=2u l=3u ng=2
xr1 a b rhigh w=0.5u l=10u
xw1 a 0 cparasitic c=5f
.ends inner

.subckt outer a b vdd
* 10 x 20 um plate
xc1 a b cap_cmim w=10u l=20u
xm2 a b 0 0 sg13_hv_nmos w=1u
+ l=4u ng=1
xi1 a b vdd inner
xi2 b a vdd inner
.ends outer
