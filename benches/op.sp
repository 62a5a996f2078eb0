* Op-amp operating point in the follower, for the design notes; no row judges these figures
.param vdd=1.2 ibias_scale=1.0

vsupply vdd 0 {vdd}
ireference vdd ibias {5u*ibias_scale}
vinp inp 0 {vdd-0.4}
xdut vdd 0 inp out out ibias opamp
cload out 0 1p

.control
set num_threads=1
op

* BRANCH CURRENTS
let i7_ua = @n.xdut.xmm7.nsg13_lv_nmos[ids]*1e6
let tail_ua = @n.xdut.xmm5.nsg13_lv_nmos[ids]*1e6
let fold_ua = @n.xdut.xmm4.nsg13_lv_pmos[ids]*1e6
let mirror_ua = @n.xdut.xmm10.nsg13_lv_nmos[ids]*1e6
let reference_ua = @n.xdut.xmmp7.nsg13_lv_pmos[ids]*1e6
let vbp_leg_ua = @n.xdut.xmmb1.nsg13_lv_nmos[ids]*1e6
let vcp_leg_ua = @n.xdut.xmmb2.nsg13_lv_nmos[ids]*1e6
let loop_follower_ua = @n.xdut.xmmf.nsg13_lv_pmos[ids]*1e6
let ibias_ua = @n.xdut.xmm8.nsg13_lv_nmos[ids]*1e6
print i7_ua tail_ua fold_ua mirror_ua reference_ua
print vbp_leg_ua vcp_leg_ua loop_follower_ua ibias_ua

* INNER NODES
let o1_v = v(xdut.o1)
let fold_v = v(xdut.fb)
let reference_drain_v = v(xdut.zt)
let out_v = v(out)
let tail_v = v(xdut.tail)
print o1_v tail_v fold_v reference_drain_v out_v
.endc
