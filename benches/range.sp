detector input range

* the hold carries pA, so junctions get 0.01 pS of gmin instead of the default 1 pS
.option gmin=1e-14

* supplies and bias currents
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ib_peak ib_p 0 100n
ileak_peak vdda ileak_p 3n
iboost_peak vdda iboost_p 10n
ib_trough ib_t 0 100n
ileak_trough ileak_t 0 3n
iboost_trough iboost_t 0 10n

* input from 0.15 V to 0.15 V below the supply: boosted at the bottom, ramp up in 10 ms,
* boosted at the top, ramp down in 10 ms
.param vlow=0.15 vhigh={vdd-0.15}
vin in_src 0 pwl(0 {vlow} 1m {vlow} 11m {vhigh} 12m {vhigh} 22m {vlow})
rin in_src in 10k
vboost boost_src 0 pwl(0 {vddd} 0.5m {vddd} 0.5001m 0 11.2m 0 11.2001m {vddd} 11.7m {vddd} 11.7001m 0)
rboost boost_src boost 10k
rfreeze freeze 0 10k
rleak0 leak0 0 10k
rleak1 leak1 0 10k

xpeak in peak boost freeze leak0 leak1 ib_p ileak_p iboost_p vdda 0 peak_detector
xtrough in trough boost freeze leak0 leak1 ib_t ileak_t iboost_t vdda 0 trough_detector
chold_peak peak 0 100f
chold_trough trough 0 100f

* bias wire loads as in the channel
xw_ib_p ib_p 0 cparasitic c=5f
xw_ileak_p ileak_p 0 cparasitic c=5f
xw_iboost_p iboost_p 0 cparasitic c=5f
xw_ib_t ib_t 0 cparasitic c=5f
xw_ileak_t ileak_t 0 cparasitic c=5f
xw_iboost_t iboost_t 0 cparasitic c=5f

* an input counts as tracked when, boosted at dc, both holds lie within 6 mV of it and, unboosted,
* the peak hold follows it within 6 mV on the rising ramp and the trough hold on the falling ramp
.control
set num_threads=1
save v(in) v(peak) v(trough)

* boosted dc sweep
dc vin 0.15 0.99 0.005
let ep = abs(v(peak) - v(in))
let et = abs(v(trough) - v(in))
let err = 0.5*(ep + et + abs(ep - et))
let vx = v(in)
let low_fail = 0.145
let high_fail = 0.995
let k = 0
while k < length(vx)
  if err[k] > 6m
    if vx[k] < 0.6
      if vx[k] > low_fail
        let low_fail = vx[k]
      end
    else
      if vx[k] < high_fail
        let high_fail = vx[k]
      end
    end
  end
  let k = k + 1
end
set dc_low = $&low_fail
set dc_high = $&high_fail
print low_fail high_fail

* unboosted ramps at leak code 0
tran 1u 22m 0 1u
let tx = time
let vx = v(in)
let ep = abs(v(peak) - v(in))
let et = abs(v(trough) - v(in))
let low_fail = $dc_low
let high_fail = $dc_high
let k = 0
while k < length(tx)
  let e = 0
  if tx[k] > 1m
    if tx[k] < 11m
      let e = ep[k]
    end
  end
  if tx[k] > 12m
    let e = et[k]
  end
  if e > 6m
    if vx[k] < 0.6
      if vx[k] > low_fail
        let low_fail = vx[k]
      end
    else
      if vx[k] < high_fail
        let high_fail = vx[k]
      end
    end
  end
  let k = k + 1
end

* report the first tracked input inside each failing bound, 5 mV steps;
* with no failure below mid-supply, low_v is the 0.15 V start of the sweep
let low_v = low_fail + 5m
let high_v = high_fail - 5m
print low_v
print high_v
.endc
.end
