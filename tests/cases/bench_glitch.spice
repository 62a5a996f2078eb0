* Op-amp whose output steps back into the 1 mV band after each input edge, for the step bench.
* The first stage is the slew-limited one of bench_slew with gm = 1 mS, 20 V/us up and 10 V/us down, but it
* sees INP through an ideal line 5 ns long. On each input edge a 1 ns high-pass of INP moves OUT the same way
* as INP and back, as a feedforward path through the compensation does.
* By hand the rising edge settles 5 ns later than in bench_slew, at 17.03 + 5 = 22.03 ns. On the falling edge
* the simulated OUT leaves the 1 mV band at 1020.3 ns (1.66 mV at most), comes back into it by 1021.5 ns
* (0.59 mV at most) and leaves it for good at 1025 ns, so a settling time taken from the falling edge would
* read about 1001 ns and fail the run.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
tdelay inp vss late vss z0=50 td=5n
rend late vss 50
bfirst vss first i = max(min(1m*(v(late) - v(inn)), 20u), -10u)
cfirst first vss 1p
cedge inp edge 1p
redge edge vss 1k
bout out vss v = v(first) + 15m*v(edge)
.ends opamp
