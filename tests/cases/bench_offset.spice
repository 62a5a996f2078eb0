* Op-amp with an input offset of offset_mv, for the offset bench.
* The open-loop gain is 1e7, so the follower adds 0.8 V / 1e7 = 0.08 uV to the offset and vos_mv reads
* offset_mv to within 1e-4 mV.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
voffset shifted inp {offset_mv*1m}
gfirst vss first shifted inn 1
rfirst first vss 10meg
eout out vss first vss 1
.ends opamp
