* Op-amp follower slew rates and settling
.param vdd=1.2 ibias_scale=1.0

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
ireference vdd ibias {5u*ibias_scale}

* FOLLOWER
* The input rises at 20 ns, falls at 1020 ns and the run ends at 2040 ns.
vinp inp 0 pulse({vdd-0.5} {vdd-0.2} 20n 1n 1n 999n 1)
xdut vdd 0 inp out out ibias opamp
cload out 0 1p

.control
set num_threads=1
tran 0.2n 2040n 0 0.2n

* LEVELS BEFORE EACH EDGE
meas tran level_low find v(out) at=20n
meas tran level_high find v(out) at=1020n
meas tran level_end find v(out) at=2040n

* SLEW FROM 20 TO 80 PERCENT
let rise_20 = level_low + 0.2*(level_high - level_low)
let rise_80 = level_low + 0.8*(level_high - level_low)
let fall_80 = level_end + 0.8*(level_high - level_end)
let fall_20 = level_end + 0.2*(level_high - level_end)
meas tran time_rise_20 when v(out)=$&rise_20 rise=1 td=20n
meas tran time_rise_80 when v(out)=$&rise_80 rise=1 td=20n
meas tran time_fall_80 when v(out)=$&fall_80 fall=1 td=1020n
meas tran time_fall_20 when v(out)=$&fall_20 fall=1 td=1020n
let slew_rise_vus = (rise_80 - rise_20)/(time_rise_80 - time_rise_20)/1e6
let slew_fall_vus = (fall_80 - fall_20)/(time_fall_20 - time_fall_80)/1e6
print slew_rise_vus
print slew_fall_vus

* SETTLING TO 1 MV
* Settling later than 600 ns leaves under 400 ns of the high level to show that OUT stays, so the run fails.
let distance = abs(v(out) - level_high)
meas tran time_settled when distance=1m fall=last from=20n to=1020n
let settle_ns = (time_settled - 20n)*1e9
if settle_ns > 600
  echo "Error: OUT is still more than 1 mV from its final value 600 ns after the rising edge"
else
  print settle_ns
end
.endc
