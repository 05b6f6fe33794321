amplifier supply rejection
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

* spike mode
op
ac lin 1 1e3 1e3
let sig_s = db(v(amp_out))
alter vsig acmag = 0
alter vdda acmag = 1
ac lin 1 1e3 1e3
let vdda_s = db(mag(v(amp_out)) + 1e-30)
* the mode driver sits on the digital supply, so it carries the ripple too
alter vdda acmag = 0
alter vddd acmag = 1
alter vmode acmag = 1
ac lin 1 1e3 1e3
let vddd_s = db(mag(v(amp_out)) + 1e-30)

* lfp mode
alter vddd acmag = 0
alter vmode acmag = 0
alter vsig acmag = 1
alter vmode dc = 0
op
ac lin 1 1e3 1e3
let sig_l = db(v(amp_out))
alter vsig acmag = 0
alter vdda acmag = 1
ac lin 1 1e3 1e3
let vdda_l = db(mag(v(amp_out)) + 1e-30)

* worse supply in each mode
* In lfp mode the mode driver sits at vss and nothing else of the amplifier
* is on vddd, so only vdda counts there.
let sa = ac1.sig_s - ac2.vdda_s
let sd = ac1.sig_s - ac3.vddd_s
let la = ac4.sig_l - ac5.vdda_l
let spike_db = real((sa + sd)/2 - abs(sa - sd)/2)
let lfp_db = real(la)
let spike_vdda_db = real(sa)
let spike_vddd_db = real(sd)
let lfp_vdda_db = real(la)
print spike_db lfp_db spike_vdda_db spike_vddd_db lfp_vdda_db
.endc
.end
