* Op-amp start-up from a supply and a reference that ramp from zero
.param vdd=1.2 ibias_scale=1.0

* SUPPLY, REFERENCE AND INPUT
* The DC values give the operating point, and the ramps drive the transient from every node at zero.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ireference vdd ibias dc {5u*ibias_scale} pwl(0 0 10u {5u*ibias_scale})
vinp inp 0 dc {vdd-0.4} pwl(0 0 10u {vdd-0.4})
xdut vdd 0 inp out out ibias opamp
cload out 0 1p

.control
set num_threads=1

* NODES
* Vectors made before the first analysis sit in the constants plot, so they last through both analyses.
let settled = vector(8)
let operating = vector(8)

* RAMP FROM ZERO
tran 10n 30u uic
let last = length(time) - 1
let settled[0] = v(xdut.nb)[last]
let settled[1] = v(ibias)[last]
let settled[2] = v(xdut.vbp)[last]
let settled[3] = v(xdut.vcp)[last]
let settled[4] = v(xdut.zt)[last]
let settled[5] = v(xdut.vn7)[last]
let settled[6] = v(xdut.o1)[last]
let settled[7] = v(out)[last]

* DC OPERATING POINT
op
let operating[0] = v(xdut.nb)
let operating[1] = v(ibias)
let operating[2] = v(xdut.vbp)
let operating[3] = v(xdut.vcp)
let operating[4] = v(xdut.zt)
let operating[5] = v(xdut.vn7)
let operating[6] = v(xdut.o1)
let operating[7] = v(out)

* LARGEST DIFFERENCE
let errors = abs(settled - operating)*1e3
let error_nb_mv = errors[0]
let error_ibias_mv = errors[1]
let error_vbp_mv = errors[2]
let error_vcp_mv = errors[3]
let error_zt_mv = errors[4]
let error_vn7_mv = errors[5]
let error_o1_mv = errors[6]
let error_out_mv = errors[7]
print error_nb_mv error_ibias_mv error_vbp_mv error_vcp_mv error_zt_mv error_vn7_mv error_o1_mv error_out_mv
let startup_error_mv = vecmax(errors)
print startup_error_mv
.endc
