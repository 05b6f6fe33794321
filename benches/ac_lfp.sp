amplifier ac response, lfp mode
.param spike_mode=0 amp_probe=0
.include benches/frontend.sp

.control
set num_threads=1
save v(amp_out)
op
ac dec 40 0.001 1e6
let gdb = db(v(amp_out))
let gph = 180/pi*cph(v(amp_out))

* band and corners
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
let failed = (gmax_m eq 1e30) + (flow_m eq 1e30) + (fhigh_m eq 1e30) + (g1k_m eq 1e30) + (ph1k_m eq 1e30)

if failed > 0
  echo "ac_lfp: a measure failed"
else
  let gain_db = g1k_m
  let f_low_hz = flow_m
  let f_high_hz = fhigh_m
  let phase_deg = ph1k_m
  let gain_max_db = gmax_m
  print gain_db f_low_hz f_high_hz phase_deg gain_max_db
end
.endc
.end
