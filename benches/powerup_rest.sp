Rest level of the whole channel for the power-up record
.include benches/channel_harness.sp

* no signal
bsrc src 0 v = 0

.control
set num_threads=1
save v(amp_out) v(mode)
op
let rest_v = v(amp_out)
let mode_v = v(mode)
print rest_v mode_v
.endc
.end
