* Attempt 4 of the sizing study: the chosen design with a 16/1 input pair and a 3.75 uA PMOS follower
.subckt opamp VDD VSS INP INN OUT IBIAS
XMNC8 IBIAS IBIAS nb VSS sg13_lv_nmos w=8u l=0.5u ng=2
XM8 nb nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XM5 tail nb VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMB1 d1 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMB1C vbp IBIAS d1 VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMB2 vcp nb VSS VSS sg13_lv_nmos w=8u l=16u ng=2
XMLNB ls nb VSS VSS sg13_lv_nmos w=8u l=16u ng=2
XMFB vn7 nb VSS VSS sg13_lv_nmos w=8u l=16u ng=2
XM1 fb INP tail VSS sg13_lv_nmos w=16u l=1u ng=4
XM2 fa INN tail VSS sg13_lv_nmos w=16u l=1u ng=4
XM9C d3 IBIAS s9 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM10C o1 IBIAS s10 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM9 s9 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM10 s10 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMLN VDD o1 ls VSS sg13_lv_nmos w=16u l=0.3u ng=4
XM7 OUT vn7 VSS VSS sg13_lv_nmos w=42u l=0.3u ng=14
XM7R zt vn7 VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
XMF VDD zt vn7 VSS sg13_lv_nmos w=1u l=2u ng=1
XMPB vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM3 fa vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XM4 fb vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XM3C d3 vcp fa VDD sg13_lv_pmos w=8u l=0.5u ng=2
XM4C o1 vcp fb VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMPC vcp vcp VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMLPB g6 vbp VDD VDD sg13_lv_pmos w=6u l=1u ng=2
XMLP VSS ls g6 g6 sg13_lv_pmos w=16u l=0.3u ng=4
XMP7 zt vbp VDD VDD sg13_lv_pmos w=5u l=1u ng=2
XM6 OUT g6 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
XMD1 tail VSS tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMD2 tail VSS tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMD3 tail VSS tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMD4 tail VSS tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMD5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMD6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMD7 VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1
XMD8 VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1
XMD9 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMD10 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMD11 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMD12 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XRZ o1 nz VSS rhigh w=0.5e-6 l=2e-6
XCC nz OUT cap_cmim w=19e-6 l=19e-6
XCZ zt VSS cap_cmim w=8e-6 l=8e-6
.ends
