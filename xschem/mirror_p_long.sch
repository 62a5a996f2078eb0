v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummies} -240 -220 0 0 0.4 0.4 {}
N 40 -340 80 -340 {lab=N1}
N 120 -310 120 -280 {lab=N1}
N 120 -400 120 -370 {lab=VDD}
N 120 -340 160 -340 {lab=VDD}
N 280 -340 320 -340 {lab=N1}
N 360 -310 360 -280 {lab=N2}
N 360 -400 360 -370 {lab=VDD}
N 360 -340 400 -340 {lab=VDD}
N 40 -120 80 -120 {lab=VDD}
N 120 -90 120 -60 {lab=VDD}
N 120 -180 120 -150 {lab=VDD}
N 120 -120 160 -120 {lab=VDD}
N 280 -120 320 -120 {lab=VDD}
N 360 -90 360 -60 {lab=VDD}
N 360 -180 360 -150 {lab=VDD}
N 360 -120 400 -120 {lab=VDD}
C {iopin.sym} -240 -420 0 0 {name=p1 lab=N1}
C {iopin.sym} -240 -380 0 0 {name=p2 lab=N2}
C {iopin.sym} -240 -340 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 0 {name=M3
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 -340 0 0 {name=p4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 -280 0 1 {name=p5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 -400 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -340 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -340 0 0 {name=M4
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -340 0 0 {name=p8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 360 -280 0 1 {name=p9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 360 -400 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -340 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MD1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 -120 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -60 0 1 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -180 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -120 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -120 0 0 {name=MD2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -120 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -60 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -180 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -120 0 1 {name=p19 sig_type=std_logic lab=VDD}
