detector capture under supply ripple

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

* supplies and reference
vsupply supply 0 {vdd}
vddd_base vddd_base 0 {vddd}

* ripple: 20 mV peak to peak, 100 kHz square with 50 ns edges, on both supplies
vripple vdda supply pulse(-10m 10m 0 50n 50n 4.95u 10u)
vripple_d vddd vddd_base pulse(-10m 10m 0 50n 50n 4.95u 10u)
vdet vdet vdda 0
iref vdda iref 100n

* spike source: 1 ms, trough half-sine of 0.3 ms at 60%, peak half-sine of 0.7 ms at 40%
.param t1=3m t2=6m a1=150u a2=800u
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
vboost boost_src 0 pwl(0 {vddd} 3m {vddd} 3.00001m 0 4.2m 0 4.20001m {vddd} 6m {vddd} 6.00001m 0)
rboost boost_src boost 10k
vfreeze freeze_src 0 pwl(0 0 4.05m 0 4.05001m {vddd} 4.15m {vddd} 4.15001m 0 7.05m 0 7.05001m {vddd} 7.15m {vddd} 7.15001m 0)
rfreeze freeze_src freeze 10k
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

* with ripple; the spikes start at 3 ms because the ripple shifts vref for about 2 ms after
* it starts, and the baseline drift compares 0.1 ms averages, which span ten ripple periods
tran 0.2u 7.2m 0 0.5u
let sentinel = -1e3
foreach name amax1 amin1 amax2 amin2 wa1 wb1 wa2 wb2 pk1 tr1 pk2 tr2
  let $name = sentinel
end
meas tran amax1 max v(amp_out) from=3m to=4m
meas tran amin1 min v(amp_out) from=3m to=4m
meas tran amax2 max v(amp_out) from=6m to=7m
meas tran amin2 min v(amp_out) from=6m to=7m
meas tran wa1 avg v(amp_out) from=2m to=2.1m
meas tran wb1 avg v(amp_out) from=2.9m to=3m
meas tran wa2 avg v(amp_out) from=5m to=5.1m
meas tran wb2 avg v(amp_out) from=5.9m to=6m
meas tran pk1 find v(peak) at=4.1m
meas tran tr1 find v(trough) at=4.1m
meas tran pk2 find v(peak) at=7.1m
meas tran tr2 find v(trough) at=7.1m
let measured = 1
foreach name amax1 amin1 amax2 amin2 wa1 wb1 wa2 wb2 pk1 tr1 pk2 tr2
  if $name = sentinel
    echo "error: measure $name failed ripple"
    let measured = 0
  end
end
let amp_swing_ratio_150_ripple = (amax1 - amin1)/(100*150u)
let amp_swing_ratio_800_ripple = (amax2 - amin2)/(100*800u)
let baseline_drift_mv_150_ripple = 1000*abs(wb1 - wa1)
let baseline_drift_mv_800_ripple = 1000*abs(wb2 - wa2)
let settled = 0
if measured
  if amp_swing_ratio_150_ripple >= 0.5
    if amp_swing_ratio_800_ripple >= 0.5
      if baseline_drift_mv_150_ripple < 1
        if baseline_drift_mv_800_ripple < 1
          let settled = 1
        end
      end
    end
  end
end
print amp_swing_ratio_150_ripple baseline_drift_mv_150_ripple
print amp_swing_ratio_800_ripple baseline_drift_mv_800_ripple
let settled_ripple = settled
print settled_ripple
set settled_ripple = $&settled
let pt150 = pk1 - tr1
let pt800 = pk2 - tr2
set pt150_ripple = $&pt150
set pt800_ripple = $&pt800

* without ripple
alter @vripple[pulse] = [ 0 0 0 50n 50n 4.95u 10u ]
alter @vripple_d[pulse] = [ 0 0 0 50n 50n 4.95u 10u ]
tran 0.2u 7.2m 0 0.5u
let sentinel = -1e3
foreach name amax1 amin1 amax2 amin2 wa1 wb1 wa2 wb2 pk1 tr1 pk2 tr2
  let $name = sentinel
end
meas tran amax1 max v(amp_out) from=3m to=4m
meas tran amin1 min v(amp_out) from=3m to=4m
meas tran amax2 max v(amp_out) from=6m to=7m
meas tran amin2 min v(amp_out) from=6m to=7m
meas tran wa1 avg v(amp_out) from=2m to=2.1m
meas tran wb1 avg v(amp_out) from=2.9m to=3m
meas tran wa2 avg v(amp_out) from=5m to=5.1m
meas tran wb2 avg v(amp_out) from=5.9m to=6m
meas tran pk1 find v(peak) at=4.1m
meas tran tr1 find v(trough) at=4.1m
meas tran pk2 find v(peak) at=7.1m
meas tran tr2 find v(trough) at=7.1m
let measured = 1
foreach name amax1 amin1 amax2 amin2 wa1 wb1 wa2 wb2 pk1 tr1 pk2 tr2
  if $name = sentinel
    echo "error: measure $name failed clean"
    let measured = 0
  end
end
let amp_swing_ratio_150_clean = (amax1 - amin1)/(100*150u)
let amp_swing_ratio_800_clean = (amax2 - amin2)/(100*800u)
let baseline_drift_mv_150_clean = 1000*abs(wb1 - wa1)
let baseline_drift_mv_800_clean = 1000*abs(wb2 - wa2)
let settled = 0
if measured
  if amp_swing_ratio_150_clean >= 0.5
    if amp_swing_ratio_800_clean >= 0.5
      if baseline_drift_mv_150_clean < 1
        if baseline_drift_mv_800_clean < 1
          let settled = 1
        end
      end
    end
  end
end
print amp_swing_ratio_150_clean baseline_drift_mv_150_clean
print amp_swing_ratio_800_clean baseline_drift_mv_800_clean
let settled_clean = settled
print settled_clean
set settled_clean = $&settled
let pt150 = pk1 - tr1
let pt800 = pk2 - tr2
set pt150_clean = $&pt150
set pt800_clean = $&pt800

* shift, only from an amplifier settled in both runs
if $settled_ripple = 1
  if $settled_clean = 1
    let shift150 = abs($pt150_ripple - $pt150_clean)
    let shift800 = abs($pt800_ripple - $pt800_clean)
    let pt_shift_mv = 1000*shift150
    if shift800 > shift150
      let pt_shift_mv = 1000*shift800
    end
    let shift_150_mv = 1000*shift150
    let shift_800_mv = 1000*shift800
    print pt_shift_mv
    print shift_150_mv
    print shift_800_mv
  else
    echo "error: the amplifier did not settle without ripple, no pt_shift_mv"
  end
else
  echo "error: the amplifier did not settle under ripple, no pt_shift_mv"
end
.endc
.end
