v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -420 0 0 {name=p1 lab=NZ}
C {iopin.sym} -240 -380 0 0 {name=p2 lab=OUT}
N 40 -380 40 -350 {lab=NZ}
N 40 -290 40 -260 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 40 -320 0 0 {name=C1
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -380 0 1 {name=p3 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 40 -260 0 1 {name=p4 sig_type=std_logic lab=OUT}
N 200 -380 200 -350 {lab=NZ}
N 200 -290 200 -260 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 200 -320 0 0 {name=C2
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -380 0 1 {name=p5 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 200 -260 0 1 {name=p6 sig_type=std_logic lab=OUT}
N 360 -380 360 -350 {lab=NZ}
N 360 -290 360 -260 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 360 -320 0 0 {name=C3
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 -380 0 1 {name=p7 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 360 -260 0 1 {name=p8 sig_type=std_logic lab=OUT}
N 520 -380 520 -350 {lab=NZ}
N 520 -290 520 -260 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 520 -320 0 0 {name=C4
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -380 0 1 {name=p9 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 520 -260 0 1 {name=p10 sig_type=std_logic lab=OUT}
