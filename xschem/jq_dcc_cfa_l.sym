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
L 4 -60 320 60 320 {}
L 4 -60 -20 -60 320 {}
L 4 60 -20 60 320 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 340 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDA dir=inout}
L 4 -80 0 -60 0 {}
T {VDDA} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VCM dir=inout}
L 4 -80 40 -60 40 {}
T {VCM} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IB dir=inout}
L 4 -80 60 -60 60 {}
T {IB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ISETX dir=in}
L 4 -80 80 -60 80 {}
T {ISETX} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ISETB dir=in}
L 4 -80 100 -60 100 {}
T {ISETB} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=EN dir=in}
L 4 -80 120 -60 120 {}
T {EN} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ENB dir=in}
L 4 -80 140 -60 140 {}
T {ENB} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=Y dir=in}
L 4 -80 160 -60 160 {}
T {Y} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=X dir=inout}
L 4 -80 180 -60 180 {}
T {X} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ZP dir=out}
L 4 -80 200 -60 200 {}
T {ZP} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ZN dir=out}
L 4 -80 220 -60 220 {}
T {ZN} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=ZB dir=out}
L 4 -80 240 -60 240 {}
T {ZB} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=W dir=in}
L 4 -80 260 -60 260 {}
T {W} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=O dir=out}
L 4 -80 280 -60 280 {}
T {O} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=IAO dir=inout}
L 4 -80 300 -60 300 {}
T {IAO} -55 294 0 0 0.15 0.15 {}
