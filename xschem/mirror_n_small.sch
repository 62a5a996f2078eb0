v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummies} -240 -220 0 0 0.4 0.4 {}
N 40 -340 80 -340 {lab=IBIAS}
N 120 -400 120 -370 {lab=IBIAS}
N 120 -310 120 -280 {lab=VSS}
N 120 -340 160 -340 {lab=VSS}
N 280 -340 320 -340 {lab=IBIAS}
N 360 -400 360 -370 {lab=TAIL}
N 360 -310 360 -280 {lab=VSS}
N 360 -340 400 -340 {lab=VSS}
N 520 -340 560 -340 {lab=IBIAS}
N 600 -400 600 -370 {lab=OUT}
N 600 -310 600 -280 {lab=VSS}
N 600 -340 640 -340 {lab=VSS}
N 40 -120 80 -120 {lab=VSS}
N 120 -180 120 -150 {lab=VSS}
N 120 -90 120 -60 {lab=VSS}
N 120 -120 160 -120 {lab=VSS}
N 280 -120 320 -120 {lab=VSS}
N 360 -180 360 -150 {lab=VSS}
N 360 -90 360 -60 {lab=VSS}
N 360 -120 400 -120 {lab=VSS}
N 520 -120 560 -120 {lab=VSS}
N 600 -180 600 -150 {lab=VSS}
N 600 -90 600 -60 {lab=VSS}
N 600 -120 640 -120 {lab=VSS}
N 760 -120 800 -120 {lab=VSS}
N 840 -180 840 -150 {lab=VSS}
N 840 -90 840 -60 {lab=VSS}
N 840 -120 880 -120 {lab=VSS}
N 1000 -120 1040 -120 {lab=VSS}
N 1080 -180 1080 -150 {lab=VSS}
N 1080 -90 1080 -60 {lab=VSS}
N 1080 -120 1120 -120 {lab=VSS}
C {iopin.sym} -240 -420 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -240 -380 0 0 {name=p2 lab=TAIL}
C {iopin.sym} -240 -340 0 0 {name=p3 lab=OUT}
C {iopin.sym} -240 -300 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=M8
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -340 0 0 {name=p5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -400 0 1 {name=p6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 -280 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -340 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -340 0 0 {name=M5
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -340 0 0 {name=p9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 360 -400 0 1 {name=p10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 360 -280 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -340 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -340 0 0 {name=M7
l=0.13u
w=14u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -340 0 0 {name=p13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 600 -400 0 1 {name=p14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -280 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -340 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -120 0 0 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -180 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -120 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -120 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -180 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -60 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -120 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -120 0 0 {name=MD3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -180 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -60 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -120 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -120 0 0 {name=MD4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -120 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -180 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -60 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -120 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -120 0 0 {name=MD5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -120 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -180 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -60 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -120 0 1 {name=p36 sig_type=std_logic lab=VSS}
