detector capture of a 150 uV and an 800 uV spike

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

* supplies and reference
vdda vdda 0 {vdd}
vdet vdet 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100n

* spike source: 1 ms, trough half-sine of 0.3 ms at 60%, peak half-sine of 0.7 ms at 40%
.param t1=1m t2=4m a1=150u a2=800u
bspike src 0 v = a1*((time>t1 && time<t1+0.3m) ? -0.6*sin(pi*(time-t1)/0.3m) : ((time>=t1+0.3m && time<t1+1m) ? 0.4*sin(pi*(time-t1-0.3m)/0.7m) : 0)) + a2*((time>t2 && time<t2+0.3m) ? -0.6*sin(pi*(time-t2)/0.3m) : ((time>=t2+0.3m && time<t2+1m) ? 0.4*sin(pi*(time-t2-0.3m)/0.7m) : 0))

* electrode models
re_sig src e1 20k
ce_sig e1 elec 1n
rct_sig e1 elec 10G
re_ref 0 e2 20k
ce_ref e2 ref 1n
rct_ref e2 ref 10G

* controls: boost released at each spike start, freeze around each read
vmode mode_src 0 {vddd}
rmode mode_src mode 10k
vboost boost_src 0 pwl(0 {vddd} 1m {vddd} 1.00001m 0 2.2m 0 2.20001m {vddd} 4m {vddd} 4.00001m 0)
rboost boost_src boost 10k
vfreeze freeze_src 0 pwl(0 0 2.05m 0 2.05001m {vddd} 2.15m {vddd} 2.15001m 0 5.05m 0 5.05001m {vddd} 5.15m {vddd} 5.15001m 0 5.62m 0 5.62001m {vddd})
rfreeze freeze_src freeze 10k

* leak code 0 through both spikes, then the code of leak_case with the rectifiers frozen
.param leak_case=3
vleak0 leak0_src 0 pwl(0 0 5.6m 0 5.60001m {vddd*(leak_case==1 || leak_case==3)})
rleak0 leak0_src leak0 10k
vleak1 leak1_src 0 pwl(0 0 5.6m 0 5.60001m {vddd*(leak_case>=2)})
rleak1 leak1_src leak1 10k

* channel front end
.include circuits/lna.sp
xbias iref mode ib_lna ctl ctn ib_peak ib_trough ileak_peak ileak_trough iboost_peak iboost_trough ib_comp vdda 0 bias_bank
xvref vref vdda 0 vref_gen
xlna elec ref amp_out vref ib_lna ctl ctn vdda 0 lna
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
save v(amp_out) v(peak) v(trough) v(leak0) v(leak1) v(vddd) i(vdet)
tran 0.5u 5.8m 0 0.5u

* a failed measure leaves its sentinel, which fails the checks below
let sentinel = -1e3
let amax1 = sentinel
let amin1 = sentinel
let amax2 = sentinel
let amin2 = sentinel
let wmax1 = sentinel
let wmin1 = sentinel
let wmax2 = sentinel
let wmin2 = sentinel
let pk1 = sentinel
let tr1 = sentinel
let pk2 = sentinel
let tr2 = sentinel
let pkb = sentinel
let trb = sentinel
let pkd1 = sentinel
let pkd2 = sentinel
let trd1 = sentinel
let trd2 = sentinel
let pkl1 = sentinel
let pkl2 = sentinel
let trl1 = sentinel
let trl2 = sentinel
let idet = sentinel
let idetc = sentinel
let code0 = sentinel
let code1 = sentinel
let high = sentinel

* amplifier extremes over each spike
meas tran amax1 max v(amp_out) from=1m to=2m
meas tran amin1 min v(amp_out) from=1m to=2m
meas tran amax2 max v(amp_out) from=4m to=5m
meas tran amin2 min v(amp_out) from=4m to=5m

* amplifier baseline over the millisecond before each spike
meas tran wmax1 max v(amp_out) from=0 to=1m
meas tran wmin1 min v(amp_out) from=0 to=1m
meas tran wmax2 max v(amp_out) from=3m to=4m
meas tran wmin2 min v(amp_out) from=3m to=4m

* held outputs 100 us after each spike
meas tran pk1 find v(peak) at=2.1m
meas tran tr1 find v(trough) at=2.1m
meas tran pk2 find v(peak) at=5.1m
meas tran tr2 find v(trough) at=5.1m

