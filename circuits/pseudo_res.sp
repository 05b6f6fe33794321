* pseudo-resistor

.subckt pseudo_res a b ctl vdda
* 0.15/40: pA-level conduction at the bias_bank ctl, replicated in bias_bank
* one device and no middle node, because the floating middle node of a series pair
* stopped the operating point from converging at the weakest lfp-mode bias
xm1 a ctl b vdda sg13_lv_pmos w=0.15u l=40u ng=1
.ends pseudo_res
