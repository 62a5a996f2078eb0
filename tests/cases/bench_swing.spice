* Op-amp whose open-loop gain is a known function of OUT, for the dcsweep bench.
* The output stage forces vid = H(v(out)), so the gain dVout/dVid is 1/H'(v(out)).
* With u = (v(out) - centre)/width and a = 10^0.3 - 1 = 0.995262, 1000 H' = 1 + a u^2.
* The gain peaks at 60 dB at centre and is exactly 6 dB lower at centre - width and centre + width,
* so swing_vpp = 2 width. The sweep has points at 0.200 V and 1.000 V, so with centre 0.6 V a width of
* 0.3995 V puts both edges 0.5 mV inside those points (0.799 V) and 0.4005 V puts them 0.5 mV outside (0.801 V).
* A hump of gain near one rail takes hump_depth (1 - z^2)^2 off 1000 H', where z = (v(out) - hump_at)/hump_width
* and |z| < 1. With centre 0.6, width 0.3, hump_width 0.05, hump_depth 2.3 and hump_at 0.1 or 1.1, the hump top
* has 1000 H' = 1 + 0.995262 x 2.778 - 2.3 = 1.465, which is 3.3 dB under the peak. Between the hump and the band
* 1000 H' is above 10^0.3, so the hump is cut off from the band and swing_vpp stays 2 width = 0.6 V.
.subckt opamp vdd vss inp inn out ibias
.func rise(u) {u + 0.995262*u*u*u/3}
.func across(z) {z > 1 ? 8/15 : z < -1 ? -8/15 : z - 2*z*z*z/3 + z*z*z*z*z/5}
vreference ibias vss 0.3
rquiescent vdd vss 20k
bshape shape vss v = 1m*(width*rise((v(out) - centre)/width) - hump_depth*hump_width*across((v(out) - hump_at)/hump_width))
bout vss out i = v(inp) - v(inn) - v(shape)
.ends opamp
