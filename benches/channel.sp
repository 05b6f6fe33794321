channel with a 150 uV and an 800 uV spike
.include benches/channel_harness.sp

* spikes 1.15 ms after reset is released and past the dead time of the first event
bsrc src 0 v = spike(time - 1.2m, 150u) + spike(time - 3.6m, 800u)

.control
set num_threads=1
save v(amp_out) v(peak) v(trough) v(valid) v(vthr) v(vddd)

* threshold 4 mV below the settled amp_out
op
let rest = v(amp_out)
let thr = rest - 4m
alter vset dc = $&thr
let rest_v = rest
print rest_v

tran 5u 5.7m

* crossings and the amplifier's own extremes from 1 ms before to 2 ms after each
meas tran supply find v(vddd) at=1m
meas tran thr find v(vthr) at=1m
let half = supply / 2
meas tran cross1 when v(amp_out)=$&thr fall=1 from=1.2m
meas tran cross2 when v(amp_out)=$&thr fall=1 from=3.6m
let from1 = cross1 - 1m
let to1 = cross1 + 2m
let from2 = cross2 - 1m
let to2 = cross2 + 2m
meas tran amp_max1 max v(amp_out) from=$&from1 to=$&to1
meas tran amp_min1 min v(amp_out) from=$&from1 to=$&to1
meas tran amp_max2 max v(amp_out) from=$&from2 to=$&to2
meas tran amp_min2 min v(amp_out) from=$&from2 to=$&to2

* held values at each valid
meas tran valid1 when v(valid)=$&half rise=1
meas tran valid2 when v(valid)=$&half rise=2
let read1 = valid1 + 10u
let read2 = valid2 + 10u
meas tran peak1 find v(peak) at=$&read1
meas tran trough1 find v(trough) at=$&read1
meas tran peak2 find v(peak) at=$&read2
meas tran trough2 find v(trough) at=$&read2

* count events past the two expected ones
let valid3 = -1
meas tran valid3 when v(valid)=$&half rise=3
let extra_events = valid3 gt 0

let amp_pt1 = amp_max1 - amp_min1
let amp_pt2 = amp_max2 - amp_min2
let held_pt1 = peak1 - trough1
let held_pt2 = peak2 - trough2
let ratio1 = abs(held_pt1 - amp_pt1) / (0.1 * amp_pt1 + 6m)
let ratio2 = abs(held_pt2 - amp_pt2) / (0.1 * amp_pt2 + 6m)
let error_ratio = (ratio1 + ratio2 + abs(ratio1 - ratio2)) / 2 + 100 * extra_events
let event1_ms = valid1 * 1e3
let event2_ms = valid2 * 1e3
let window1_ms = (valid1 - cross1) * 1e3
let window2_ms = (valid2 - cross2) * 1e3
let event1_held_pt_mv = held_pt1 * 1e3
let event1_amp_pt_mv = amp_pt1 * 1e3
let event2_held_pt_mv = held_pt2 * 1e3
let event2_amp_pt_mv = amp_pt2 * 1e3
print error_ratio ratio1 ratio2 extra_events
print event1_ms window1_ms event1_held_pt_mv event1_amp_pt_mv
print event2_ms window2_ms event2_held_pt_mv event2_amp_pt_mv
.endc
.end
