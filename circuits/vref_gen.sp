* reference at mid-supply

.subckt vref_gen vref vdda vss

* divider, four diodes
* 2/5: tens of nA, so the divider still holds vref at ss cold, where
* a divider of long diodes leaks away to tens of pA and the operating point fails
xp1 n3 n3 vdda vdda sg13_lv_pmos w=2u l=5u ng=1
xp2 mid mid n3 n3 sg13_lv_pmos w=2u l=5u ng=1
xp3 n1 n1 mid mid sg13_lv_pmos w=2u l=5u ng=1
xp4 vss vss n1 n1 sg13_lv_pmos w=2u l=5u ng=1

* low-pass to vref, 54 Hz at ss cold to 313 Hz at ff hot
* The filter device conducts in strong inversion, so vref stays a few tens of
* megohms from the divider at every corner. Its own gate current flows out of the
* channel and drops I R / 2, which grows with the square of the length; 0.15/130
* keeps that under 4 mV at ff hot while the 20 pF still gives 16 dB at 1 kHz.
xpr mid vss vref vdda sg13_lv_pmos w=0.15u l=130u ng=1
* 115.5/115.5: 20 pF
xcf vref vss cap_cmim w=115.5u l=115.5u
.ends vref_gen
