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
.param t1=1m t2=3m a1=150u a2=800u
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
vboost boost_src 0 pwl(0 {vddd} 1m {vddd} 1.00001m 0 2.2m 0 2.20001m {vddd} 3m {vddd} 3.00001m 0)
rboost boost_src boost 10k
vfreeze freeze_src 0 pwl(0 0 2.05m 0 2.05001m {vddd} 2.15m {vddd} 2.15001m 0 4.05m 0 4.05001m {vddd} 4.15m {vddd} 4.15001m 0)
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

* with ripple
tran 0.2u 4.2m 0 0.5u
meas tran pk1r find v(peak) at=2.1m
meas tran tr1r find v(trough) at=2.1m
meas tran pk2r find v(peak) at=4.1m
meas tran tr2r find v(trough) at=4.1m
let pt150r = pk1r - tr1r
let pt800r = pk2r - tr2r
set pt150_ripple = $&pt150r
set pt800_ripple = $&pt800r

* without ripple
alter @vripple[pulse] = [ 0 0 0 50n 50n 4.95u 10u ]
alter @vripple_d[pulse] = [ 0 0 0 50n 50n 4.95u 10u ]
tran 0.2u 4.2m 0 0.5u
meas tran pk1 find v(peak) at=2.1m
meas tran tr1 find v(trough) at=2.1m
meas tran pk2 find v(peak) at=4.1m
meas tran tr2 find v(trough) at=4.1m
let shift150 = abs($pt150_ripple - (pk1 - tr1))
let shift800 = abs($pt800_ripple - (pk2 - tr2))
let pt_shift_mv = 1000*shift150
if shift800 > shift150
  let pt_shift_mv = 1000*shift800
end
let shift_150_mv = 1000*shift150
let shift_800_mv = 1000*shift800
print pt_shift_mv
print shift_150_mv
print shift_800_mv
.endc
.end
