PMOS nulling resistor across corners

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27
.param width=6u length=0.5u

* SECOND STAGE DIODE
vsupply vdd 0 {vdd}
xm6 n2 n2 vdd vdd sg13_lv_pmos w=64u l=0.2u ng=8
i6 n2 0 35u

* NULLING RESISTOR
* Both terminals are driven by ideal copies of n2, so the test source sees Rz alone at zero drain-source voltage.
es source 0 n2 0 1
ed tap 0 n2 0 1
vtest drain tap dc 0 ac 1
xrz drain 0 source vdd sg13_lv_pmos w={width} l={length} ng=1

.control
op
set bias = $curplot
let vsg6 = v(vdd) - v(n2)
let gm6 = @n.xm6.nsg13_lv_pmos[gm]
let overdrive = v(n2) - @n.xrz.nsg13_lv_pmos[vth]

ac lin 1 1k 1k
let rz = 1 / abs(real(vtest#branch))
let vsg6 = {$bias}.vsg6
let gm6 = {$bias}.gm6
let overdrive = {$bias}.overdrive
let ratio = rz * gm6
echo result $&vsg6 $&gm6 $&rz $&ratio $&overdrive
.endc

.end
