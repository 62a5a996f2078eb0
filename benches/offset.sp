* Op-amp follower offset at its operating point
.param vdd=1.2 ibias_scale=1.0

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
ireference vdd ibias {5u*ibias_scale}

* FOLLOWER
vinp inp 0 {vdd-0.4}
xdut vdd 0 inp out out ibias opamp
cload out 0 1p

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp))*1e3
let in_window = abs(vos_mv) le 5
print vos_mv
print in_window
.endc
