* cc_cap with a width that is no number
.subckt cc_cap NZ OUT
X0 NZ OUT cap_cmim l=8.5u w=8.5q
.ends cc_cap
