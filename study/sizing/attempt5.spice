* Attempt 5 of the sizing study: the design chosen before the review before layout, with its followers
.subckt opamp VDD VSS INP INN OUT IBIAS
XMMNC8 IBIAS IBIAS nb VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMM8 nb nb VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMM5 tail nb VSS VSS sg13_lv_nmos w=32u l=2u ng=8
XMMB1 d1 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMMB1C vbp IBIAS d1 VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMMB2 vcp nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2
XMMLNB ls nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2
XMMFB vn7 nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2
XMM1 fb INP tail VSS sg13_lv_nmos w=8u l=1u ng=8
XMM2 fa INN tail VSS sg13_lv_nmos w=8u l=1u ng=8
XMM9C d3 IBIAS s9 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMM10C o1 IBIAS s10 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMM9 s9 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=4
XMM10 s10 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=4
XMMLN VDD o1 ls VSS sg13_lv_nmos w=32u l=0.3u ng=8
XMM7 OUT vn7 VSS VSS sg13_lv_nmos w=140u l=1u ng=14
XMM7R zt vn7 VSS VSS sg13_lv_nmos w=20u l=1u ng=2
XMMF VDD zt vn7 VSS sg13_lv_nmos w=2u l=2u ng=1
XMMPB vbp vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XMM3 fa vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XMM4 fb vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XMM3C d3 vcp fa VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMM4C o1 vcp fb VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMMPC vcp vcp VDD VDD sg13_lv_pmos w=1u l=1.5u ng=1
XMMLPB g6 vbp VDD VDD sg13_lv_pmos w=6u l=1u ng=2
XMMLP VSS ls g6 g6 sg13_lv_pmos w=16u l=0.3u ng=4
XMMP7 zt vbp VDD VDD sg13_lv_pmos w=5u l=1u ng=2
XMM6 OUT g6 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
XMMD1 tail VSS tail VSS sg13_lv_nmos w=1u l=1u ng=1
XMMD2 tail VSS tail VSS sg13_lv_nmos w=1u l=1u ng=1
XMMD3 tail VSS tail VSS sg13_lv_nmos w=1u l=1u ng=1
XMMD4 tail VSS tail VSS sg13_lv_nmos w=1u l=1u ng=1
XMMD5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMMD6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMMD7 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=1
XMMD8 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=1
XMMD9 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMMD10 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMMD11 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMMD12 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XRZ o1 nz VSS rppd w=0.5e-6 l=15e-6
XCC nz OUT cap_cmim w=17e-6 l=17e-6
XCZ vn7 VSS cap_cmim w=8e-6 l=8e-6
.ends
