* Three-pole op-amp with a negative phase margin, for the ac bench.
* A0 = 1000 with poles at 10 kHz, 1 MHz and 1 MHz. With x = f / 1 MHz, above the first pole
* |A| = 10 / (x (1 + x^2)), which is 1 at x = 2, so the crossing is at 2 MHz.
* The continuous phase there is -atan(200) - 2 atan(2) = -89.71 - 126.87 = -216.58 deg, so pm_deg = -36.58.
* A wrapped phase would read +143.42 deg and a margin of 323.42 deg.
.subckt opamp vdd vss inp inn out ibias
vreference ibias vss 0.3
rquiescent vdd vss 20k
gfirst vss first inp inn 1m
rfirst first vss 1meg
cfirst first vss 15.915p
gsecond vss second first vss 1m
rsecond second vss 1k
csecond second vss 159.15p
gthird vss third second vss 1m
rthird third vss 1k
cthird third vss 159.15p
eout out vss third vss 1
.ends opamp
