v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_ls_up: 1.2 V logic to X / XB with limited swings, no static current, sg13_hv only} -400 -200 0 0 0.3 0.3 {}
T {OUT (X): low = VSS through MXD; high = VDDA - d, d = 0.3..0.6 V. OUTB (XB): high = VDDA through MBU;} -400 -170 0 0 0.2 0.2 {}
T {low = d, d = 0.3..0.6 V. The limited levels are pulled hard only for the pulse P (IN rising, ~30 ns) through} -400 -145 0 0 0.2 0.2 {}
T {PMOS diodes (MXDI, MBDI) that stop them short of the rail; after P only weak diodes (MHD, MBH) hold them,} -400 -120 0 0 0.2 0.2 {}
T {against off-device leakage (MLX; MBU off), so d is set by a leakage ratio of like devices (n Ut ln ratio).} -400 -95 0 0 0.2 0.2 {}
T {Internal high nodes (latch HA/HB, GX) stay above VDDD through PMOS cascodes gated by VDDD; NMOS cascodes} -400 -70 0 0 0.2 0.2 {}
T {gated by VDDD keep the input devices below 1.2 V. Gate-to-any and drain-source stay <= 3.3 V at VDDA 3.6 V;} -400 -45 0 0 0.2 0.2 {}
T {drain-bulk junctions of the NMOS cascodes on high nodes see up to VDDA (reported).} -400 -20 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p2 lab=VDDD}
C {ipin.sym} -600 120 0 0 {name=p3 lab=IN}
C {opin.sym} -600 160 0 0 {name=p4 lab=OUT}
C {opin.sym} -600 200 0 0 {name=p5 lab=OUTB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MI1N l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=INB}
C {lab_pin.sym} 220 230 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {MI1 4u, 8u/0.5u: INB inverter on VDDD, drives MXD and the latch} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MI1P l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 540 230 0 1 {name=l6 lab=INB}
C {lab_pin.sym} 500 200 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MD1N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 860 230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VSS}
T {MD1..MD3 0.5u/4u, 1u/4u starved, CD1/CD2 54 fF: ~30 ns delay for P} 780 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 200 0 0 {name=MD1P l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 1180 230 0 1 {name=l14 lab=D1}
C {lab_pin.sym} 1140 200 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 1180 200 0 1 {name=l16 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1480 200 0 0 {name=CD1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 1480 230 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MD2N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l19 lab=D2}
C {lab_pin.sym} 1820 230 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 1820 200 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 200 0 0 {name=MD2P l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l23 lab=VDDD}
C {lab_pin.sym} 2140 230 0 1 {name=l24 lab=D2}
C {lab_pin.sym} 2100 200 0 0 {name=l25 lab=D1}
C {lab_pin.sym} 2140 200 0 1 {name=l26 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 2440 200 0 0 {name=CD2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 170 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 2440 230 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MD3N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l29 lab=D3}
C {lab_pin.sym} 220 550 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 180 520 0 0 {name=l31 lab=D2}
C {lab_pin.sym} 220 520 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MD3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 540 550 0 1 {name=l34 lab=D3}
C {lab_pin.sym} 500 520 0 0 {name=l35 lab=D2}
C {lab_pin.sym} 540 520 0 1 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MGA l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 860 550 0 1 {name=l38 lab=NG1}
C {lab_pin.sym} 820 520 0 0 {name=l39 lab=IN}
C {lab_pin.sym} 860 520 0 1 {name=l40 lab=VSS}
T {MGA/MGB/MGC/MGD: NAND(IN, D3); MGE/MGF: P = not PB} 780 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 520 0 0 {name=MGB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l41 lab=NG1}
C {lab_pin.sym} 1180 550 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1140 520 0 0 {name=l43 lab=D3}
C {lab_pin.sym} 1180 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 520 0 0 {name=MGC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 1500 550 0 1 {name=l46 lab=PB}
C {lab_pin.sym} 1460 520 0 0 {name=l47 lab=IN}
C {lab_pin.sym} 1500 520 0 1 {name=l48 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=MGD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 1820 550 0 1 {name=l50 lab=PB}
C {lab_pin.sym} 1780 520 0 0 {name=l51 lab=D3}
C {lab_pin.sym} 1820 520 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 520 0 0 {name=MGE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 490 0 1 {name=l53 lab=P}
C {lab_pin.sym} 2140 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2100 520 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 2140 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 520 0 0 {name=MGF l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 490 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 2460 550 0 1 {name=l58 lab=P}
C {lab_pin.sym} 2420 520 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 2460 520 0 1 {name=l60 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 840 0 0 {name=MLA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 220 870 0 1 {name=l62 lab=HA}
C {lab_pin.sym} 180 840 0 0 {name=l63 lab=HB}
C {lab_pin.sym} 220 840 0 1 {name=l64 lab=VDDA}
T {MLA/MLB 2u/1u: latch loads; MPCA/B 20u/0.5u cascodes at VDDD, MNCA/B, MNIA/B 20u/0.5u} 140 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=MLB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 540 870 0 1 {name=l66 lab=HB}
C {lab_pin.sym} 500 840 0 0 {name=l67 lab=HA}
C {lab_pin.sym} 540 840 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 840 0 0 {name=MPCA l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l69 lab=HA}
C {lab_pin.sym} 860 870 0 1 {name=l70 lab=MA}
C {lab_pin.sym} 820 840 0 0 {name=l71 lab=VDDD}
C {lab_pin.sym} 860 840 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 840 0 0 {name=MPCB l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 810 0 1 {name=l73 lab=HB}
C {lab_pin.sym} 1180 870 0 1 {name=l74 lab=MB}
C {lab_pin.sym} 1140 840 0 0 {name=l75 lab=VDDD}
C {lab_pin.sym} 1180 840 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 840 0 0 {name=MNCA l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 810 0 1 {name=l77 lab=MA}
C {lab_pin.sym} 1500 870 0 1 {name=l78 lab=NA}
C {lab_pin.sym} 1460 840 0 0 {name=l79 lab=VDDD}
C {lab_pin.sym} 1500 840 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 840 0 0 {name=MNCB l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l81 lab=MB}
C {lab_pin.sym} 1820 870 0 1 {name=l82 lab=NB}
C {lab_pin.sym} 1780 840 0 0 {name=l83 lab=VDDD}
C {lab_pin.sym} 1820 840 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 840 0 0 {name=MNIA l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 810 0 1 {name=l85 lab=NA}
C {lab_pin.sym} 2140 870 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2100 840 0 0 {name=l87 lab=IN}
C {lab_pin.sym} 2140 840 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 840 0 0 {name=MNIB l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 810 0 1 {name=l89 lab=NB}
C {lab_pin.sym} 2460 870 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2420 840 0 0 {name=l91 lab=INB}
C {lab_pin.sym} 2460 840 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1160 0 0 {name=MKP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 220 1190 0 1 {name=l94 lab=GX}
C {lab_pin.sym} 180 1160 0 0 {name=l95 lab=VDDD}
C {lab_pin.sym} 220 1160 0 1 {name=l96 lab=VDDA}
T {MKP 0.3u/10u: keeper of GX (< 1.5 uA, during P only)} 140 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1160 0 0 {name=MNCG l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l97 lab=GX}
C {lab_pin.sym} 540 1190 0 1 {name=l98 lab=NGX}
C {lab_pin.sym} 500 1160 0 0 {name=l99 lab=VDDD}
C {lab_pin.sym} 540 1160 0 1 {name=l100 lab=VSS}
T {MNCG/MNPG 4u/0.5u pull GX down during P; MQ1-3 30u/0.5u diodes stop it at VDDA - 3 Vsg (> 0.3 V at 3.6 V)} 460 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1160 0 0 {name=MNPG l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l101 lab=NGX}
C {lab_pin.sym} 860 1190 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 820 1160 0 0 {name=l103 lab=P}
C {lab_pin.sym} 860 1160 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1160 0 0 {name=MQ1 l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1130 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1180 1190 0 1 {name=l106 lab=Q1}
C {lab_pin.sym} 1140 1160 0 0 {name=l107 lab=Q1}
C {lab_pin.sym} 1180 1160 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1160 0 0 {name=MQ2 l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1130 0 1 {name=l109 lab=Q1}
C {lab_pin.sym} 1500 1190 0 1 {name=l110 lab=Q2}
C {lab_pin.sym} 1460 1160 0 0 {name=l111 lab=Q2}
C {lab_pin.sym} 1500 1160 0 1 {name=l112 lab=Q1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1160 0 0 {name=MQ3 l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l113 lab=Q2}
C {lab_pin.sym} 1820 1190 0 1 {name=l114 lab=GX}
C {lab_pin.sym} 1780 1160 0 0 {name=l115 lab=GX}
C {lab_pin.sym} 1820 1160 0 1 {name=l116 lab=Q2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 1160 0 0 {name=MXD l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1130 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 2140 1190 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2100 1160 0 0 {name=l119 lab=INB}
C {lab_pin.sym} 2140 1160 0 1 {name=l120 lab=VSS}
T {MXD 16u/0.5u: X pull-down, gate at VDDD level} 2060 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1160 0 0 {name=MXS l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1130 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 2460 1190 0 1 {name=l122 lab=XM}
C {lab_pin.sym} 2420 1160 0 0 {name=l123 lab=GX}
C {lab_pin.sym} 2460 1160 0 1 {name=l124 lab=VDDA}
T {MXS/MXC 60u/0.5u, MXDI 60u/0.5u: pulsed pull-up; the diode MXDI stops X short of VDDA} 2380 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1480 0 0 {name=MXC l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 1 {name=l125 lab=XM}
C {lab_pin.sym} 220 1510 0 1 {name=l126 lab=XM2}
C {lab_pin.sym} 180 1480 0 0 {name=l127 lab=VDDD}
C {lab_pin.sym} 220 1480 0 1 {name=l128 lab=XM}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1480 0 0 {name=MXDI l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1450 0 1 {name=l129 lab=XM2}
C {lab_pin.sym} 540 1510 0 1 {name=l130 lab=OUT}
C {lab_pin.sym} 500 1480 0 0 {name=l131 lab=OUT}
C {lab_pin.sym} 540 1480 0 1 {name=l132 lab=XM2}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1480 0 0 {name=MHS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1450 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 860 1510 0 1 {name=l134 lab=XH}
C {lab_pin.sym} 820 1480 0 0 {name=l135 lab=HA}
C {lab_pin.sym} 860 1480 0 1 {name=l136 lab=VDDA}
T {MHS/MHC 1u/0.5u, MHD 0.6u/10u: X holder (on while IN = 1)} 780 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1480 0 0 {name=MHD l=10u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1450 0 1 {name=l137 lab=XH}
C {lab_pin.sym} 1180 1510 0 1 {name=l138 lab=XH2}
C {lab_pin.sym} 1140 1480 0 0 {name=l139 lab=XH2}
C {lab_pin.sym} 1180 1480 0 1 {name=l140 lab=XH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1480 0 0 {name=MHC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1450 0 1 {name=l141 lab=XH2}
C {lab_pin.sym} 1500 1510 0 1 {name=l142 lab=OUT}
C {lab_pin.sym} 1460 1480 0 0 {name=l143 lab=VDDD}
C {lab_pin.sym} 1500 1480 0 1 {name=l144 lab=XH2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1480 0 0 {name=MLX l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1450 0 1 {name=l145 lab=OUT}
C {lab_pin.sym} 1820 1510 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1780 1480 0 0 {name=l147 lab=OUT}
C {lab_pin.sym} 1820 1480 0 1 {name=l148 lab=OUT}
T {MLX: off PMOS leaker, sets d of X with MHD} 1740 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 1480 0 0 {name=MBU l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1450 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 2140 1510 0 1 {name=l150 lab=OUTB}
C {lab_pin.sym} 2100 1480 0 0 {name=l151 lab=HB}
C {lab_pin.sym} 2140 1480 0 1 {name=l152 lab=VDDA}
T {MBU 60u/0.5u: XB pull-up; off, its leakage sets d of XB with MBH} 2060 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1480 0 0 {name=MBDI l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1450 0 1 {name=l153 lab=OUTB}
C {lab_pin.sym} 2460 1510 0 1 {name=l154 lab=BK}
C {lab_pin.sym} 2420 1480 0 0 {name=l155 lab=BK}
C {lab_pin.sym} 2460 1480 0 1 {name=l156 lab=OUTB}
T {MBDI 40u/0.5u diode + MNCK/MNPK 100u/0.5u: pulsed XB pull-down} 2380 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MNCK l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l157 lab=BK}
C {lab_pin.sym} 220 1830 0 1 {name=l158 lab=BK2}
C {lab_pin.sym} 180 1800 0 0 {name=l159 lab=VDDD}
C {lab_pin.sym} 220 1800 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MNPK l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l161 lab=BK2}
C {lab_pin.sym} 540 1830 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 500 1800 0 0 {name=l163 lab=P}
C {lab_pin.sym} 540 1800 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=MBH l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l165 lab=OUTB}
C {lab_pin.sym} 860 1830 0 1 {name=l166 lab=BH}
C {lab_pin.sym} 820 1800 0 0 {name=l167 lab=BH}
C {lab_pin.sym} 860 1800 0 1 {name=l168 lab=OUTB}
T {MBH 0.3u/10u + MNCH/MNIH 1u/0.5u: XB holder (on while IN = 1)} 780 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1800 0 0 {name=MNCH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 1 {name=l169 lab=BH}
C {lab_pin.sym} 1180 1830 0 1 {name=l170 lab=BH2}
C {lab_pin.sym} 1140 1800 0 0 {name=l171 lab=VDDD}
C {lab_pin.sym} 1180 1800 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1800 0 0 {name=MNIH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l173 lab=BH2}
C {lab_pin.sym} 1500 1830 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1460 1800 0 0 {name=l175 lab=IN}
C {lab_pin.sym} 1500 1800 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CBH model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 1 {name=l177 lab=OUTB}
C {lab_pin.sym} 1800 1830 0 1 {name=l178 lab=BH}
T {CBH 24 fF: BH follows OUTB edges, so MBH never sees the full swing} 1740 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2120 1800 0 0 {name=COX model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l179 lab=OUT}
C {lab_pin.sym} 2120 1830 0 1 {name=l180 lab=VSS}
T {COX/COB 1.9 pF: minimum load, so a light external load cannot let the pulse lift X (lower XB) past 3.3 V} 2060 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2440 1800 0 0 {name=COB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 1770 0 1 {name=l181 lab=OUTB}
C {lab_pin.sym} 2440 1830 0 1 {name=l182 lab=VSS}
C {capa.sym} 200 2120 0 0 {name=CWHA m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 200 2090 0 1 {name=l183 lab=HA}
C {lab_pin.sym} 200 2150 0 1 {name=l184 lab=VSS}
T {wire load} 140 2165 0 0 0.15 0.15 {}
C {capa.sym} 520 2120 0 0 {name=CWHB m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 520 2090 0 1 {name=l185 lab=HB}
C {lab_pin.sym} 520 2150 0 1 {name=l186 lab=VSS}
T {wire load} 460 2165 0 0 0.15 0.15 {}
C {capa.sym} 840 2120 0 0 {name=CWGX m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 840 2090 0 1 {name=l187 lab=GX}
C {lab_pin.sym} 840 2150 0 1 {name=l188 lab=VSS}
T {wire load} 780 2165 0 0 0.15 0.15 {}
C {capa.sym} 1160 2120 0 0 {name=CWXM2 m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1160 2090 0 1 {name=l189 lab=XM2}
C {lab_pin.sym} 1160 2150 0 1 {name=l190 lab=VSS}
T {wire load} 1100 2165 0 0 0.15 0.15 {}
C {capa.sym} 1480 2120 0 0 {name=CWBK m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1480 2090 0 1 {name=l191 lab=BK}
C {lab_pin.sym} 1480 2150 0 1 {name=l192 lab=VSS}
T {wire load} 1420 2165 0 0 0.15 0.15 {}
C {capa.sym} 1800 2120 0 0 {name=CWP m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1800 2090 0 1 {name=l193 lab=P}
C {lab_pin.sym} 1800 2150 0 1 {name=l194 lab=VSS}
T {wire load} 1740 2165 0 0 0.15 0.15 {}
C {capa.sym} 2120 2120 0 0 {name=CWINB m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2120 2090 0 1 {name=l195 lab=INB}
C {lab_pin.sym} 2120 2150 0 1 {name=l196 lab=VSS}
T {wire load} 2060 2165 0 0 0.15 0.15 {}
C {capa.sym} 2440 2120 0 0 {name=CWBH m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2440 2090 0 1 {name=l197 lab=BH}
C {lab_pin.sym} 2440 2150 0 1 {name=l198 lab=VSS}
T {wire load} 2380 2165 0 0 0.15 0.15 {}
