* Attempt 3 of the sizing study: the design of issue 3, with a rhigh Rz, M7 at L = 0.3 um and the pair at L = 0.5 um
.subckt opamp VDD VSS INP INN OUT IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I OUT:O IBIAS:I
MMNC8 IBIAS IBIAS nb VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
MM8 nb nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
MM5 tail nb VSS VSS sg13_lv_nmos w=16u l=2u ng=4 m=1
MMB1 d1 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
MMB1C vbp IBIAS d1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
MMB2 vcp nb VSS VSS sg13_lv_nmos w=8u l=16u ng=2 m=1
MMLNB ls nb VSS VSS sg13_lv_nmos w=8u l=16u ng=2 m=1
MMFB vn7 nb VSS VSS sg13_lv_nmos w=8u l=16u ng=2 m=1
MM1 fb INP tail VSS sg13_lv_nmos w=8u l=0.5u ng=8 m=1
MM2 fa INN tail VSS sg13_lv_nmos w=8u l=0.5u ng=8 m=1
MM9C d3 IBIAS s9 VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
MM10C o1 IBIAS s10 VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
MM9 s9 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=4 m=1
MM10 s10 d3 VSS VSS sg13_lv_nmos w=2u l=1u ng=4 m=1
MMLN VDD o1 ls VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MM7 OUT vn7 VSS VSS sg13_lv_nmos w=42u l=0.3u ng=14 m=1
MM7R zt vn7 VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 m=1
MMF VDD zt vn7 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
MMPB vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
MM3 fa vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=8 m=1
MM4 fb vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=8 m=1
MM3C d3 vcp fa VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
MM4C o1 vcp fb VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
MMPC vcp vcp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
MMLPB g6 vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
MMLP VSS ls g6 g6 sg13_lv_pmos w=16u l=0.3u ng=4 m=1
MMP7 zt vbp VDD VDD sg13_lv_pmos w=5u l=1u ng=2 m=1
MM6 OUT g6 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10 m=1
MMD1 tail VSS tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
MMD2 tail VSS tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
MMD3 tail VSS tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
MMD4 tail VSS tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
MMD5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
MMD6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
MMD7 VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
MMD8 VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
MMD9 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
MMD10 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
MMD11 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
MMD12 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
RRZ o1 nz expr_eng( ( 1.6e-4 / 0.5e-6 + 1360.0 * ( (0 + 1)* 2e-6 + ( 1.081*( 0.5e-6 - 0.04e-6 ) + 0.18e-6 )*0 ) / ( 0.5e-6 -
+ 0.04e-6 ) ) / 1 ) $SUB=VSS $[rhigh] w=0.5e-6 l=2e-6 b=0 m=1
CCC nz OUT cap_cmim w=19e-6 l=19e-6 m=1
CCZ zt VSS cap_cmim w=8e-6 l=8e-6 m=1
.ends
