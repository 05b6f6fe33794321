amplifier ac response, spike mode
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
vmode msrc 0 {vddd}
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

* amplifier and its loads
xamp elec ref amp_out vref ib ctl vdda vss lna
cl_out amp_out 0 0.5p
* two detector inputs and a comparator input
xc_peak amp_out vss cparasitic c=20f
xc_trough amp_out vss cparasitic c=20f
xc_comp amp_out vss cparasitic c=20f

.control
set num_threads=1
op
let rest_v = v(amp_out)
let vref_v = v(vref)
print rest_v vref_v
ac dec 40 0.01 1e6
let gdb = db(v(amp_out))
let gph = 180/pi*cph(v(amp_out))
meas ac gmax_m max gdb
let gtarget = gmax_m - 3
meas ac flow_m when gdb=gtarget rise=1
meas ac fhigh_m when gdb=gtarget fall=last
meas ac g1k_m find gdb at=1e3
meas ac ph1k_m find gph at=1e3
let gain_db = g1k_m
let f_low_hz = flow_m
let f_high_hz = fhigh_m
let phase_deg = ph1k_m
let gain_max_db = gmax_m
print gain_db f_low_hz f_high_hz phase_deg gain_max_db
.endc
.end
