amplifier with spikes of 1, 2 and 3 mV
* review bench: compression of the amplifier's own peak-to-trough against 100
* times the source, and the distance of amp_out from rest 1 ms after each spike
.param spike_mode=1 amp_probe=0
.include benches/frontend.sp
* spikes 8 ms apart, the first 4 ms after t = 0
.param sig_a1=1m sig_a2=2m sig_a3=3m sig_t1=4m sig_t2=12m sig_t3=20m

.control
set num_threads=1
save v(amp_out)
tran 5u 28m

* rest just before each spike, extremes over the spike, level 1 ms after its end
meas tran rest1 find v(amp_out) at=3.9m
meas tran max1 max v(amp_out) from=4m to=5m
meas tran min1 min v(amp_out) from=4m to=5m
meas tran after1 find v(amp_out) at=6m
meas tran rest2 find v(amp_out) at=11.9m
meas tran max2 max v(amp_out) from=12m to=13m
meas tran min2 min v(amp_out) from=12m to=13m
meas tran after2 find v(amp_out) at=14m
meas tran rest3 find v(amp_out) at=19.9m
meas tran max3 max v(amp_out) from=20m to=21m
meas tran min3 min v(amp_out) from=20m to=21m
meas tran after3 find v(amp_out) at=22m

* the source's peak-to-trough is the amplitude (0.6 + 0.4 of it)
let ratio_1mv = (max1 - min1) / (100 * 1m)
let ratio_2mv = (max2 - min2) / (100 * 2m)
let ratio_3mv = (max3 - min3) / (100 * 3m)
let offrest_1mv_mv = 1e3 * (after1 - rest1)
let offrest_2mv_mv = 1e3 * (after2 - rest2)
let offrest_3mv_mv = 1e3 * (after3 - rest3)
let rest_v = rest1
print rest_v ratio_1mv ratio_2mv ratio_3mv offrest_1mv_mv offrest_2mv_mv offrest_3mv_mv
.endc
.end
