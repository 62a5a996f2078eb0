* Two-pole op-amp whose DC gain depends on the input level, for the ac bench.
* The first stage is gm = A0 / 1 Mohm into 1 Mohm and 15.915 pF, a pole at 10 kHz. The second has unity
* gain and a pole at 7.071 MHz. A0 is gain_low below 0.75 V on INP, gain_vcm below 0.9 V and gain_high
* above, so at vdd = 1.2 V the levels 0.8, 0.7 and 1.0 V each take their own. At vdd = 1.08 V the
* levels 0.68, 0.58 and 0.88 V take gain_low, gain_low and gain_vcm.
* By hand, A(f) = A0 / ((1 + jf/10 kHz)(1 + jf/7.071 MHz)). Above the first pole |A| = 1 where
* (A0 x 10 kHz / f)^2 = 1 + (f / 7.071 MHz)^2.
*   A0 = 1000 gives 60 dB, a crossing at 7.071 MHz and a phase of -atan(707.1) - atan(1) = -134.92 deg,
*   so the margin is 45.08 deg.
*   A0 = 500 gives 53.98 dB, 4.278 MHz and 58.96 deg.
*   A0 = 2000 gives 66.02 dB, 10.89 MHz and 33.05 deg.
*   A0 = 0.5 never reaches 0 dB.
* Besides IBIAS the block draws vdd / 20 kohm, so power is 1.2 V x 65 uA = 78 uW at vdd = 1.2 V, and
* 1.08 V x (54 + 5.5) uA = 64.26 uW at vdd = 1.08 V with ibias_scale = 1.1.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
bfirst vss first i = 1u*(v(inp) < 0.75 ? gain_low : v(inp) < 0.9 ? gain_vcm : gain_high)*(v(inp) - v(inn))
rfirst first vss 1meg
cfirst first vss 15.915p
gsecond vss second first vss 1m
rsecond second vss 1k
csecond second vss 22.508p
eout out vss second vss 1
.ends opamp
