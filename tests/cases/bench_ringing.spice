* Follower that rings, for the settling of the step bench.
* The first stage is gm = 698.1 uS into 1 pF, an integrator with its unity gain at 111.1 MHz, and the
* second has unity gain and a pole at 40 MHz (1 kohm and 3.979 pF). The closed loop then has
* wn^2 = 2 pi 111.1 MHz x 2 pi 40 MHz and zeta = 0.3, so OUT overshoots the 0.3 V step by 37% and first
* comes within 1 mV of its final value near 5 ns.
* The ringing decays as 0.312 V exp(-t / 7.96 ns), which reaches 1 mV at 46.2 ns. The second-order
* response to the 1 ns ramp leaves the 1 mV band for the last time at 42.76 ns, so settle_ns = 42.76.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
gfirst vss first inp inn 698.1u
cfirst first vss 1p
gsecond vss second first vss 1m
rsecond second vss 1k
csecond second vss 3.979p
eout out vss second vss 1
.ends opamp
