amplifier supply rejection
.param spike_mode=1 amp_probe=0
.include benches/frontend.sp

.control
set num_threads=1
save v(amp_out)

* spike mode
op
ac lin 1 1e3 1e3
let sig_s = db(v(amp_out))
alter vsig acmag = 0
alter vdda acmag = 1
ac lin 1 1e3 1e3
let vdda_s = db(mag(v(amp_out)) + 1e-30)
* the mode and boost drivers sit on the digital supply, so they carry its ripple
alter vdda acmag = 0
alter vddd acmag = 1
alter vmode acmag = 1
alter vboost acmag = 1
ac lin 1 1e3 1e3
let vddd_s = db(mag(v(amp_out)) + 1e-30)

* lfp mode
* The mode driver sits at vss here, so only boost carries the digital ripple.
alter vddd acmag = 0
alter vmode acmag = 0
alter vboost acmag = 0
alter vsig acmag = 1
alter vmode dc = 0
op
ac lin 1 1e3 1e3
let sig_l = db(v(amp_out))
alter vsig acmag = 0
alter vdda acmag = 1
ac lin 1 1e3 1e3
let vdda_l = db(mag(v(amp_out)) + 1e-30)
alter vdda acmag = 0
alter vddd acmag = 1
alter vboost acmag = 1
ac lin 1 1e3 1e3
let vddd_l = db(mag(v(amp_out)) + 1e-30)

* worse supply in each mode
let sa = ac1.sig_s - ac2.vdda_s
let sd = ac1.sig_s - ac3.vddd_s
let la = ac4.sig_l - ac5.vdda_l
let ld = ac4.sig_l - ac6.vddd_l
let spike_db = real((sa + sd)/2 - abs(sa - sd)/2)
let lfp_db = real((la + ld)/2 - abs(la - ld)/2)
let spike_vdda_db = real(sa)
let spike_vddd_db = real(sd)
let lfp_vdda_db = real(la)
let lfp_vddd_db = real(ld)
print spike_db lfp_db spike_vdda_db spike_vddd_db lfp_vdda_db lfp_vddd_db
.endc
.end
