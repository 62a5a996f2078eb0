* Op-amp whose node zt is still 0.99 mV above its operating point at the end of the startup bench's run.
* At the operating point the sources take their DC values. In the transient they follow their PWL from zero,
* and the bias nodes that hang from VDD reach their operating point when VDD ends its ramp at 10 us.
* zt holds 0.6 V at the operating point and creeps to 0.60099 V at 30 us, and vbp ends 0.5 mV below its
* operating point of vdd - 0.4 V. OUT follows INP, and IBIAS is held at 0.3 V.
* By hand error_zt_mv = 0.99, error_vbp_mv = 0.5, every other node 0, and startup_error_mv = 0.99.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
enb nb vss vdd vss 0.3
vvbp vbp vdd dc -0.4 pwl(0 0 10u -0.4 30u -0.4005)
evcp vcp vss vdd vss 0.4
vzt zt vss dc 0.6 pwl(0 0 10u 0.6 30u 0.60099)
evn7 vn7 vss vdd vss 0.25
eo1 o1 vss vdd vss 0.55
eout out vss inp vss 1
.ends opamp
