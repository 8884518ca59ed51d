v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -100 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=VDDA dir=inout}
T {VDDA} -55 -96 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=VSS dir=inout}
T {VSS} -55 -76 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=KICK dir=in}
T {KICK} -55 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=KICKB dir=in}
T {KICKB} -55 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VKICK dir=inout}
T {VKICK} -55 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VCM dir=inout}
T {VCM} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=N1 dir=inout}
T {N1} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=N2 dir=inout}
T {N2} -55 44 0 0 0.15 0.15 {}
T {@symname} 0 85 0 0 0.2 0.2 {}
T {@name} 0 -120 0 0 0.2 0.2 {}