* boosted offset and drift after the second spike at code 0
meas tran pkb avg v(peak) from=0.8m to=1m
meas tran trb avg v(trough) from=0.8m to=1m
meas tran pkd1 find v(peak) at=5.1m
meas tran pkd2 find v(peak) at=5.6m
meas tran trd1 find v(trough) at=5.1m
meas tran trd2 find v(trough) at=5.6m
meas tran idet avg i(vdet) from=0.5m to=1m
meas tran idetc avg i(vdet) from=1.4m to=1.9m

* frozen decay at the leak case
meas tran pkl1 find v(peak) at=5.65m
meas tran pkl2 find v(peak) at=5.75m
meas tran trl1 find v(trough) at=5.65m
meas tran trl2 find v(trough) at=5.75m
meas tran code0 find v(leak0) at=5.7m
meas tran code1 find v(leak1) at=5.7m
meas tran high find v(vddd) at=5.7m

* every measure present
let measured = 1
foreach name amax1 amin1 amax2 amin2 wmax1 wmin1 wmax2 wmin2 pk1 tr1 pk2 tr2 pkb trb pkd1 pkd2 trd1 trd2 pkl1 pkl2 trl1 trl2 idet idetc code0 code1 high
  if $name = sentinel
    echo "error: measure $name failed"
    let measured = 0
  end
end

* settling: the amplifier's own swing and its baseline before each spike
let pt_amp1 = amax1 - amin1
let pt_amp2 = amax2 - amin2
let baseline_drift_mv_150 = 1000*(wmax1 - wmin1)
let baseline_drift_mv_800 = 1000*(wmax2 - wmin2)
let amp_swing_ratio_150 = pt_amp1/(100*150u)
let amp_swing_ratio_800 = pt_amp2/(100*800u)
let settled_150 = 0
if measured
  if amp_swing_ratio_150 >= 0.5
    if baseline_drift_mv_150 < 1
      let settled_150 = 1
    end
  end
end
let settled_800 = 0
if measured
  if amp_swing_ratio_800 >= 0.5
    if baseline_drift_mv_800 < 1
      let settled_800 = 1
    end
  end
end
print amp_swing_ratio_150 baseline_drift_mv_150 settled_150
print amp_swing_ratio_800 baseline_drift_mv_800 settled_800

* error ratios, only from a settled amplifier
if settled_150
  let error_ratio_150 = abs((pk1 - tr1) - pt_amp1)/(0.1*pt_amp1 + 6m)
  print error_ratio_150
else
  echo "error: the amplifier did not settle before the 150 uV spike, no error_ratio_150"
end
if settled_800
  let error_ratio_800 = abs((pk2 - tr2) - pt_amp2)/(0.1*pt_amp2 + 6m)
  print error_ratio_800
else
  echo "error: the amplifier did not settle before the 800 uV spike, no error_ratio_800"
end

* review figures
if measured
  let offset_mv = 1000*(pkb - trb)
  let drift_peak = (pkd2 - pkd1)/0.5m
  let drift_trough = (trd2 - trd1)/0.5m
  let drift_v_per_s = abs(drift_peak)
  if abs(drift_trough) > abs(drift_peak)
    let drift_v_per_s = abs(drift_trough)
  end
  let leak_code = (code0 gt 0.5*high) + 2*(code1 gt 0.5*high)
  let leak_peak_v_per_s = -(pkl2 - pkl1)/0.1m
  let leak_trough_v_per_s = (trl2 - trl1)/0.1m
  let pt_amp_mv_150 = 1000*pt_amp1
  let pt_amp_mv_800 = 1000*pt_amp2
  let pt_held_mv_150 = 1000*(pk1 - tr1)
  let pt_held_mv_800 = 1000*(pk2 - tr2)
  let detector_ua = -1e6*idet
  let detector_capture_ua = -1e6*idetc
  print offset_mv
  print drift_v_per_s
  print leak_code
  print leak_peak_v_per_s
  print leak_trough_v_per_s
  print pt_amp_mv_150
  print pt_held_mv_150
  print pt_amp_mv_800
  print pt_held_mv_800
  print detector_ua
  print detector_capture_ua
end
.endc
.end
