v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummies} -240 -200 0 0 0.4 0.4 {}
N 40 -340 80 -340 {lab=INP}
N 120 -400 120 -370 {lab=FB}
N 120 -310 120 -280 {lab=TAIL}
N 120 -340 160 -340 {lab=VSS}
N 280 -340 320 -340 {lab=INN}
N 360 -400 360 -370 {lab=FA}
N 360 -310 360 -280 {lab=TAIL}
N 360 -340 400 -340 {lab=VSS}
N 40 -120 80 -120 {lab=VSS}
N 120 -180 120 -150 {lab=TAIL}
N 120 -90 120 -60 {lab=TAIL}
N 120 -120 160 -120 {lab=VSS}
N 280 -120 320 -120 {lab=VSS}
N 360 -180 360 -150 {lab=TAIL}
N 360 -90 360 -60 {lab=TAIL}
N 360 -120 400 -120 {lab=VSS}
N 520 -120 560 -120 {lab=VSS}
N 600 -180 600 -150 {lab=TAIL}
N 600 -90 600 -60 {lab=TAIL}
N 600 -120 640 -120 {lab=VSS}
N 760 -120 800 -120 {lab=VSS}
N 840 -180 840 -150 {lab=TAIL}
N 840 -90 840 -60 {lab=TAIL}
N 840 -120 880 -120 {lab=VSS}
C {iopin.sym} -240 -460 0 0 {name=p1 lab=INP}
C {iopin.sym} -240 -420 0 0 {name=p2 lab=INN}
C {iopin.sym} -240 -380 0 0 {name=p3 lab=FB}
C {iopin.sym} -240 -340 0 0 {name=p4 lab=FA}
C {iopin.sym} -240 -300 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -240 -260 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=M1
l=1u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -340 0 0 {name=p7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 -400 0 1 {name=p8 sig_type=std_logic lab=FB}
C {lab_pin.sym} 120 -280 0 1 {name=p9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 160 -340 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -340 0 0 {name=M2
l=1u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -340 0 0 {name=p11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 -400 0 1 {name=p12 sig_type=std_logic lab=FA}
C {lab_pin.sym} 360 -280 0 1 {name=p13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 -340 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MD1
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -120 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -180 0 1 {name=p16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -60 0 1 {name=p17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 160 -120 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MD2
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -120 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -180 0 1 {name=p20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 360 -60 0 1 {name=p21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 -120 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -120 0 0 {name=MD3
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -180 0 1 {name=p24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 -60 0 1 {name=p25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 -120 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -120 0 0 {name=MD4
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -120 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -180 0 1 {name=p28 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 840 -60 0 1 {name=p29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 -120 0 1 {name=p30 sig_type=std_logic lab=VSS}
