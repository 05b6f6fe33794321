amplifier loop gain
.param spike_mode=0 amp_probe=1
.include benches/frontend.sp

* amplifier rebuilt around a probe at the OTA output
* Sizes as in circuits/lna.sp.
xcin_p inp elec cap_cmim w=273u l=273u
xcin_n inn ref cap_cmim w=273u l=273u
xcf_p inp vref cap_cmim w=25.5u l=25.5u
xcf_n inn amp_out cap_cmim w=25.5u l=25.5u
xpr_p inp vref ctl vdda pseudo_res
xpr_n inn amp_out ctl ctn vdda tracking_res
xota inp inn ota_drive ib vdda vss lna_ota
xcl amp_out vss cap_cmim w=36.5u l=36.5u
vinj amp_out ota_out dc 0 ac 1
* Without 1 ohm in series with the probe source no dc method converges in lfp
* mode at tt; it is negligible against the OTA output resistance.
rinj ota_out ota_drive 1
iinj 0 amp_out dc 0 ac 0
.nodeset v(inp)={0.5*vdd} v(inn)={0.5*vdd}

* step gmin in finer ratios, without which the lfp solution at ss_cold fails
.option gminfactor=3

.control
set num_threads=1
save v(ota_out) v(amp_out) v(vddd) i(vinj)
alter vsig acmag = 0

* lfp mode
op
let vspike = v(vddd)
set vspike = $&vspike
ac dec 20 1 1e8
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1e8
let tv2 = -ac1.v(ota_out)/ac1.v(amp_out)
let ti2 = ac2.i(vinj)/(1 - ac2.i(vinj))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
let fc_l = 1e30
let ph_l = 1e30
meas ac fc_l when tdb2=0 fall=last
meas ac ph_l find tph2 when tdb2=0 fall=last
let pm_lfp = ph_l + 180
let failed_l = (fc_l eq 1e30) + (ph_l eq 1e30)

* spike mode
alter vmode dc = $vspike
alter iinj acmag = 0
alter vinj acmag = 1
op
ac dec 20 1 1e8
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1e8
let tv = -ac3.v(ota_out)/ac3.v(amp_out)
let ti = ac4.i(vinj)/(1 - ac4.i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc_s = 1e30
let ph_s = 1e30
let t1k_s = 1e30
meas ac fc_s when tdb=0 fall=last
meas ac ph_s find tph when tdb=0 fall=last
meas ac t1k_s find tdb at=1e3
let pm_spike = ph_s + 180
let failed_s = (fc_s eq 1e30) + (ph_s eq 1e30) + (t1k_s eq 1e30)

if (ac2.failed_l + failed_s) > 0
  echo "lna_loop: a measure failed"
else
  let pm_spike_deg = pm_spike
  let pm_lfp_deg = ac2.pm_lfp
  let pm_deg = (pm_spike_deg + pm_lfp_deg)/2 - abs(pm_spike_deg - pm_lfp_deg)/2
  let fc_spike_hz = fc_s
  let fc_lfp_hz = ac2.fc_l
  let loop_1k_spike_db = t1k_s
  print pm_deg pm_spike_deg pm_lfp_deg fc_spike_hz fc_lfp_hz loop_1k_spike_db
end
.endc
.end
