* Attempt 1 of the sizing study: strong-inversion level shift, lifted-drain vbp leg, M6 64/0.2
.subckt opamp VDD VSS INP INN OUT IBIAS
XMM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMM5 tail IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMM1 fb INP tail VSS sg13_lv_nmos w=8u l=1u ng=2
XMM2 fa INN tail VSS sg13_lv_nmos w=8u l=1u ng=2
XMM3 fa vbp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XMM4 fb vbp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XMM3C d3 vcp fa VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMM4C o1 vcp fb VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMM9C d3 vcn s9 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMM10C o1 vcn s10 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMM9 s9 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMM10 s10 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMMB1D vbp vbp d1 VSS sg13_lv_nmos w=4u l=1u ng=2
XMMB1 d1 IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMMPB vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XMMB2 vcp IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMMPC vcp vcp VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMMPN vcn vbp VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMMNC vcn vcn VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMMLN VDD o1 ls VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMMLNB ls IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMMLP VSS ls g6 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMMLPB g6 vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XMM6 OUT g6 VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16
XMM7 OUT vn7 VSS VSS sg13_lv_nmos w=42u l=0.3u ng=14
XMM7R zt vn7 VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
XMMP7 zt vbp VDD VDD sg13_lv_pmos w=6u l=1u ng=4
XMMF VDD zt vn7 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMMFB vn7 IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XCZ zt VSS cap_cmim w=8e-6 l=8e-6
XRZ o1 nz VSS rhigh w=0.5e-6 l=2e-6
XCC nz OUT cap_cmim w=20e-6 l=20e-6
.ends
