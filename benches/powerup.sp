Power-up of the whole channel
.include benches/channel_harness.sp

* supplies and reference from 0 in 100 us, reset released at 1.1 ms
* rest_level is the settled amp_out of the same corner and mode (powerup_rest),
* and the threshold sits 4 mV under it, as in the channel benches.
.param supply_start=0 iref_start=0 release=1.1m rest_level=0.6 record=300m
.param thr_level={rest_level - 0.004}

* no signal
bsrc src 0 v = 0

* end of the record
bend record_end 0 v = time > {record} ? 1 : 0
rend record_end 0 1meg

.control
set num_threads=1
save v(amp_out) v(cross) v(valid) v(vddd) v(vset) v(record_end)
stop when v(record_end) > 0.5
tran 10u 10
let thr = v(vset)[length(v(vset)) - 1]
let rest = thr + 4m
let hi = rest + 5m
let lo = rest - 5m
let end_s = time[length(time) - 1]

* last time outside the 5 mV band around rest
let outside = abs(v(amp_out) - rest) gt 5m
let settle_ms = 1e3 * vecmax(time * outside)

* distance from rest at the end and 10 ms before it
* The stop leaves the run paused, so the last point is read directly.
let last = length(time) - 1
let out_end = v(amp_out)[last]
let late = end_s - 10m
meas tran out_late find v(amp_out) at=$&late
let end_off_mv = 1e3 * (out_end - rest)
let drift_mv_per_10ms = 1e3 * (out_end - out_late)

* spurious events and the time cross spends high
let supply = v(vddd)[last]
let half = supply / 2
let high = v(valid) gt half
let points = length(high)
let rises = high[1,points-1] gt high[0,points-2]
let events = mean(rises) * (points - 1)
let stop_at = time[last - 1]
meas tran cross_integral integ v(cross) from=0 to=$&stop_at
let cross_high_ms = 1e3 * cross_integral / supply
let record_ms = 1e3 * end_s

print rest settle_ms end_off_mv drift_mv_per_10ms record_ms
print events cross_high_ms
.endc
.end
