v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_ls_dn: X (VDDA logic) to 1.2 V logic, two sg13_hv inverters on VDDD} -400 -200 0 0 0.3 0.3 {}
T {IN (0 / 2.4..3.3 V) drives the first inverter directly: its PMOS source is VDDD, so IN high} -400 -170 0 0 0.2 0.2 {}
T {turns it off with Vgs = +1.2..2.1 V; no device sees more than IN = 3.3 V. Static current: leakage.} -400 -145 0 0 0.2 0.2 {}
T {VDDA is not used inside; it stays in the port list so that both level shifters have the same pins.} -400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p2 lab=VDDD}
C {ipin.sym} -600 120 0 0 {name=p3 lab=IN}
C {opin.sym} -600 160 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=NB}
C {lab_pin.sym} 220 230 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {MN1/MP1 1u/0.5u, 2u/0.5u: first inverter, threshold ~0.6 V} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 540 230 0 1 {name=l6 lab=NB}
C {lab_pin.sym} 500 200 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 860 230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VSS}
T {MN2/MP2 2u/0.5u, 4u/0.5u: drive 10 fF + a std-cell input, < 5 ns} 780 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 200 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 1180 230 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 1140 200 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1180 200 0 1 {name=l16 lab=VDDD}
C {capa.sym} 1480 200 0 0 {name=CW1 m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1480 170 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 1480 230 0 1 {name=l18 lab=VSS}
T {wire load} 1420 245 0 0 0.15 0.15 {}
C {capa.sym} 1800 200 0 0 {name=CW2 m=1 value=10f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1800 170 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1800 230 0 1 {name=l20 lab=VSS}
T {wire load} 1740 245 0 0 0.15 0.15 {}
