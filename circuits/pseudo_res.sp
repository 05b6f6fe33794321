* pseudo-resistor

.subckt pseudo_res a b ctl vdda
* 0.15/40: pA-level conduction at the bias_bank ctl, replicated in bias_bank
* one device and no middle node, because the floating middle node of a series pair
* stopped the operating point from converging at the weakest lfp-mode bias
* well on a, the amplifier's input node, so that no diffusion on that node faces
* a well elsewhere. The node carries nothing else at dc, and with the well at vdda
* (or on b) the lfp-mode operating point found no converging method in some
* mismatch seeds of psrr (3 of 60 at vdda); with the well on a, in none of 60.
* The conduction from b then follows the gate current that lifts a, which this
* device may do: the input's corner is set by the 112 pF input capacitor, far below
* the feedback path's. vdda is not used inside.
xm1 a ctl b a sg13_lv_pmos w=0.15u l=40u ng=1
.ends pseudo_res
