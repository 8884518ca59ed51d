v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_bias: 7 cascoded NMOS sinks of 10 uA, copies of IBIAS (1:1)} -400 -200 0 0 0.3 0.3 {}
T {IBIAS flows into the cascode gate node; Rb drops IBIAS x Rb = 0.44 V to NG, the mirror gate,} -400 -170 0 0 0.2 0.2 {}
T {so the mirrors run at Vds = 0.44 V + Vgs(M) - Vgs(C) and an output holds down to 0.8 V (self-biased} -400 -145 0 0 0.2 0.2 {}
T {wide-swing cascode, one branch, no loop). EN (X) on MSW opens the common source node of the seven} -400 -120 0 0 0.2 0.2 {}
T {output mirrors: outputs sink leakage only; the input branch keeps IBIAS, so nothing has to start.} -400 -95 0 0 0.2 0.2 {}
T {VDDA and ENB are not used inside (all-NMOS cell); they stay in the port list of the plan (architecture section 4), as in the other bias-fed cells.} -400 -70 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} -600 120 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 160 0 0 {name=p4 lab=ENB}
C {opin.sym} -600 200 0 0 {name=p5 lab=IB_DCA}
C {opin.sym} -600 240 0 0 {name=p6 lab=IB_DCB}
C {opin.sym} -600 280 0 0 {name=p7 lab=IB_VCM}
C {opin.sym} -600 320 0 0 {name=p8 lab=IB_PK}
C {opin.sym} -600 360 0 0 {name=p9 lab=IB_OTA}
C {opin.sym} -600 400 0 0 {name=p10 lab=IB_VI}
C {opin.sym} -600 440 0 0 {name=p11 lab=IB_CMP}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RB w=0.5u l=86u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 200 230 0 1 {name=l2 lab=NG}
T {RB 44 k rppd: 0.44 V at 10 uA, mirror Vds above Vdsat 0.4 V} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MC0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 540 230 0 1 {name=l4 lab=N0}
C {lab_pin.sym} 500 200 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 540 200 0 1 {name=l6 lab=VSS}
T {MC* 8u/2u: cascodes, Vov 0.2 V, W as mirror} 460 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MM0 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l7 lab=N0}
C {lab_pin.sym} 860 230 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 860 200 0 1 {name=l10 lab=VSS}
T {MM* 8u/8u: Vov 0.4 V, 64 um2: sigma(dI/I) 0.6 %} 780 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l11 lab=IB_DCA}
C {lab_pin.sym} 1180 230 0 1 {name=l12 lab=N1}
C {lab_pin.sym} 1140 200 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 1180 200 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 200 0 0 {name=MM1 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 1500 230 0 1 {name=l16 lab=SW}
C {lab_pin.sym} 1460 200 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 1500 200 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MC2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l19 lab=IB_DCB}
C {lab_pin.sym} 1820 230 0 1 {name=l20 lab=N2}
C {lab_pin.sym} 1780 200 0 0 {name=l21 lab=IBIAS}
C {lab_pin.sym} 1820 200 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 200 0 0 {name=MM2 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l23 lab=N2}
C {lab_pin.sym} 2140 230 0 1 {name=l24 lab=SW}
C {lab_pin.sym} 2100 200 0 0 {name=l25 lab=NG}
C {lab_pin.sym} 2140 200 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 200 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l27 lab=IB_VCM}
C {lab_pin.sym} 2460 230 0 1 {name=l28 lab=N3}
C {lab_pin.sym} 2420 200 0 0 {name=l29 lab=IBIAS}
C {lab_pin.sym} 2460 200 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MM3 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l31 lab=N3}
C {lab_pin.sym} 220 550 0 1 {name=l32 lab=SW}
C {lab_pin.sym} 180 520 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 220 520 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l35 lab=IB_PK}
C {lab_pin.sym} 540 550 0 1 {name=l36 lab=N4}
C {lab_pin.sym} 500 520 0 0 {name=l37 lab=IBIAS}
C {lab_pin.sym} 540 520 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MM4 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l39 lab=N4}
C {lab_pin.sym} 860 550 0 1 {name=l40 lab=SW}
C {lab_pin.sym} 820 520 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 860 520 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 520 0 0 {name=MC5 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l43 lab=IB_OTA}
C {lab_pin.sym} 1180 550 0 1 {name=l44 lab=N5}
C {lab_pin.sym} 1140 520 0 0 {name=l45 lab=IBIAS}
C {lab_pin.sym} 1180 520 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 520 0 0 {name=MM5 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l47 lab=N5}
C {lab_pin.sym} 1500 550 0 1 {name=l48 lab=SW}
C {lab_pin.sym} 1460 520 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 1500 520 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=MC6 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l51 lab=IB_VI}
C {lab_pin.sym} 1820 550 0 1 {name=l52 lab=N6}
C {lab_pin.sym} 1780 520 0 0 {name=l53 lab=IBIAS}
C {lab_pin.sym} 1820 520 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 520 0 0 {name=MM6 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 490 0 1 {name=l55 lab=N6}
C {lab_pin.sym} 2140 550 0 1 {name=l56 lab=SW}
C {lab_pin.sym} 2100 520 0 0 {name=l57 lab=NG}
C {lab_pin.sym} 2140 520 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 520 0 0 {name=MC7 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 490 0 1 {name=l59 lab=IB_CMP}
C {lab_pin.sym} 2460 550 0 1 {name=l60 lab=N7}
C {lab_pin.sym} 2420 520 0 0 {name=l61 lab=IBIAS}
C {lab_pin.sym} 2460 520 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 840 0 0 {name=MM7 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l63 lab=N7}
C {lab_pin.sym} 220 870 0 1 {name=l64 lab=SW}
C {lab_pin.sym} 180 840 0 0 {name=l65 lab=NG}
C {lab_pin.sym} 220 840 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MSW l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l67 lab=SW}
C {lab_pin.sym} 540 870 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 500 840 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 540 840 0 1 {name=l70 lab=VSS}
T {MSW 100u/0.5u: 70 uA, 1.5 mV drop (0.7 % on the mean), leaks pA when off} 460 885 0 0 0.15 0.15 {}
C {capa.sym} 840 840 0 0 {name=CW1 m=1 value=20f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 840 810 0 1 {name=l71 lab=IBIAS}
C {lab_pin.sym} 840 870 0 1 {name=l72 lab=VSS}
T {wire load} 780 885 0 0 0.15 0.15 {}
C {capa.sym} 1160 840 0 0 {name=CW2 m=1 value=20f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1160 810 0 1 {name=l73 lab=NG}
C {lab_pin.sym} 1160 870 0 1 {name=l74 lab=VSS}
T {wire load} 1100 885 0 0 0.15 0.15 {}
C {capa.sym} 1480 840 0 0 {name=CW3 m=1 value=20f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1480 810 0 1 {name=l75 lab=SW}
C {lab_pin.sym} 1480 870 0 1 {name=l76 lab=VSS}
T {wire load} 1420 885 0 0 0.15 0.15 {}
