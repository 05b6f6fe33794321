amplifier noise, spike mode
.param spike_mode=1 amp_probe=0
.include benches/frontend.sp

.control
set num_threads=1
op
noise v(amp_out) vsig dec 50 300 7000
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end
