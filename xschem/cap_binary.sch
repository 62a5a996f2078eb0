v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummies} -240 220 0 0 0.4 0.4 {}
C {iopin.sym} -240 -720 0 0 {name=p1 lab=TA}
C {iopin.sym} -240 -680 0 0 {name=p2 lab=BA}
C {iopin.sym} -240 -640 0 0 {name=p3 lab=TB}
C {iopin.sym} -240 -600 0 0 {name=p4 lab=BB}
C {iopin.sym} -240 -560 0 0 {name=p5 lab=TC}
C {iopin.sym} -240 -520 0 0 {name=p6 lab=BC}
C {iopin.sym} -240 -480 0 0 {name=p7 lab=TD}
C {iopin.sym} -240 -440 0 0 {name=p8 lab=BD}
C {iopin.sym} -240 -400 0 0 {name=p9 lab=TE}
C {iopin.sym} -240 -360 0 0 {name=p10 lab=BE}
C {iopin.sym} -240 -320 0 0 {name=p11 lab=VSS}
N 40 -700 40 -670 {lab=TA}
N 40 -610 40 -580 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} 40 -640 0 0 {name=CA1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -700 0 1 {name=p12 sig_type=std_logic lab=TA}
C {lab_pin.sym} 40 -580 0 1 {name=p13 sig_type=std_logic lab=BA}
N 40 -540 40 -510 {lab=TB}
N 40 -450 40 -420 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 40 -480 0 0 {name=CB1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -540 0 1 {name=p14 sig_type=std_logic lab=TB}
C {lab_pin.sym} 40 -420 0 1 {name=p15 sig_type=std_logic lab=BB}
N 40 -380 40 -350 {lab=TC}
N 40 -290 40 -260 {lab=BC}
C {sg13g2_pr/cap_cmim.sym} 40 -320 0 0 {name=CC1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -380 0 1 {name=p16 sig_type=std_logic lab=TC}
C {lab_pin.sym} 40 -260 0 1 {name=p17 sig_type=std_logic lab=BC}
N 200 -380 200 -350 {lab=TC}
N 200 -290 200 -260 {lab=BC}
C {sg13g2_pr/cap_cmim.sym} 200 -320 0 0 {name=CC2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -380 0 1 {name=p18 sig_type=std_logic lab=TC}
C {lab_pin.sym} 200 -260 0 1 {name=p19 sig_type=std_logic lab=BC}
N 40 -220 40 -190 {lab=TD}
N 40 -130 40 -100 {lab=BD}
C {sg13g2_pr/cap_cmim.sym} 40 -160 0 0 {name=CD1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -220 0 1 {name=p20 sig_type=std_logic lab=TD}
C {lab_pin.sym} 40 -100 0 1 {name=p21 sig_type=std_logic lab=BD}
N 200 -220 200 -190 {lab=TD}
N 200 -130 200 -100 {lab=BD}
C {sg13g2_pr/cap_cmim.sym} 200 -160 0 0 {name=CD2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -220 0 1 {name=p22 sig_type=std_logic lab=TD}
C {lab_pin.sym} 200 -100 0 1 {name=p23 sig_type=std_logic lab=BD}
N 360 -220 360 -190 {lab=TD}
N 360 -130 360 -100 {lab=BD}
C {sg13g2_pr/cap_cmim.sym} 360 -160 0 0 {name=CD3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 -220 0 1 {name=p24 sig_type=std_logic lab=TD}
C {lab_pin.sym} 360 -100 0 1 {name=p25 sig_type=std_logic lab=BD}
N 520 -220 520 -190 {lab=TD}
N 520 -130 520 -100 {lab=BD}
C {sg13g2_pr/cap_cmim.sym} 520 -160 0 0 {name=CD4
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -220 0 1 {name=p26 sig_type=std_logic lab=TD}
C {lab_pin.sym} 520 -100 0 1 {name=p27 sig_type=std_logic lab=BD}
N 40 -60 40 -30 {lab=TE}
N 40 30 40 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 40 0 0 0 {name=CE1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 -60 0 1 {name=p28 sig_type=std_logic lab=TE}
C {lab_pin.sym} 40 60 0 1 {name=p29 sig_type=std_logic lab=BE}
N 200 -60 200 -30 {lab=TE}
N 200 30 200 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CE2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -60 0 1 {name=p30 sig_type=std_logic lab=TE}
C {lab_pin.sym} 200 60 0 1 {name=p31 sig_type=std_logic lab=BE}
N 360 -60 360 -30 {lab=TE}
N 360 30 360 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CE3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 -60 0 1 {name=p32 sig_type=std_logic lab=TE}
C {lab_pin.sym} 360 60 0 1 {name=p33 sig_type=std_logic lab=BE}
N 520 -60 520 -30 {lab=TE}
N 520 30 520 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CE4
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -60 0 1 {name=p34 sig_type=std_logic lab=TE}
C {lab_pin.sym} 520 60 0 1 {name=p35 sig_type=std_logic lab=BE}
N 680 -60 680 -30 {lab=TE}
N 680 30 680 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=CE5
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 -60 0 1 {name=p36 sig_type=std_logic lab=TE}
C {lab_pin.sym} 680 60 0 1 {name=p37 sig_type=std_logic lab=BE}
N 840 -60 840 -30 {lab=TE}
N 840 30 840 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CE6
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 -60 0 1 {name=p38 sig_type=std_logic lab=TE}
C {lab_pin.sym} 840 60 0 1 {name=p39 sig_type=std_logic lab=BE}
N 1000 -60 1000 -30 {lab=TE}
N 1000 30 1000 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CE7
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -60 0 1 {name=p40 sig_type=std_logic lab=TE}
C {lab_pin.sym} 1000 60 0 1 {name=p41 sig_type=std_logic lab=BE}
N 1160 -60 1160 -30 {lab=TE}
N 1160 30 1160 60 {lab=BE}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=CE8
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 -60 0 1 {name=p42 sig_type=std_logic lab=TE}
C {lab_pin.sym} 1160 60 0 1 {name=p43 sig_type=std_logic lab=BE}
N 40 140 40 170 {lab=VSS}
N 40 230 40 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 200 0 0 {name=CX1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 140 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 260 0 1 {name=p45 sig_type=std_logic lab=VSS}
N 200 140 200 170 {lab=VSS}
N 200 230 200 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CX2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 140 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 260 0 1 {name=p47 sig_type=std_logic lab=VSS}
N 360 140 360 170 {lab=VSS}
N 360 230 360 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CX3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 140 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 260 0 1 {name=p49 sig_type=std_logic lab=VSS}
N 520 140 520 170 {lab=VSS}
N 520 230 520 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CX4
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 140 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=p51 sig_type=std_logic lab=VSS}
N 680 140 680 170 {lab=VSS}
N 680 230 680 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=CX5
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 140 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 260 0 1 {name=p53 sig_type=std_logic lab=VSS}
N 840 140 840 170 {lab=VSS}
N 840 230 840 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CX6
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 140 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 260 0 1 {name=p55 sig_type=std_logic lab=VSS}
N 1000 140 1000 170 {lab=VSS}
N 1000 230 1000 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CX7
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 140 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 260 0 1 {name=p57 sig_type=std_logic lab=VSS}
N 1160 140 1160 170 {lab=VSS}
N 1160 230 1160 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=CX8
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 140 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 260 0 1 {name=p59 sig_type=std_logic lab=VSS}
N 1320 140 1320 170 {lab=VSS}
N 1320 230 1320 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1320 200 0 0 {name=CX9
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1320 140 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 260 0 1 {name=p61 sig_type=std_logic lab=VSS}
N 1480 140 1480 170 {lab=VSS}
N 1480 230 1480 260 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 200 0 0 {name=CX10
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1480 140 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 1 {name=p63 sig_type=std_logic lab=VSS}
N 40 300 40 330 {lab=VSS}
N 40 390 40 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 360 0 0 {name=CX11
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 300 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 420 0 1 {name=p65 sig_type=std_logic lab=VSS}
N 200 300 200 330 {lab=VSS}
N 200 390 200 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=CX12
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 300 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 420 0 1 {name=p67 sig_type=std_logic lab=VSS}
N 360 300 360 330 {lab=VSS}
N 360 390 360 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 360 0 0 {name=CX13
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 300 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 420 0 1 {name=p69 sig_type=std_logic lab=VSS}
N 520 300 520 330 {lab=VSS}
N 520 390 520 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 360 0 0 {name=CX14
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 300 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 420 0 1 {name=p71 sig_type=std_logic lab=VSS}
N 680 300 680 330 {lab=VSS}
N 680 390 680 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 360 0 0 {name=CX15
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 300 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 420 0 1 {name=p73 sig_type=std_logic lab=VSS}
N 840 300 840 330 {lab=VSS}
N 840 390 840 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 360 0 0 {name=CX16
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 300 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 420 0 1 {name=p75 sig_type=std_logic lab=VSS}
N 1000 300 1000 330 {lab=VSS}
N 1000 390 1000 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 360 0 0 {name=CX17
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 300 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 420 0 1 {name=p77 sig_type=std_logic lab=VSS}
N 1160 300 1160 330 {lab=VSS}
N 1160 390 1160 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 360 0 0 {name=CX18
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 300 0 1 {name=p78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 420 0 1 {name=p79 sig_type=std_logic lab=VSS}
N 1320 300 1320 330 {lab=VSS}
N 1320 390 1320 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1320 360 0 0 {name=CX19
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1320 300 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 420 0 1 {name=p81 sig_type=std_logic lab=VSS}
N 1480 300 1480 330 {lab=VSS}
N 1480 390 1480 420 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 360 0 0 {name=CX20
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1480 300 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 420 0 1 {name=p83 sig_type=std_logic lab=VSS}
