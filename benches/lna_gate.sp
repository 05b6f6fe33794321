amplifier input gate current
.param spike_mode=1 amp_probe=0
.include benches/frontend.sp

.control
set num_threads=1
save v(amp_out) v(vref) v(xamp.inp) v(xamp.inn) v(xamp.xota.tail) v(xamp.xota.n1) v(xamp.xota.n2)
+ @n.xamp.xota.xm1.nsg13_lv_pmos[ige] @n.xamp.xota.xm2.nsg13_lv_pmos[ige]
+ @n.xamp.xota.xm1.nsg13_lv_pmos[igs] @n.xamp.xota.xm1.nsg13_lv_pmos[igd]
+ @n.xamp.xota.xm1.nsg13_lv_pmos[ids]

* both modes, spike mode first
op
let ig_inn_spike_pa = 1e12*@n.xamp.xota.xm1.nsg13_lv_pmos[ige]
let ig_inp_spike_pa = 1e12*@n.xamp.xota.xm2.nsg13_lv_pmos[ige]
let igs_spike_pa = 1e12*@n.xamp.xota.xm1.nsg13_lv_pmos[igs]
let igd_spike_pa = 1e12*@n.xamp.xota.xm1.nsg13_lv_pmos[igd]
let id_spike_ua = 1e6*@n.xamp.xota.xm1.nsg13_lv_pmos[ids]
let tail_spike_v = v(xamp.xota.tail)
let drain_spike_v = v(xamp.xota.n1)
let gate_spike_v = v(xamp.inn)
print ig_inn_spike_pa ig_inp_spike_pa igs_spike_pa igd_spike_pa id_spike_ua tail_spike_v drain_spike_v gate_spike_v

alter vmode dc = 0
op
let ig_inn_lfp_pa = 1e12*@n.xamp.xota.xm1.nsg13_lv_pmos[ige]
let ig_inp_lfp_pa = 1e12*@n.xamp.xota.xm2.nsg13_lv_pmos[ige]
let igs_lfp_pa = 1e12*@n.xamp.xota.xm1.nsg13_lv_pmos[igs]
let igd_lfp_pa = 1e12*@n.xamp.xota.xm1.nsg13_lv_pmos[igd]
let id_lfp_ua = 1e6*@n.xamp.xota.xm1.nsg13_lv_pmos[ids]
let tail_lfp_v = v(xamp.xota.tail)
let drain_lfp_v = v(xamp.xota.n1)
let gate_lfp_v = v(xamp.inn)
print ig_inn_lfp_pa ig_inp_lfp_pa igs_lfp_pa igd_lfp_pa id_lfp_ua tail_lfp_v drain_lfp_v gate_lfp_v
.endc
.end
