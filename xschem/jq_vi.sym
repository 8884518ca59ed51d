v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDDA dir=inout}
L 4 -100 -90 -80 -90 {}
T {VDDA} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 4 -100 -70 -80 -70 {}
T {VSS} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IB dir=inout}
L 4 -100 -50 -80 -50 {}
T {IB} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VC dir=inout}
L 4 -100 -30 -80 -30 {}
T {VC} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RUN dir=inout}
L 4 -100 -10 -80 -10 {}
T {RUN} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RUNB dir=inout}
L 4 -100 10 -80 10 {}
T {RUNB} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ISBA dir=inout}
L 4 -100 30 -80 30 {}
T {ISBA} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ISBB dir=inout}
L 4 -100 50 -80 50 {}
T {ISBB} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VCP dir=inout}
L 4 -100 70 -80 70 {}
T {VCP} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=IAP dir=inout}
L 4 -100 90 -80 90 {}
T {IAP} -75 84 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
