* Attempt 8 of the sizing study: attempt 7 with a narrower vcp diode so that M4 leaves triode, and M7 at L = 1 um in 16 fingers
.subckt opamp VDD VSS INP INN OUT IBIAS
XMMNC8 IBIAS IBIAS nb VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMM8 nb nb VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMM5 tail nb VSS VSS sg13_lv_nmos w=32u l=2u ng=8
XMMB1 d1 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMMB1C vbp IBIAS d1 VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMMB2 vcp nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2
XMMFB vn7 nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMM1 fb INP tail VSS sg13_lv_nmos w=8u l=1u ng=8
XMM2 fa INN tail VSS sg13_lv_nmos w=8u l=1u ng=8
XMM9C d3 IBIAS s9 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMM10C o1 IBIAS s10 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMM9 s9 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=4
XMM10 s10 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=4
XMM7 OUT vn7 VSS VSS sg13_lv_nmos w=160u l=1u ng=16
XMM7R zt vn7 VSS VSS sg13_lv_nmos w=20u l=1u ng=2
XMMF vn7 tail zt VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMMPB vbp vbp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
XMM3 fa vbp VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8
XMM4 fb vbp VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8
XMM3C d3 vcp fa VDD sg13_lv_pmos w=16u l=0.3u ng=4
XMM4C o1 vcp fb VDD sg13_lv_pmos w=16u l=0.3u ng=4
XMMPC vcp vcp VDD VDD sg13_lv_pmos w=2u l=2u ng=2
XMMP7 zt vbp VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4
XMM6 OUT o1 VDD VDD sg13_lv_pmos w=22u l=0.13u ng=4
XRZ o1 nz VSS rppd w=0.5e-6 l=24e-6
XCC1 nz OUT cap_cmim w=8.5e-6 l=8.5e-6
XCC2 nz OUT cap_cmim w=8.5e-6 l=8.5e-6
XCC3 nz OUT cap_cmim w=8.5e-6 l=8.5e-6
XCC4 nz OUT cap_cmim w=8.5e-6 l=8.5e-6
XCZ vn7 VSS cap_cmim w=8e-6 l=8e-6
.ends
