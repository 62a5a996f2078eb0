v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -40 {}
L 4 0 40 0 100 {}
L 4 -40 -100 -40 -60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=IBIAS dir=in}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
T {+} -70 -50 0 0 0.3 0.3 {}
T {-} -70 30 0 0 0.3 0.3 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {IBIAS} -75 -95 0 0 0.2 0.2 {}
T {OUT} 70 -20 0 0 0.2 0.2 {}
