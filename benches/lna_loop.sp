amplifier loop gain
.include circuits/lna.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* electrode models
vsig sig 0 0 ac 1
re_sig sig ee 20k
ce_sig ee elec 1n
rct_sig ee elec 10G
vrs rsrc 0 0
re_ref rsrc er 20k
ce_ref er ref 1n
rct_ref er ref 10G

* mode from a driver at the digital supply
vmode msrc 0 0
rmode msrc mode 10k

* bias
iiref vdda iref 100n
xbias iref mode ib ctl ib_peak ib_trough ileak_peak ileak_trough iboost_peak iboost_trough ib_comp vdda vss bias_bank
xvref vref vdda vss vref_gen

* receiving devices of the other bias branches
xd_peak ib_peak ib_peak vdda vdda sg13_lv_pmos w=2u l=4u
xd_trough ib_trough ib_trough vdda vdda sg13_lv_pmos w=2u l=4u
xd_lt ileak_trough ileak_trough vdda vdda sg13_lv_pmos w=1u l=4u
xd_bt iboost_trough iboost_trough vdda vdda sg13_lv_pmos w=1u l=4u
xd_lp ileak_peak ileak_peak vss vss sg13_lv_nmos w=1u l=4u
xd_bp iboost_peak iboost_peak vss vss sg13_lv_nmos w=1u l=4u
xd_comp ib_comp ib_comp vss vss sg13_lv_nmos w=2u l=4u

* amplifier rebuilt around a probe at the OTA output
xcin_p inp elec cap_cmim w=273u l=273u
xcin_n inn ref cap_cmim w=273u l=273u
xcf_p inp vref cap_cmim w=25.5u l=25.5u
xcf_n inn amp_out cap_cmim w=25.5u l=25.5u
xpr_p inp vref ctl vdda pseudo_res
xpr_n inn amp_out ctl vdda pseudo_res
xota inp inn ota_out ib vdda vss lna_ota
xcl amp_out vss cap_cmim w=36.5u l=36.5u
vinj amp_out ota_out dc 0 ac 1
iinj 0 amp_out dc 0 ac 0
cl_out amp_out 0 0.5p
xc_peak amp_out vss cparasitic c=20f
xc_trough amp_out vss cparasitic c=20f
xc_comp amp_out vss cparasitic c=20f

.control
set num_threads=1
alter vsig acmag = 0

* lfp mode
op
let vspike = v(vddd)
set vspike = $&vspike
ac dec 20 1 1e8
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1e8
let tv2 = -ac1.v(ota_out)/ac1.v(amp_out)
let ti2 = ac2.i(vinj)/(1 - ac2.i(vinj))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
meas ac fc_l when tdb2=0 fall=last
meas ac ph_l find tph2 when tdb2=0 fall=last
let pm_lfp = ph_l + 180

* spike mode
alter vmode dc = $vspike
alter iinj acmag = 0
alter vinj acmag = 1
op
ac dec 20 1 1e8
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1e8
let tv = -ac3.v(ota_out)/ac3.v(amp_out)
let ti = ac4.i(vinj)/(1 - ac4.i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_s when tdb=0 fall=last
meas ac ph_s find tph when tdb=0 fall=last
let pm_spike = ph_s + 180
meas ac t1k_s find tdb at=1e3

let pm_spike_deg = pm_spike
let pm_lfp_deg = ac2.pm_lfp
let pm_deg = (pm_spike_deg + pm_lfp_deg)/2 - abs(pm_spike_deg - pm_lfp_deg)/2
let fc_spike_hz = fc_s
let fc_lfp_hz = ac2.fc_l
let vmode_spike = op2.v(mode)
print pm_deg pm_spike_deg pm_lfp_deg fc_spike_hz fc_lfp_hz vmode_spike
.endc
.end
