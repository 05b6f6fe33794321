channel power in spike mode with one spike
.include benches/channel_harness.sp

* one event: capture, valid and reset all fall inside the average
bsrc src 0 v = spike(time - 0.5m, 800u)

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd) v(valid) v(amp_out)

* threshold 4 mV below the settled amp_out
op
let thr = v(amp_out) - 4m
alter vset dc = $&thr

tran 5u 3m

* average supply power, reference current included
meas tran idda avg i(vdda) from=0.1m to=3m
meas tran iddd avg i(vddd) from=0.1m to=3m
meas tran vdda_v find v(vdda) at=1m
meas tran vddd_v find v(vddd) at=1m
let half = vddd_v / 2
meas tran event when v(valid)=$&half rise=1
let power_uw = -(idda * vdda_v + iddd * vddd_v) * 1e6
let analog_ua = -idda * 1e6
let digital_ua = -iddd * 1e6
let event_ms = event * 1e3
print power_uw analog_ua digital_ua event_ms
.endc
.end
