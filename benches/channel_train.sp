channel with a spike train from two units
.include benches/channel_harness.sp

* unit A at 800 uV, then unit B at 400 uV
* The first spike starts 1.15 ms after reset is released, and the second
* 2.25 ms after the first crossing, just past the dead time. The undershoot
* after the first spike still holds amp_out under the threshold then, so the
* second event starts at the next rising edge of cross, near 4.4 ms, and the
* record runs on until its valid has been read.
bsrc src 0 v = spike(time - 1.2m, 800u) + spike(time - 3.46m, 400u)

.control
set num_threads=1
save v(amp_out) v(peak) v(trough) v(valid) v(vthr) v(vddd)

* threshold 4 mV below the settled amp_out
stop when time = 1u
tran 5u 6.8m
let rest_v = v(amp_out)[length(v(amp_out)) - 1]
let thr = rest_v - 4m
alter vset dc = $&thr
resume
print rest_v

meas tran supply find v(vddd) at=1m
let half = supply / 2

* event 1
meas tran cross1 when v(amp_out)=$&thr fall=1 from=1.2m
let from1 = cross1 - 1m
let to1 = cross1 + 2m
meas tran amp_max1 max v(amp_out) from=$&from1 to=$&to1
meas tran amp_min1 min v(amp_out) from=$&from1 to=$&to1
meas tran valid1 when v(valid)=$&half rise=1
let read1 = valid1 + 10u
meas tran peak1 find v(peak) at=$&read1
meas tran trough1 find v(trough) at=$&read1
let amp_pt1 = amp_max1 - amp_min1
let held_pt1 = peak1 - trough1
let ratio1 = abs(held_pt1 - amp_pt1) / (0.1 * amp_pt1 + 6m)
let event1_ms = valid1 * 1e3
let event1_peak_v = peak1
let event1_trough_v = trough1
let event1_amp_pt_mv = amp_pt1 * 1e3
print event1_ms event1_peak_v event1_trough_v event1_amp_pt_mv ratio1

* event 2
meas tran cross2 when v(amp_out)=$&thr fall=1 from=3.46m
let from2 = cross2 - 1m
let to2 = cross2 + 2m
meas tran amp_max2 max v(amp_out) from=$&from2 to=$&to2
meas tran amp_min2 min v(amp_out) from=$&from2 to=$&to2
meas tran valid2 when v(valid)=$&half rise=2
let read2 = valid2 + 10u
meas tran peak2 find v(peak) at=$&read2
meas tran trough2 find v(trough) at=$&read2
let amp_pt2 = amp_max2 - amp_min2
let held_pt2 = peak2 - trough2
let ratio2 = abs(held_pt2 - amp_pt2) / (0.1 * amp_pt2 + 6m)
let event2_ms = valid2 * 1e3
let event2_peak_v = peak2
let event2_trough_v = trough2
let event2_amp_pt_mv = amp_pt2 * 1e3
print event2_ms event2_peak_v event2_trough_v event2_amp_pt_mv ratio2

* count events past the expected ones
let valid3 = -1
meas tran valid3 when v(valid)=$&half rise=3
let extra_events = valid3 gt 0

let error_ratio = (ratio1 + ratio2 + abs(ratio1 - ratio2)) / 2 + 100 * extra_events
print error_ratio extra_events
.endc
.end
