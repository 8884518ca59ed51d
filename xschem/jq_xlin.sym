v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 260 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDA dir=inout}
L 4 -80 0 -60 0 {}
T {VDDA} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T dir=in}
L 4 -80 40 -60 40 {}
T {T} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=U dir=in}
L 4 -80 60 -60 60 {}
T {U} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PQ dir=in}
L 4 -80 80 -60 80 {}
T {PQ} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=NQ dir=in}
L 4 -80 100 -60 100 {}
T {NQ} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VPC dir=in}
L 4 -80 120 -60 120 {}
T {VPC} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VNC dir=in}
L 4 -80 140 -60 140 {}
T {VNC} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VNCA dir=in}
L 4 -80 160 -60 160 {}
T {VNCA} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=XB dir=inout}
L 4 -80 180 -60 180 {}
T {XB} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=XA dir=inout}
L 4 -80 200 -60 200 {}
T {XA} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=XAC dir=inout}
L 4 -80 220 -60 220 {}
T {XAC} -55 214 0 0 0.15 0.15 {}
