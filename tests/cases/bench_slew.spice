* Op-amp with a slew-limited first stage, for the step bench.
* The first stage drives 1 pF with gm (v(inp) - v(inn)), limited to slew_rise uA going up and slew_fall uA
* going down, so OUT slews at slew_rise and slew_fall V/us. Below the limits the follower settles with
* tau = 1 pF / gm.
* By hand with gm = 1 mS (tau = 1 ns), slew_rise = 20 and slew_fall = 10, the 20% and 80% points of both
* edges fall inside the slewing, so slew_rise_vus = 20 and slew_fall_vus = 10. On the rising edge OUT
* slews once INP leads it by 20 mV, 0.07 ns into the 1 ns ramp, and stops 20 mV short of the top at
* 14.03 ns. It then settles from 20 mV to 1 mV in ln(20) tau = 3.00 ns, so settle_ns = 17.03.
* With slew_rise = 10 and slew_fall = 20 the slews swap, and OUT stops slewing 10 mV short at 29.02 ns
* and settles in ln(10) tau = 2.30 ns, so settle_ns = 31.32.
* With both limits at 1e6 the follower is linear. After the ramp OUT lags by 0.3 V (1 - 1 ns / 2 tau)
* and the value at 1020 ns is short of the final one by that lag times exp(-999 ns / tau). At gm = 9.54 uS
* (tau = 104.8 ns) the lag is 298.6 mV and the shortfall 22 uV, so OUT comes within 1 mV of the value at
* 1020 ns at 1 ns + 104.8 ns ln(298.6 / 1.022) = 596.1 ns. At gm = 9.37 uS (tau = 106.7 ns) that is 606.5 ns.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
bfirst vss first i = max(min(gm*(v(inp) - v(inn)), slew_rise*1u), -slew_fall*1u)
cfirst first vss 1p
eout out vss first vss 1
.ends opamp
