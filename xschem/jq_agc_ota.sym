v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDDA dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDDA} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IB dir=inout}
L 4 -100 -40 -80 -40 {}
T {IB} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VPK dir=inout}
L 4 -100 -20 -80 -20 {}
T {VPK} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=AREF dir=inout}
L 4 -100 0 -80 0 {}
T {AREF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RUN dir=inout}
L 4 -100 20 -80 20 {}
T {RUN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RUNB dir=inout}
L 4 -100 40 -80 40 {}
T {RUNB} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VC dir=inout}
L 4 -100 60 -80 60 {}
T {VC} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VCP dir=inout}
L 4 -100 80 -80 80 {}
T {VCP} -75 74 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
