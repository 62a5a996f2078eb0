NMOS bias mirror nominal ratio

.lib cornerMOSlv.lib mos_tt
.temp 27
.param finger=5u length=0.3u

* MIRROR
ibias 0 ibias 5u
xm8 ibias ibias 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
xm5 tail ibias 0 0 sg13_lv_nmos w={4*finger} l={length} ng=4
xm7 out ibias 0 0 sg13_lv_nmos w={14*finger} l={length} ng=14

* DRAIN HOLDS
vtail tail 0 0.3
vout out 0 0.6

* EQUAL DRAIN COPIES
xm5e taile ibias 0 0 sg13_lv_nmos w={4*finger} l={length} ng=4
xm7e oute ibias 0 0 sg13_lv_nmos w={14*finger} l={length} ng=14
etaile taile 0 ibias 0 1
eoute oute 0 ibias 0 1

.control
op
let tail = -vtail#branch / 5u
let out = -vout#branch / 5u
let tail_equal = -etaile#branch / 5u
let out_equal = -eoute#branch / 5u
let gate = v(ibias)
echo result $&gate $&tail_equal $&out_equal $&tail $&out
.endc

.end
