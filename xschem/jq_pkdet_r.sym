v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDDA dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDDA} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IB dir=inout}
L 4 -100 -20 -80 -20 {}
T {IB} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OUTI dir=inout}
L 4 -100 0 -80 0 {}
T {OUTI} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTQ dir=inout}
L 4 -100 20 -80 20 {}
T {OUTQ} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IDIS dir=inout}
L 4 -100 40 -80 40 {}
T {IDIS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VPK dir=inout}
L 4 -100 60 -80 60 {}
T {VPK} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
