* Attempt 1 of the sizing study: strong-inversion level shift, lifted-drain vbp leg, M6 64/0.2
.subckt opamp VDD VSS INP INN OUT IBIAS
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XM1 fb INP tail VSS sg13_lv_nmos w=8u l=1u ng=2
XM2 fa INN tail VSS sg13_lv_nmos w=8u l=1u ng=2
XM3 fa vbp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XM4 fb vbp VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XM3C d3 vcp fa VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM4C o1 vcp fb VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM9C d3 vcn s9 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM10C o1 vcn s10 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM9 s9 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM10 s10 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMB1D vbp vbp d1 VSS sg13_lv_nmos w=4u l=1u ng=2
XMB1 d1 IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMPB vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XMB2 vcp IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMPC vcp vcp VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMPN vcn vbp VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMNC vcn vcn VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLN VDD o1 ls VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMLNB ls IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMLP VSS ls g6 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMLPB g6 vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM6 OUT g6 VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16
XM7 OUT vn7 VSS VSS sg13_lv_nmos w=42u l=0.3u ng=14
XM7R z vn7 VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
XMP7 z vbp VDD VDD sg13_lv_pmos w=6u l=1u ng=4
XMF VDD z vn7 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB vn7 IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XCZ z VSS cap_cmim w=8e-6 l=8e-6
XRZ o1 nz VSS rhigh w=0.5e-6 l=2e-6
XCC nz OUT cap_cmim w=20e-6 l=20e-6
.ends
