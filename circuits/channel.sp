* baftrack channel
.subckt channel elec ref amp_out peak trough vthr iref mode leak1 leak0 cross boost
+ freeze vdda vss

* bias and reference
xbias iref mode ib_lna ctl ctn ib_peak ib_trough ileak_peak ileak_trough iboost_peak
+ iboost_trough ib_comp vdda vss bias_bank
xvref vref vdda vss vref_gen

* amplifier
xlna elec ref amp_out vref ib_lna ctl ctn vdda vss lna

* detectors
xpeak amp_out peak boost freeze leak0 leak1 ib_peak ileak_peak iboost_peak vdda vss
+ peak_detector
xtrough amp_out trough boost freeze leak0 leak1 ib_trough ileak_trough iboost_trough
+ vdda vss trough_detector

* comparator, low while amp_out is above vthr
xcomp vthr amp_out cross ib_comp vdda vss comparator

* wire loads between blocks
* amp_out runs to both detectors and the comparator, so it is the longest net.
xw_amp amp_out vss cparasitic c=30f
xw_vref vref vss cparasitic c=5f
xw_ctl ctl vss cparasitic c=5f
xw_ctn ctn vss cparasitic c=5f
xw_ib_lna ib_lna vss cparasitic c=5f
xw_ib_peak ib_peak vss cparasitic c=5f
xw_ib_trough ib_trough vss cparasitic c=5f
xw_ileak_peak ileak_peak vss cparasitic c=5f
xw_ileak_trough ileak_trough vss cparasitic c=5f
xw_iboost_peak iboost_peak vss cparasitic c=5f
xw_iboost_trough iboost_trough vss cparasitic c=5f
xw_ib_comp ib_comp vss cparasitic c=5f
xw_vthr vthr vss cparasitic c=5f
xw_cross cross vss cparasitic c=10f
xw_boost boost vss cparasitic c=15f
xw_freeze freeze vss cparasitic c=15f
xw_leak0 leak0 vss cparasitic c=10f
xw_leak1 leak1 vss cparasitic c=10f
xw_peak peak vss cparasitic c=5f
xw_trough trough vss cparasitic c=5f
.ends channel
