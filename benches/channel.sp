channel with a 150 uV, an 800 uV and a narrow 400 uV spike
.include benches/channel_harness.sp

* spikes
* The first starts 1.15 ms after reset is released. Each later one starts after
* the previous event's dead time and after amp_out has come back above the
* threshold from the previous undershoot, which held cross high to 7.17 ms at
* ff_hot in one run. The narrow spike (0.15 ms trough, 0.35 ms peak) once put
* the analog time behind the Verilog time at the rising edge of cross.
bsrc src 0 v = spike(time - 1.2m, 150u) + spike(time - 3.6m, 800u)
+ + shaped(time - 7.8m, 400u, 0.15m, 0.35m)

.control
set num_threads=1
save v(amp_out) v(peak) v(trough) v(valid) v(vthr) v(vddd)

* threshold 4 mV below the settled amp_out
stop when time = 1u
tran 5u 10m
let rest_v = v(amp_out)[length(v(amp_out)) - 1]
let thr = rest_v - 4m
alter vset dc = $&thr
resume
print rest_v

meas tran supply find v(vddd) at=1m
let half = supply / 2

* crossings and the amplifier's own extremes from 1 ms before to 2 ms after each
meas tran cross1 when v(amp_out)=$&thr fall=1 from=1.2m
meas tran cross2 when v(amp_out)=$&thr fall=1 from=3.6m
meas tran cross3 when v(amp_out)=$&thr fall=1 from=7.8m
let from1 = cross1 - 1m
let to1 = cross1 + 2m
let from2 = cross2 - 1m
let to2 = cross2 + 2m
let from3 = cross3 - 1m
let to3 = cross3 + 2m
meas tran amp_max1 max v(amp_out) from=$&from1 to=$&to1
meas tran amp_min1 min v(amp_out) from=$&from1 to=$&to1
meas tran amp_max2 max v(amp_out) from=$&from2 to=$&to2
meas tran amp_min2 min v(amp_out) from=$&from2 to=$&to2
meas tran amp_max3 max v(amp_out) from=$&from3 to=$&to3
meas tran amp_min3 min v(amp_out) from=$&from3 to=$&to3

* held values at each valid
meas tran valid1 when v(valid)=$&half rise=1
meas tran valid2 when v(valid)=$&half rise=2
meas tran valid3 when v(valid)=$&half rise=3
let read1 = valid1 + 10u
let read2 = valid2 + 10u
let read3 = valid3 + 10u
meas tran peak1 find v(peak) at=$&read1
meas tran trough1 find v(trough) at=$&read1
meas tran peak2 find v(peak) at=$&read2
meas tran trough2 find v(trough) at=$&read2
meas tran peak3 find v(peak) at=$&read3
meas tran trough3 find v(trough) at=$&read3

* count events past the three expected ones
let valid4 = -1
meas tran valid4 when v(valid)=$&half rise=4
let extra_events = valid4 gt 0

* error of each event over its allowance
let amp_pt1 = amp_max1 - amp_min1
let amp_pt2 = amp_max2 - amp_min2
let amp_pt3 = amp_max3 - amp_min3
let held_pt1 = peak1 - trough1
let held_pt2 = peak2 - trough2
let held_pt3 = peak3 - trough3
let ratio1 = abs(held_pt1 - amp_pt1) / (0.1 * amp_pt1 + 6m)
let ratio2 = abs(held_pt2 - amp_pt2) / (0.1 * amp_pt2 + 6m)
let ratio3 = abs(held_pt3 - amp_pt3) / (0.1 * amp_pt3 + 6m)
let worst12 = (ratio1 + ratio2 + abs(ratio1 - ratio2)) / 2
let error_ratio = (worst12 + ratio3 + abs(worst12 - ratio3)) / 2 + 100 * extra_events

let event1_ms = valid1 * 1e3
let event2_ms = valid2 * 1e3
let event3_ms = valid3 * 1e3
let window1_ms = (valid1 - cross1) * 1e3
let window2_ms = (valid2 - cross2) * 1e3
let window3_ms = (valid3 - cross3) * 1e3
let event1_held_pt_mv = held_pt1 * 1e3
let event1_amp_pt_mv = amp_pt1 * 1e3
let event2_held_pt_mv = held_pt2 * 1e3
let event2_amp_pt_mv = amp_pt2 * 1e3
let event3_held_pt_mv = held_pt3 * 1e3
let event3_amp_pt_mv = amp_pt3 * 1e3
* undershoot after the 800 uV spike and the time it holds amp_out under vthr
meas tran under_min min v(amp_out) from=4.6m to=7.6m
meas tran under_end when v(amp_out)=$&thr rise=1 from=4.7m
let undershoot_800_mv = (rest_v - under_min) * 1e3
let masked_800_ms = under_end * 1e3 - 4.6

print error_ratio ratio1 ratio2 ratio3 extra_events
print undershoot_800_mv masked_800_ms
print event1_ms window1_ms event1_held_pt_mv event1_amp_pt_mv
print event2_ms window2_ms event2_held_pt_mv event2_amp_pt_mv
print event3_ms window3_ms event3_held_pt_mv event3_amp_pt_mv
.endc
.end
