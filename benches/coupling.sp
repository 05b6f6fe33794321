opposite-detector coupling, 800 uV spikes of both polarities

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

* supplies and reference
vdda vdda 0 {vdd}
vdet vdet 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100n

* spike source: 800 uV at 1 ms, trough first; the same inverted at 3 ms, peak first
.param t1=1m t2=3m a=800u
bspike src 0 v = a*((time>t1 && time<t1+0.3m) ? -0.6*sin(pi*(time-t1)/0.3m) : ((time>=t1+0.3m && time<t1+1m) ? 0.4*sin(pi*(time-t1-0.3m)/0.7m) : 0)) - a*((time>t2 && time<t2+0.3m) ? -0.6*sin(pi*(time-t2)/0.3m) : ((time>=t2+0.3m && time<t2+1m) ? 0.4*sin(pi*(time-t2-0.3m)/0.7m) : 0))

* electrode models
re_sig src e1 20k
ce_sig e1 elec 1n
rct_sig e1 elec 10G
re_ref 0 e2 20k
ce_ref e2 ref 1n
rct_ref e2 ref 10G

* controls: boost released at each spike start, freeze after each read window
vmode mode_src 0 {vddd}
rmode mode_src mode 10k
vboost boost_src 0 pwl(0 {vddd} 1m {vddd} 1.00001m 0 2.2m 0 2.20001m {vddd} 3m {vddd} 3.00001m 0)
rboost boost_src boost 10k
vfreeze freeze_src 0 pwl(0 0 2.1m 0 2.10001m {vddd} 2.15m {vddd} 2.15001m 0 4.1m 0 4.10001m {vddd} 4.15m {vddd} 4.15001m 0)
rfreeze freeze_src freeze 10k
rleak0 leak0 0 10k
rleak1 leak1 0 10k

* channel front end
.include circuits/lna.sp
xbias iref mode ib_lna ctl ib_peak ib_trough ileak_peak ileak_trough iboost_peak iboost_trough ib_comp vdda 0 bias_bank
xvref vref vdda 0 vref_gen
xlna elec ref amp_out vref ib_lna ctl vdda 0 lna
xpeak amp_out peak boost freeze leak0 leak1 ib_peak ileak_peak iboost_peak vdet 0 peak_detector
xtrough amp_out trough boost freeze leak0 leak1 ib_trough ileak_trough iboost_trough vdet 0 trough_detector

* loads: 0.5 pF, the comparator input gate and its bias diode, a reader on each hold
cload amp_out 0 0.5p
xccomp amp_out 0 cparasitic c=20f
xmcomp ib_comp ib_comp 0 0 sg13_lv_nmos w=4u l=4u
chold_peak peak 0 100f
chold_trough trough 0 100f

* wire loads between blocks, as in the channel
xw_amp amp_out 0 cparasitic c=30f
xw_ib_peak ib_peak 0 cparasitic c=5f
xw_ib_trough ib_trough 0 cparasitic c=5f
xw_ileak_peak ileak_peak 0 cparasitic c=5f
xw_ileak_trough ileak_trough 0 cparasitic c=5f
xw_iboost_peak iboost_peak 0 cparasitic c=5f
xw_iboost_trough iboost_trough 0 cparasitic c=5f
xw_boost boost 0 cparasitic c=15f
xw_freeze freeze 0 cparasitic c=15f

* start the dc solution at mid-supply
.nodeset v(vref)={0.5*vdd} v(amp_out)={0.5*vdd}

.control
set num_threads=1
save v(amp_out) v(peak) v(trough)
tran 0.5u 4.2m 0 0.5u

* trough first: the trough hold, from the start of the peak phase to 100 us after the spike
meas tran tr_ref find v(trough) at=1.3m
meas tran tr_max max v(trough) from=1.3m to=2.1m
meas tran tr_min min v(trough) from=1.3m to=2.1m

* peak first: the peak hold, from the start of the trough phase to 100 us after the spike
meas tran pk_ref find v(peak) at=3.3m
meas tran pk_max max v(peak) from=3.3m to=4.1m
meas tran pk_min min v(peak) from=3.3m to=4.1m

let move_trough = abs(tr_max - tr_ref)
if abs(tr_min - tr_ref) > move_trough
  let move_trough = abs(tr_min - tr_ref)
end
let move_peak = abs(pk_max - pk_ref)
if abs(pk_min - pk_ref) > move_peak
  let move_peak = abs(pk_min - pk_ref)
end
let coupling_mv = 1000*move_trough
if move_peak > move_trough
  let coupling_mv = 1000*move_peak
end
let trough_move_mv = 1000*move_trough
let peak_move_mv = 1000*move_peak
print coupling_mv
print trough_move_mv
print peak_move_mv
.endc
.end
