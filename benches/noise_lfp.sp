amplifier noise, lfp mode
.param spike_mode=0 amp_probe=0
.include benches/frontend.sp

.control
set num_threads=1
op
noise v(amp_out) vsig dec 50 10 150
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end
