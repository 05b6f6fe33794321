* capacitive-feedback amplifier

.subckt lna elec ref out vref ib ctl ctn vdda vss

* input capacitors, 112 pF
xcin_p inp elec cap_cmim w=273u l=273u
xcin_n inn ref cap_cmim w=273u l=273u

* feedback capacitors, 1 pF, ratio trimmed for 40.0 dB with the 1 nF electrode
* large because the input gate current flows through the pseudo-resistors and sets their conductance
xcf_p inp vref cap_cmim w=25.5u l=25.5u
xcf_n inn out cap_cmim w=25.5u l=25.5u

* dc paths of both inputs
* The input's path sees only the electrode's few mV. The feedback path sees the
* whole output swing, so its gate tracks the output in spike mode (tracking_res).
xpr_p inp vref ctl vdda pseudo_res
xpr_n inn out ctl ctn vdda tracking_res

xota inp inn out ib vdda vss lna_ota

* band-limiting load, 2 pF
xcl out vss cap_cmim w=36.5u l=36.5u
.ends lna
