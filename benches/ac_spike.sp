amplifier ac response, spike mode
.param spike_mode=1 amp_probe=0
.include benches/frontend.sp

.control
set num_threads=1
save v(amp_out) v(vref)
op
let rest_v = v(amp_out)
let vref_v = v(vref)

* band with the 1 nF electrode
ac dec 40 0.01 1e6
let gdb = db(v(amp_out))
let gph = 180/pi*cph(v(amp_out))
let gmax_m = 1e30
let flow_m = 1e30
let fhigh_m = 1e30
let g1k_m = 1e30
let ph1k_m = 1e30
meas ac gmax_m max gdb
let gtarget = gmax_m - 3
meas ac flow_m when gdb=gtarget rise=1
meas ac fhigh_m when gdb=gtarget fall=last
meas ac g1k_m find gdb at=1e3
meas ac ph1k_m find gph at=1e3

* attenuation of slow waves against the midband, for review
let g10_m = 1e30
let g20_m = 1e30
let g50_m = 1e30
meas ac g10_m find gdb at=10
meas ac g20_m find gdb at=20
meas ac g50_m find gdb at=50
let failed = (gmax_m eq 1e30) + (flow_m eq 1e30) + (fhigh_m eq 1e30) + (g1k_m eq 1e30) + (ph1k_m eq 1e30)
let failed = failed + (g10_m eq 1e30) + (g20_m eq 1e30) + (g50_m eq 1e30)

* 1 kHz gain with a 200 pF electrode on both inputs
alter ce_sig 200p
alter ce_ref 200p
ac lin 1 1e3 1e3
let g200_m = db(v(amp_out))

if ac1.failed > 0
  echo "ac_spike: a measure failed"
else
  let gain_db = ac1.g1k_m
  let f_low_hz = ac1.flow_m
  let f_high_hz = ac1.fhigh_m
  let phase_deg = ac1.ph1k_m
  let gain_max_db = ac1.gmax_m
  let gain_200p_db = real(g200_m)
  let rest_v = op1.rest_v
  let vref_v = op1.vref_v
  let atten_10hz_db = ac1.gmax_m - ac1.g10_m
  let atten_20hz_db = ac1.gmax_m - ac1.g20_m
  let atten_50hz_db = ac1.gmax_m - ac1.g50_m
  print rest_v vref_v gain_db f_low_hz f_high_hz phase_deg gain_max_db gain_200p_db
  print atten_10hz_db atten_20hz_db atten_50hz_db
end
.endc
.end
