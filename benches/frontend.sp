* amplifier front end and loads

* The including deck sets spike_mode (1 or 0) and amp_probe (0 places the
* lna, 1 leaves the amplifier to the deck for a loop-gain probe).
.include circuits/lna.sp

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
iiref vdda iref 100n

* electrode models
* signal source: ac 1 for the small-signal decks, and test spikes of the shape of
* the channel decks (0.3 ms trough, 0.7 ms peak) for a transient deck, which sets
* sig_a1 to sig_a3 (amplitudes) and sig_t1 to sig_t3 (starts) after its include;
* the later .param wins
.param sig_a1=0 sig_a2=0 sig_a3=0 sig_t1=1m sig_t2=1m sig_t3=1m
.func sig_lobe(x, w) = (x > 0 && x < w) ? sin(3.14159265 * x / w) : 0
.func sig_spike(x, a) = -0.6 * a * sig_lobe(x, 0.3m) + 0.4 * a * sig_lobe(x - 0.3m, 0.7m)
bsig sig_t 0 v = sig_spike(time - sig_t1, sig_a1) + sig_spike(time - sig_t2, sig_a2) + sig_spike(time - sig_t3, sig_a3)
vsig sig sig_t 0 ac 1
re_sig sig ee 20k
ce_sig ee elec 1n
rct_sig ee elec 10G
vrs rsrc 0 0
re_ref rsrc er 20k
ce_ref er ref 1n
rct_ref er ref 10G

* mode from a driver at the digital supply
vmode msrc 0 {spike_mode*vddd}
rmode msrc mode 10k

* detector controls as in IDLE
* boost asserted, freeze low, leak code 0
vboost boost_src 0 {vddd}
rboost boost_src boost 10k
rfreeze freeze 0 10k
rleak0 leak0 0 10k
rleak1 leak1 0 10k

* comparator threshold 10 mV below the settled amp_out
* The threshold follows amp_out through a low-pass far below the lowest analysis
* frequency, so it holds still in ac. A fixed threshold failed the operating point in
* some lfp-mode seeds, because the rest level spreads by about 20 mV with mismatch and
* gmin stepping stalls at the Schmitt trigger's fold where amp_out crosses it.
ethr_sense thr_sense 0 amp_out 0 1
rthr_lp thr_sense thr_lp 1k
cthr_lp thr_lp 0 1e6
ethr thr_drive 0 thr_lp 0 1
vthr thr_drive thr_src 0.01
rthr thr_src vthr 10k

* bias and reference
xbias iref mode ib ctl ctn ib_peak ib_trough ileak_peak ileak_trough iboost_peak
+ iboost_trough ib_comp vdda vss bias_bank
xvref vref vdda vss vref_gen

* start the dc solution at mid-supply
* Without these, the rectifier gates near their boosted levels and the bias
* nodes that float while their branch is switched off, some corners and modes
* fail every dc method.
.nodeset v(vref)={0.5*vdd} v(amp_out)={0.5*vdd} v(peak)={0.5*vdd} v(trough)={0.5*vdd}
.nodeset v(xpeak.gate)={0.6*vdd} v(xtrough.gate)={0.36*vdd} v(ctl)={0.3*vdd} v(ctn)={0.5*vdd}
.nodeset v(xbias.c_ctl)=0.1 v(xbias.c_ctll)=0.1 v(xbias.c_lna1)=0.1

* amplifier
.if (amp_probe == 0)
xamp elec ref amp_out vref ib ctl ctn vdda vss lna
.nodeset v(xamp.inp)={0.5*vdd} v(xamp.inn)={0.5*vdd}
.endif

* receiving blocks on amp_out
xpeak amp_out peak boost freeze leak0 leak1 ib_peak ileak_peak iboost_peak vdda vss
+ peak_detector
xtrough amp_out trough boost freeze leak0 leak1 ib_trough ileak_trough iboost_trough
+ vdda vss trough_detector
xcomp vthr amp_out cross ib_comp vdda vss comparator

* reader loads
camp amp_out 0 0.5p
cpeak peak 0 100f
ctrough trough 0 100f

* wire loads between blocks
xw_amp amp_out vss cparasitic c=30f
xw_vref vref vss cparasitic c=5f
xw_ctl ctl vss cparasitic c=5f
xw_ctn ctn vss cparasitic c=5f
xw_ib ib vss cparasitic c=5f
xw_ib_peak ib_peak vss cparasitic c=5f
xw_ib_trough ib_trough vss cparasitic c=5f
xw_ileak_peak ileak_peak vss cparasitic c=5f
xw_ileak_trough ileak_trough vss cparasitic c=5f
xw_iboost_peak iboost_peak vss cparasitic c=5f
xw_iboost_trough iboost_trough vss cparasitic c=5f
xw_ib_comp ib_comp vss cparasitic c=5f
xw_vthr vthr vss cparasitic c=5f
xw_cross cross vss cparasitic c=10f
xw_boost boost vss cparasitic c=15f
xw_freeze freeze vss cparasitic c=15f
xw_leak0 leak0 vss cparasitic c=10f
xw_leak1 leak1 vss cparasitic c=10f
xw_peak peak vss cparasitic c=5f
xw_trough trough vss cparasitic c=5f
