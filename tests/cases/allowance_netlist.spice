* Small op-amp netlist for the allowance tests, in the two forms xschem and signoff write
.subckt opamp VDD VSS INP INN OUT IBIAS
MM1 fb INP tail VSS sg13_lv_nmos w=8u l=1u ng=8 m=1
XMM2 fa INN tail VSS sg13_lv_nmos w=8u l=1u ng=8
RRZ o1 nz expr_eng( 70.0e-6 / 0.5e-6
+ * 2 ) $SUB=VSS $[rppd] w=0.5e-6 l=24e-6 b=0 m=1
XRZ2 o1 nz VSS rppd w=0.5e-6 l=24e-6
CCC1 nz OUT cap_cmim w=8.5e-6 l=8.5e-6 m=1
.ends
.subckt other a b
R1 a b 1k
.ends
