* pseudo-resistor

.subckt pseudo_res a b ctl vdda
* The amplifier's input path: the dc path of its non-inverting input a to vref b,
* on the bias bank's ctl. One device and no middle node, because the floating
* middle node of a series pair stopped the operating point from converging at the
* weakest lfp-mode bias.
* Well on a, the input node, so that no diffusion on that node faces a well
* elsewhere. The node carries nothing else at dc, and with the well at vdda (or on
* b) the lfp-mode operating point of psrr found no converging method in some
* mismatch seeds (3 of 60 at vdda, 4 of 60 on b); with the well on a, in none of
* 60. The input's own corner is set by the 112 pF input capacitor, far below the
* feedback path's, but this device's drop sets the level of both inputs, and the
* input pair's gate current follows that level.
* 0.15/55: at 0.15/40 the inputs sat high enough at ff hot in lfp mode that the
* gate current took the lfp lower corner to 13.8 Hz; 0.15/80 gave 8.7 Hz there
* but 10.8 and 13.5 Hz at tt and ss cold. A longer device lifts the spike-mode
* rest: 0.15/60 left amp_out 50 mV above vdda/2 at ff hot, 0.15/55 46 mV.
* vdda is not used inside.
xm1 a ctl b a sg13_lv_pmos w=0.15u l=55u ng=1
.ends pseudo_res
