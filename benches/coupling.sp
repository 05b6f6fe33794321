opposite-detector coupling, 800 uV spikes of both polarities

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

* supplies and reference
vdda vdda 0 {vdd}
vdet vdet 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100n

* spike source: 800 uV at 1 ms, trough first; inverted by vpolarity in the second run, peak first
.param t1=1m a=800u
vpolarity polarity 0 1
bspike src 0 v = v(polarity)*a*((time>t1 && time<t1+0.3m) ? -0.6*sin(pi*(time-t1)/0.3m) : ((time>=t1+0.3m && time<t1+1m) ? 0.4*sin(pi*(time-t1-0.3m)/0.7m) : 0))

* electrode models
re_sig src e1 20k
ce_sig e1 elec 1n
rct_sig e1 elec 10G
re_ref 0 e2 20k
ce_ref e2 ref 1n
rct_ref e2 ref 10G

* controls: boost released at the spike start
vmode mode_src 0 {vddd}
rmode mode_src mode 10k
vboost boost_src 0 pwl(0 {vddd} 1m {vddd} 1.00001m 0)
rboost boost_src boost 10k
rfreeze freeze 0 10k
rleak0 leak0 0 10k
rleak1 leak1 0 10k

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
save v(amp_out) v(peak) v(trough)

* trough first, each run from its own operating point
tran 0.5u 2.1m 0 0.5u
let sentinel = -1e3
foreach name amax amin wmax wmin ref hmax hmin
  let $name = sentinel
end
meas tran amax max v(amp_out) from=1m to=2m
meas tran amin min v(amp_out) from=1m to=2m
meas tran wmax max v(amp_out) from=0 to=1m
meas tran wmin min v(amp_out) from=0 to=1m

* the trough hold, from the start of the peak phase to 100 us after the spike
meas tran ref find v(trough) at=1.3m
meas tran hmax max v(trough) from=1.3m to=2.1m
meas tran hmin min v(trough) from=1.3m to=2.1m
let measured = 1
foreach name amax amin wmax wmin ref hmax hmin
  if $name = sentinel
    echo "error: measure $name failed, trough first"
    let measured = 0
  end
end
let amp_swing_ratio_trough_first = (amax - amin)/(100*800u)
let baseline_drift_mv_trough_first = 1000*(wmax - wmin)
print amp_swing_ratio_trough_first baseline_drift_mv_trough_first
let settled = 0
if measured
  if amp_swing_ratio_trough_first >= 0.5
    if baseline_drift_mv_trough_first < 1
      let settled = 1
    end
  end
end
set settled_trough_first = $&settled
let move = abs(hmax - ref)
if abs(hmin - ref) > move
  let move = abs(hmin - ref)
end
let move_mv = 1000*move
set move_trough_first = $&move_mv

* peak first
alter vpolarity dc = -1
tran 0.5u 2.1m 0 0.5u
let sentinel = -1e3
foreach name amax amin wmax wmin ref hmax hmin
  let $name = sentinel
end
meas tran amax max v(amp_out) from=1m to=2m
meas tran amin min v(amp_out) from=1m to=2m
meas tran wmax max v(amp_out) from=0 to=1m
meas tran wmin min v(amp_out) from=0 to=1m

* the peak hold, from the start of the trough phase to 100 us after the spike
meas tran ref find v(peak) at=1.3m
meas tran hmax max v(peak) from=1.3m to=2.1m
meas tran hmin min v(peak) from=1.3m to=2.1m
let measured = 1
foreach name amax amin wmax wmin ref hmax hmin
  if $name = sentinel
    echo "error: measure $name failed, peak first"
    let measured = 0
  end
end
let amp_swing_ratio_peak_first = (amax - amin)/(100*800u)
let baseline_drift_mv_peak_first = 1000*(wmax - wmin)
print amp_swing_ratio_peak_first baseline_drift_mv_peak_first
let settled = 0
if measured
  if amp_swing_ratio_peak_first >= 0.5
    if baseline_drift_mv_peak_first < 1
      let settled = 1
    end
  end
end
set settled_peak_first = $&settled
let move = abs(hmax - ref)
if abs(hmin - ref) > move
  let move = abs(hmin - ref)
end
let move_mv = 1000*move
set move_peak_first = $&move_mv

* coupling, only from an amplifier settled in both runs
if $settled_trough_first = 1
  if $settled_peak_first = 1
    let trough_move_mv = $move_trough_first
    let peak_move_mv = $move_peak_first
    let coupling_mv = trough_move_mv
    if peak_move_mv > trough_move_mv
      let coupling_mv = peak_move_mv
    end
    print coupling_mv
    print trough_move_mv
    print peak_move_mv
  else
    echo "error: the amplifier did not settle before the peak-first spike, no coupling_mv"
  end
else
  echo "error: the amplifier did not settle before the trough-first spike, no coupling_mv"
end
.endc
.end
