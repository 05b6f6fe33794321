comparator delay and offset

.param vcm = {vdd/2}
.param up20 = {vcm+0.02}
.param up5 = {vcm+0.005}
.param down5 = {vcm-0.005}
.param down20 = {vcm-0.02}

* supply both domains
vsup vdda 0 {vdd}
vdig vddd 0 {vddd}

* bias from the bank on a supply of its own, so that vsup carries the comparator alone
vbias vbias 0 {vdd}
iref vbias iref 100n
vmode modesrc 0 {vddd}
rmode modesrc mode 10k
xbias iref mode vbias ctl ctn vbias vbias 0 vbias 0 vbias ibank vbias 0 bias_bank
vmeter ibank ib 0

* hold the threshold
vth thrsrc 0 {vcm}
rth thrsrc inp 10k

* step the amplifier output across the threshold, then ramp it down and up
vamp ampsrc 0 pwl(0 {up20} 200u {up20} 200.01u {down5} 300u {down5} 300.01u {down20}
+ 400u {down20} 400.01u {up5} 500u {up5} 500.01u {up20} 600u {up20} 1600u {down20} 2600u {up20})
ramp ampsrc inn 100k
camp inn 0 2.5p

* compare
xdut inp inn out ib vdda 0 comparator

* load with a sequencer input
xload outb out vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vddd) i(vsup) i(vmeter)
tran 10n 2.6m

let half = v(vddd)[0]/2

* time cross rising as the amplifier output falls below the threshold
meas tran tin_rise when v(inn)=v(inp) fall=1 td=150u
meas tran tout_rise when v(out)=$&half rise=1 td=150u
* time cross falling
meas tran tin_fall when v(inn)=v(inp) rise=1 td=350u
meas tran tout_fall when v(out)=$&half fall=1 td=350u

* take the worse edge
let delay_rise_us = (tout_rise - tin_rise)*1e6
let delay_fall_us = (tout_fall - tin_fall)*1e6
let delay_us = (delay_rise_us + delay_fall_us)/2 + abs(delay_rise_us - delay_fall_us)/2

* find the trip points on the ramps
meas tran tramp_down when v(out)=$&half rise=1 td=650u
meas tran tramp_up when v(out)=$&half fall=1 td=1650u
meas tran inn_down find v(inn) at=$&tramp_down
meas tran inp_down find v(inp) at=$&tramp_down
meas tran inn_up find v(inn) at=$&tramp_up
meas tran inp_up find v(inp) at=$&tramp_up
let offset_mv = ((inn_down - inp_down) + (inn_up - inp_up))/2*1e3
let hysteresis_mv = ((inn_up - inp_up) - (inn_down - inp_down))*1e3

* read supply current, bias and output levels in both states
meas tran isup_low avg i(vsup) from=150u to=195u
meas tran isup_high avg i(vsup) from=350u to=395u
let supply_low_ua = -isup_low*1e6
let supply_high_ua = -isup_high*1e6
meas tran out_low avg v(out) from=150u to=195u
meas tran out_high avg v(out) from=350u to=395u
meas tran ibias_avg avg i(vmeter) from=150u to=195u
let bias_na = ibias_avg*1e9

print delay_us delay_rise_us delay_fall_us offset_mv
echo "review: hysteresis $&hysteresis_mv mV, supply $&supply_low_ua uA with cross low, $&supply_high_ua uA with cross high, bias $&bias_na nA, out $&out_low V and $&out_high V"
.endc

.end
