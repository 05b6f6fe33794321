* tracking pseudo-resistor

.subckt tracking_res a b ctl ctn vdda
* Two devices in parallel from a to b. xf has the fixed gate ctl of pseudo_res:
* its current grows exponentially once b rises above a and is bounded the other
* way. In spike mode xt's gate ctn sits one replica gate-source voltage below b, so
* its current is bounded once b rises above a and grows the other way. Together
* they conduct alike for either sign of the swing, so the output's positive lobe
* moves no more charge than its negative lobe, and amp_out returns to rest
* after a large spike within the high-pass time constant. In lfp mode ctn is at
* vdda and xt is off.
* 0.15/40: one finger of the bias bank's replica, well on b like the replica's on its
* source; a 0.15/80 device could not carry the input pair's gate current in lfp mode
xf a ctl b b sg13_lv_pmos w=0.15u l=40u ng=1
* 0.15/40: a replica finger, its well on b like xf's
xt a ctn b b sg13_lv_pmos w=0.15u l=40u ng=1
* eight 0.6/2 fingers: the gate shifter, a diode from b carrying the bias bank's
* ctn current. Twice the bias bank's xp_trk at the same current, so ctn sits the
* replica voltage, less n UT ln 2, below b, and xt conducts half a replica finger.
* Its well stays at vdda: a well on b would meet ctn's p+ drain, which sits at vdda
* in lfp mode.
xmr b ctn ctn vdda sg13_lv_pmos w=4.8u l=2u ng=8
.ends tracking_res
