* Part of cap_binary with one unit of D wired to the plates of E
.subckt cap_binary TA BA TD BD TE BE VSS
X0 TA BA cap_cmim l=5u w=5u
X1 TD BD cap_cmim l=5u w=5u
X2 TD BD cap_cmim l=5u w=5u
X3 TD BD cap_cmim l=5u w=5u
X4 TE BE cap_cmim l=5u w=5u
X5 TE BE cap_cmim l=5u w=5u
X6 TE BE cap_cmim l=5u w=5u
X7 TE BE cap_cmim l=5u w=5u
X8 TE BE cap_cmim l=5u w=5u
X9 TE BE cap_cmim l=5u w=5u
X10 TE BE cap_cmim l=5u w=5u
X11 TE BE cap_cmim l=5u w=5u
X12 TE BE cap_cmim l=5u w=5u
Cw0 BA TA 6.7688e-16
Cw1 BD TD 2.2e-15
Cw2 BE TE 6.28e-15
Rfloat0 untied_substrate 0 1e15
.ends cap_binary
