* cc_cap, two units, as signoff extract writes it
.subckt cc_cap NZ OUT
X0 NZ OUT cap_cmim l=8.5u w=8.5u
X1 NZ OUT cap_cmim l=8.5u w=8.5u
Cw0 NZ OUT 6e-15
Cw1 NZ untied_substrate 4.6e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cc_cap
