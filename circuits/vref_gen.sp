* reference at mid-supply

.subckt vref_gen vref vdda vss

* divider, four diodes
* 2/5: tens of nA, so the divider still holds vref at ss cold, where
* a divider of long diodes leaks away to tens of pA and the operating point fails
xp1 n3 n3 vdda vdda sg13_lv_pmos w=2u l=5u ng=1
xp2 mid mid n3 n3 sg13_lv_pmos w=2u l=5u ng=1
xp3 n1 n1 mid mid sg13_lv_pmos w=2u l=5u ng=1
xp4 vss vss n1 n1 sg13_lv_pmos w=2u l=5u ng=1

* low-pass to vref
* 0.15/1000: a long channel with its gate at vss, so the resistance is high at every corner
* without a weakly biased gate, which loses the operating point at ss cold
xpr mid vss vref vdda sg13_lv_pmos w=0.15u l=1000u ng=1
* 2 pF
xcf vref vss cap_cmim w=36.5u l=36.5u
.ends vref_gen
