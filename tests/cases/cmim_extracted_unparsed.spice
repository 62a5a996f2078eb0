* cc_cap with an inductor, which the reader does not know
.subckt cc_cap NZ OUT
X0 NZ OUT cap_cmim l=8.5u w=8.5u
L1 NZ OUT 1n
.ends cc_cap
