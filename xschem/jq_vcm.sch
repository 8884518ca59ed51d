v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_vcm: VCM = r VDDA (r = 20/40 units), buffered twice (VCM, VCMO), and VKICK = VCM + 50 mV (follower)} -400 -200 0 0 0.3 0.3 {}
T {Divider: 40 equal rppd units of 30 k from VDDA (PMOS switch, ENB) to VSS (NMOS switch, EN); VREF at unit} -400 -170 0 0 0.2 0.2 {}
T {20 from the bottom (r = 0.500); taps T1..T39: moving VREF one tap moves r by 0.025. 2.75 uA at 3.3 V (30 k: VREF settles in 1 us at EN).} -400 -145 0 0 0.2 0.2 {}
T {Buffers: inverting inputs are the sense pins VCMS, VCMOS.} -400 -120 0 0 0.2 0.2 {}
T {EN low: IB is zero (jq_bias off), the divider and both output stages are switched off; MDC1-4 hold the} -400 -95 0 0 0.2 0.2 {}
T {floating string near 1-2 V. Buffer A (VCM): 14 uA tail, 10 uA class AB, Cc 1 pF into the NMOS cascode source} -400 -70 0 0 0.2 0.2 {}
T {and Miller on the PMOS side; 10 uA and 1 pF for 56 deg or more into the core (about 16 pF at 1 MHz on VCM).} -400 -45 0 0 0.2 0.2 {}
T {Buffer O (VCMO): 12 uA tail, 4 uA branches, 8 uA class AB, Cc into both cascode sources (2 uA branches} -400 -20 0 0 0.2 0.2 {}
T {oscillated at ss_cold under the quadrature load).} -400 5 0 0 0.2 0.2 {}
T {VKICK: an NMOS follower MKF (drain at VDDA) repeats KR = VCM + IK x RKR at VKICK; its bias is RKF from VKICK} -400 30 0 0 0.2 0.2 {}
T {into VCM (equal to RKR: same current as MKD, so Vgs cancels). It sources whatever the kick draws from N1 at} -400 55 0 0 0.2 0.2 {}
T {the bias start (about 100 uA) with a Vgs rise only; the old resistive tap (14.5 k) let N1 pull VKICK down by 1.2 V.} -400 80 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 120 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 160 0 0 {name=p4 lab=ENB}
C {opin.sym} -600 200 0 0 {name=p5 lab=VCM}
C {ipin.sym} -600 240 0 0 {name=p6 lab=VCMS}
C {opin.sym} -600 280 0 0 {name=p7 lab=VCMO}
C {ipin.sym} -600 320 0 0 {name=p8 lab=VCMOS}
C {opin.sym} -600 360 0 0 {name=p9 lab=VKICK}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPB l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 220 230 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VDDA}
T {MPB 20u/2u: IB diode (10 uA); 1u/2u PMOS = 0.5 uA} 140 245 0 0 0.15 0.15 {}
C {capa.sym} 520 200 0 0 {name=CWIB m=1 value=10f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 520 230 0 1 {name=l6 lab=VSS}
T {wire load} 460 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MPN l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 860 230 0 1 {name=l8 lab=VBN}
C {lab_pin.sym} 820 200 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 860 200 0 1 {name=l10 lab=VDDA}
T {VBN, VBNC, VBPC branches of 1 uA each} 780 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} 1180 230 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1140 200 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1180 200 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 200 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1500 230 0 1 {name=l16 lab=VBNC}
C {lab_pin.sym} 1460 200 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1500 200 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNBC l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l19 lab=VBNC}
C {lab_pin.sym} 1820 230 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l21 lab=VBNC}
C {lab_pin.sym} 1820 200 0 1 {name=l22 lab=VSS}
T {MNBC 0.5u/4u: cascode gate Vgs + 0.2 V} 1740 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 200 0 0 {name=MNC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l23 lab=VBPC}
C {lab_pin.sym} 2140 230 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 2100 200 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 2140 200 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 200 0 0 {name=MPBC l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 2460 230 0 1 {name=l28 lab=VBPC}
C {lab_pin.sym} 2420 200 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 2460 200 0 1 {name=l30 lab=VDDA}
T {MPBC 1u/3u: PMOS cascode gate VDDA - 1.1 V} 2380 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MSD l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 220 550 0 1 {name=l32 lab=DT}
C {lab_pin.sym} 180 520 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 220 520 0 1 {name=l34 lab=VDDA}
T {MSD/MSB 10u/0.5u, 3u/0.5u: string switches, equal Ron (0.4 mV)} 140 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=MSB l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l35 lab=DB}
C {lab_pin.sym} 540 550 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 500 520 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 540 520 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MDC1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l39 lab=DB}
C {lab_pin.sym} 860 550 0 1 {name=l40 lab=DC1}
C {lab_pin.sym} 820 520 0 0 {name=l41 lab=DC1}
C {lab_pin.sym} 860 520 0 1 {name=l42 lab=DB}
T {MDC1-4 1u/1u: off, the string floats; these diodes hold DB (and so DT) near 1-2 V, not VDDA} 780 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 520 0 0 {name=MDC2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l43 lab=DC1}
C {lab_pin.sym} 1180 550 0 1 {name=l44 lab=DC2}
C {lab_pin.sym} 1140 520 0 0 {name=l45 lab=DC2}
C {lab_pin.sym} 1180 520 0 1 {name=l46 lab=DC1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 520 0 0 {name=MDC3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l47 lab=DC2}
C {lab_pin.sym} 1500 550 0 1 {name=l48 lab=DC3}
C {lab_pin.sym} 1460 520 0 0 {name=l49 lab=DC3}
C {lab_pin.sym} 1500 520 0 1 {name=l50 lab=DC2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=MDC4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l51 lab=DC3}
C {lab_pin.sym} 1820 550 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1780 520 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1820 520 0 1 {name=l54 lab=DC3}
C {sg13g2_pr/rppd.sym} 2120 520 0 0 {name=RD0 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 490 0 1 {name=l55 lab=T1}
C {lab_pin.sym} 2120 550 0 1 {name=l56 lab=DB}
T {RD* 30.3 k rppd units} 2060 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2440 520 0 0 {name=RD1 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 490 0 1 {name=l57 lab=T2}
C {lab_pin.sym} 2440 550 0 1 {name=l58 lab=T1}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=RD2 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 810 0 1 {name=l59 lab=T3}
C {lab_pin.sym} 200 870 0 1 {name=l60 lab=T2}
C {sg13g2_pr/rppd.sym} 520 840 0 0 {name=RD3 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 810 0 1 {name=l61 lab=T4}
C {lab_pin.sym} 520 870 0 1 {name=l62 lab=T3}
C {sg13g2_pr/rppd.sym} 840 840 0 0 {name=RD4 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 810 0 1 {name=l63 lab=T5}
C {lab_pin.sym} 840 870 0 1 {name=l64 lab=T4}
C {sg13g2_pr/rppd.sym} 1160 840 0 0 {name=RD5 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 810 0 1 {name=l65 lab=T6}
C {lab_pin.sym} 1160 870 0 1 {name=l66 lab=T5}
C {sg13g2_pr/rppd.sym} 1480 840 0 0 {name=RD6 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 810 0 1 {name=l67 lab=T7}
C {lab_pin.sym} 1480 870 0 1 {name=l68 lab=T6}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=RD7 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 1 {name=l69 lab=T8}
C {lab_pin.sym} 1800 870 0 1 {name=l70 lab=T7}
C {sg13g2_pr/rppd.sym} 2120 840 0 0 {name=RD8 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 810 0 1 {name=l71 lab=T9}
C {lab_pin.sym} 2120 870 0 1 {name=l72 lab=T8}
C {sg13g2_pr/rppd.sym} 2440 840 0 0 {name=RD9 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 810 0 1 {name=l73 lab=T10}
C {lab_pin.sym} 2440 870 0 1 {name=l74 lab=T9}
C {sg13g2_pr/rppd.sym} 200 1160 0 0 {name=RD10 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1130 0 1 {name=l75 lab=T11}
C {lab_pin.sym} 200 1190 0 1 {name=l76 lab=T10}
C {sg13g2_pr/rppd.sym} 520 1160 0 0 {name=RD11 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1130 0 1 {name=l77 lab=T12}
C {lab_pin.sym} 520 1190 0 1 {name=l78 lab=T11}
C {sg13g2_pr/rppd.sym} 840 1160 0 0 {name=RD12 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1130 0 1 {name=l79 lab=T13}
C {lab_pin.sym} 840 1190 0 1 {name=l80 lab=T12}
C {sg13g2_pr/rppd.sym} 1160 1160 0 0 {name=RD13 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1130 0 1 {name=l81 lab=T14}
C {lab_pin.sym} 1160 1190 0 1 {name=l82 lab=T13}
C {sg13g2_pr/rppd.sym} 1480 1160 0 0 {name=RD14 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1130 0 1 {name=l83 lab=T15}
C {lab_pin.sym} 1480 1190 0 1 {name=l84 lab=T14}
C {sg13g2_pr/rppd.sym} 1800 1160 0 0 {name=RD15 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1130 0 1 {name=l85 lab=T16}
C {lab_pin.sym} 1800 1190 0 1 {name=l86 lab=T15}
C {sg13g2_pr/rppd.sym} 2120 1160 0 0 {name=RD16 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1130 0 1 {name=l87 lab=T17}
C {lab_pin.sym} 2120 1190 0 1 {name=l88 lab=T16}
C {sg13g2_pr/rppd.sym} 2440 1160 0 0 {name=RD17 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1130 0 1 {name=l89 lab=T18}
C {lab_pin.sym} 2440 1190 0 1 {name=l90 lab=T17}
C {sg13g2_pr/rppd.sym} 200 1480 0 0 {name=RD18 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1450 0 1 {name=l91 lab=T19}
C {lab_pin.sym} 200 1510 0 1 {name=l92 lab=T18}
C {sg13g2_pr/rppd.sym} 520 1480 0 0 {name=RD19 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1450 0 1 {name=l93 lab=VREF}
C {lab_pin.sym} 520 1510 0 1 {name=l94 lab=T19}
C {sg13g2_pr/rppd.sym} 840 1480 0 0 {name=RD20 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1450 0 1 {name=l95 lab=T21}
C {lab_pin.sym} 840 1510 0 1 {name=l96 lab=VREF}
C {sg13g2_pr/rppd.sym} 1160 1480 0 0 {name=RD21 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1450 0 1 {name=l97 lab=T22}
C {lab_pin.sym} 1160 1510 0 1 {name=l98 lab=T21}
C {sg13g2_pr/rppd.sym} 1480 1480 0 0 {name=RD22 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1450 0 1 {name=l99 lab=T23}
C {lab_pin.sym} 1480 1510 0 1 {name=l100 lab=T22}
C {sg13g2_pr/rppd.sym} 1800 1480 0 0 {name=RD23 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1450 0 1 {name=l101 lab=T24}
C {lab_pin.sym} 1800 1510 0 1 {name=l102 lab=T23}
C {sg13g2_pr/rppd.sym} 2120 1480 0 0 {name=RD24 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1450 0 1 {name=l103 lab=T25}
C {lab_pin.sym} 2120 1510 0 1 {name=l104 lab=T24}
C {sg13g2_pr/rppd.sym} 2440 1480 0 0 {name=RD25 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1450 0 1 {name=l105 lab=T26}
C {lab_pin.sym} 2440 1510 0 1 {name=l106 lab=T25}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RD26 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l107 lab=T27}
C {lab_pin.sym} 200 1830 0 1 {name=l108 lab=T26}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=RD27 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l109 lab=T28}
C {lab_pin.sym} 520 1830 0 1 {name=l110 lab=T27}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=RD28 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1770 0 1 {name=l111 lab=T29}
C {lab_pin.sym} 840 1830 0 1 {name=l112 lab=T28}
C {sg13g2_pr/rppd.sym} 1160 1800 0 0 {name=RD29 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1770 0 1 {name=l113 lab=T30}
C {lab_pin.sym} 1160 1830 0 1 {name=l114 lab=T29}
C {sg13g2_pr/rppd.sym} 1480 1800 0 0 {name=RD30 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1770 0 1 {name=l115 lab=T31}
C {lab_pin.sym} 1480 1830 0 1 {name=l116 lab=T30}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RD31 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 1 {name=l117 lab=T32}
C {lab_pin.sym} 1800 1830 0 1 {name=l118 lab=T31}
C {sg13g2_pr/rppd.sym} 2120 1800 0 0 {name=RD32 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1770 0 1 {name=l119 lab=T33}
C {lab_pin.sym} 2120 1830 0 1 {name=l120 lab=T32}
C {sg13g2_pr/rppd.sym} 2440 1800 0 0 {name=RD33 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1770 0 1 {name=l121 lab=T34}
C {lab_pin.sym} 2440 1830 0 1 {name=l122 lab=T33}
C {sg13g2_pr/rppd.sym} 200 2120 0 0 {name=RD34 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2090 0 1 {name=l123 lab=T35}
C {lab_pin.sym} 200 2150 0 1 {name=l124 lab=T34}
C {sg13g2_pr/rppd.sym} 520 2120 0 0 {name=RD35 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2090 0 1 {name=l125 lab=T36}
C {lab_pin.sym} 520 2150 0 1 {name=l126 lab=T35}
C {sg13g2_pr/rppd.sym} 840 2120 0 0 {name=RD36 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2090 0 1 {name=l127 lab=T37}
C {lab_pin.sym} 840 2150 0 1 {name=l128 lab=T36}
C {sg13g2_pr/rppd.sym} 1160 2120 0 0 {name=RD37 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2090 0 1 {name=l129 lab=T38}
C {lab_pin.sym} 1160 2150 0 1 {name=l130 lab=T37}
C {sg13g2_pr/rppd.sym} 1480 2120 0 0 {name=RD38 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2090 0 1 {name=l131 lab=T39}
C {lab_pin.sym} 1480 2150 0 1 {name=l132 lab=T38}
C {sg13g2_pr/rppd.sym} 1800 2120 0 0 {name=RD39 w=0.5u l=58.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2090 0 1 {name=l133 lab=DT}
C {lab_pin.sym} 1800 2150 0 1 {name=l134 lab=T39}
C {sg13g2_pr/cap_cmim.sym} 2120 2120 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 2090 0 1 {name=l135 lab=VREF}
C {lab_pin.sym} 2120 2150 0 1 {name=l136 lab=VSS}
T {CREF 1 pF: 300 k x 1 pF, 0.5 MHz filter on VREF} 2060 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2120 0 0 {name=MPK l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 2090 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2460 2150 0 1 {name=l138 lab=KD}
C {lab_pin.sym} 2420 2120 0 0 {name=l139 lab=IB}
C {lab_pin.sym} 2460 2120 0 1 {name=l140 lab=VDDA}
T {MPK 4u/2u: 2 uA from the IB diode into MKD and RKR: KR = VCM + 2 uA x 25 k = VCM + 50 mV} 2380 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2440 0 0 {name=MKD l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l141 lab=KD}
C {lab_pin.sym} 220 2470 0 1 {name=l142 lab=KR}
C {lab_pin.sym} 180 2440 0 0 {name=l143 lab=KD}
C {lab_pin.sym} 220 2440 0 1 {name=l144 lab=VSS}
T {MKD/MKF 160u/1u: matched pair at 2 uA (weak inversion); MKF sources ~100 uA at the bias start with < 0.1 V more Vgs} 140 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 2440 0 0 {name=RKR w=0.5u l=48.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2410 0 1 {name=l145 lab=KR}
C {lab_pin.sym} 520 2470 0 1 {name=l146 lab=VCM}
T {RKR/RKF 25 k rppd, equal: 50 mV at 2 uA} 460 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2440 0 0 {name=MKF l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2410 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 860 2470 0 1 {name=l148 lab=VKICK}
C {lab_pin.sym} 820 2440 0 0 {name=l149 lab=KD}
C {lab_pin.sym} 860 2440 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/rppd.sym} 1160 2440 0 0 {name=RKF w=0.5u l=48.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2410 0 1 {name=l151 lab=VKICK}
C {lab_pin.sym} 1160 2470 0 1 {name=l152 lab=VCM}
C {capa.sym} 1480 2440 0 0 {name=CWKD m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1480 2410 0 1 {name=l153 lab=KD}
C {lab_pin.sym} 1480 2470 0 1 {name=l154 lab=VSS}
T {wire load} 1420 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2440 0 0 {name=AMT l=2u w=28u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2410 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 1820 2470 0 1 {name=l156 lab=ATS}
C {lab_pin.sym} 1780 2440 0 0 {name=l157 lab=IB}
C {lab_pin.sym} 1820 2440 0 1 {name=l158 lab=VDDA}
T {A: tail 14 uA (1u/2u = 0.5 uA units of the IB diode); pair 60u/1u deep weak inversion: gm1 sets Zout} 1740 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2440 0 0 {name=AM1 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2410 0 1 {name=l159 lab=ATS}
C {lab_pin.sym} 2140 2470 0 1 {name=l160 lab=AFL}
C {lab_pin.sym} 2100 2440 0 0 {name=l161 lab=VCMS}
C {lab_pin.sym} 2140 2440 0 1 {name=l162 lab=ATS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2440 0 0 {name=AM2 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 2410 0 1 {name=l163 lab=ATS}
C {lab_pin.sym} 2460 2470 0 1 {name=l164 lab=AFR}
C {lab_pin.sym} 2420 2440 0 0 {name=l165 lab=VREF}
C {lab_pin.sym} 2460 2440 0 1 {name=l166 lab=ATS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2760 0 0 {name=AMSL l=2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2730 0 1 {name=l167 lab=AFL}
C {lab_pin.sym} 220 2790 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 180 2760 0 0 {name=l169 lab=VBN}
C {lab_pin.sym} 220 2760 0 1 {name=l170 lab=VSS}
T {sinks 9 uA (1u/2u = 1 uA); branches 2 uA: cascodes 6u/1u, PMOS loads 12u/2u + cascodes 6u/1u} 140 2805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2760 0 0 {name=AMSR l=2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2730 0 1 {name=l171 lab=AFR}
C {lab_pin.sym} 540 2790 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 500 2760 0 0 {name=l173 lab=VBN}
C {lab_pin.sym} 540 2760 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2760 0 0 {name=AMCL l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2730 0 1 {name=l175 lab=AXL}
C {lab_pin.sym} 860 2790 0 1 {name=l176 lab=AFL}
C {lab_pin.sym} 820 2760 0 0 {name=l177 lab=VBNC}
C {lab_pin.sym} 860 2760 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 2760 0 0 {name=AMCR l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2730 0 1 {name=l179 lab=AB}
C {lab_pin.sym} 1180 2790 0 1 {name=l180 lab=AFR}
C {lab_pin.sym} 1140 2760 0 0 {name=l181 lab=VBNC}
C {lab_pin.sym} 1180 2760 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2760 0 0 {name=AMLL l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2730 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 1500 2790 0 1 {name=l184 lab=AYL}
C {lab_pin.sym} 1460 2760 0 0 {name=l185 lab=AXL}
C {lab_pin.sym} 1500 2760 0 1 {name=l186 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2760 0 0 {name=AMLR l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2730 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 1820 2790 0 1 {name=l188 lab=AYR}
C {lab_pin.sym} 1780 2760 0 0 {name=l189 lab=AXL}
C {lab_pin.sym} 1820 2760 0 1 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2760 0 0 {name=AMKL l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2730 0 1 {name=l191 lab=AYL}
C {lab_pin.sym} 2140 2790 0 1 {name=l192 lab=AXL}
C {lab_pin.sym} 2100 2760 0 0 {name=l193 lab=VBPC}
C {lab_pin.sym} 2140 2760 0 1 {name=l194 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2760 0 0 {name=AMKR l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 2730 0 1 {name=l195 lab=AYR}
C {lab_pin.sym} 2460 2790 0 1 {name=l196 lab=AA}
C {lab_pin.sym} 2420 2760 0 0 {name=l197 lab=VBPC}
C {lab_pin.sym} 2460 2760 0 1 {name=l198 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3080 0 0 {name=AMFP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3050 0 1 {name=l199 lab=AA}
C {lab_pin.sym} 220 3110 0 1 {name=l200 lab=AB}
C {lab_pin.sym} 180 3080 0 0 {name=l201 lab=AVBPAB}
C {lab_pin.sym} 220 3080 0 1 {name=l202 lab=VDDA}
T {MFP/MFN 4u/1u, 2u/1u: floating control; stacks of 1 uA repeat them over output replicas} 140 3125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3080 0 0 {name=AMFN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3050 0 1 {name=l203 lab=AA}
C {lab_pin.sym} 540 3110 0 1 {name=l204 lab=AB}
C {lab_pin.sym} 500 3080 0 0 {name=l205 lab=AVBNAB}
C {lab_pin.sym} 540 3080 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3080 0 0 {name=AMQP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3050 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 860 3110 0 1 {name=l208 lab=AVBNAB}
C {lab_pin.sym} 820 3080 0 0 {name=l209 lab=IB}
C {lab_pin.sym} 860 3080 0 1 {name=l210 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 3080 0 0 {name=AMRN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3050 0 1 {name=l211 lab=AVBNAB}
C {lab_pin.sym} 1180 3110 0 1 {name=l212 lab=ARN}
C {lab_pin.sym} 1140 3080 0 0 {name=l213 lab=AVBNAB}
C {lab_pin.sym} 1180 3080 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 3080 0 0 {name=AMRN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3050 0 1 {name=l215 lab=ARN}
C {lab_pin.sym} 1500 3110 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1460 3080 0 0 {name=l217 lab=ARN}
C {lab_pin.sym} 1500 3080 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3080 0 0 {name=AMRP2 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3050 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 1820 3110 0 1 {name=l220 lab=ARP}
C {lab_pin.sym} 1780 3080 0 0 {name=l221 lab=ARP}
C {lab_pin.sym} 1820 3080 0 1 {name=l222 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 3080 0 0 {name=AMRP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 3050 0 1 {name=l223 lab=ARP}
C {lab_pin.sym} 2140 3110 0 1 {name=l224 lab=AVBPAB}
C {lab_pin.sym} 2100 3080 0 0 {name=l225 lab=AVBPAB}
C {lab_pin.sym} 2140 3080 0 1 {name=l226 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 3080 0 0 {name=AMQN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 3050 0 1 {name=l227 lab=AVBPAB}
C {lab_pin.sym} 2460 3110 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 2420 3080 0 0 {name=l229 lab=VBN}
C {lab_pin.sym} 2460 3080 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3400 0 0 {name=AMOP l=0.5u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l231 lab=ASP}
C {lab_pin.sym} 220 3430 0 1 {name=l232 lab=VCM}
C {lab_pin.sym} 180 3400 0 0 {name=l233 lab=AA}
C {lab_pin.sym} 220 3400 0 1 {name=l234 lab=VDDA}
T {MOP/MON 36u/0.5u, 20u/0.5u: class AB, 10 uA quiescent; EN/ENB switches at their sources} 140 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3400 0 0 {name=AMON l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l235 lab=VCM}
C {lab_pin.sym} 540 3430 0 1 {name=l236 lab=ASN}
C {lab_pin.sym} 500 3400 0 0 {name=l237 lab=AB}
C {lab_pin.sym} 540 3400 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3400 0 0 {name=AMWP l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 860 3430 0 1 {name=l240 lab=ASP}
C {lab_pin.sym} 820 3400 0 0 {name=l241 lab=ENB}
C {lab_pin.sym} 860 3400 0 1 {name=l242 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 3400 0 0 {name=AMWN l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3370 0 1 {name=l243 lab=ASN}
C {lab_pin.sym} 1180 3430 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1140 3400 0 0 {name=l245 lab=EN}
C {lab_pin.sym} 1180 3400 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 3400 0 0 {name=ACCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 3370 0 1 {name=l247 lab=AA}
C {lab_pin.sym} 1480 3430 0 1 {name=l248 lab=VCM}
T {CCP 1 pF output to A, CCN 1 pF output to FR (Miller on the PMOS side, current buffer (cascode source) on the NMOS side)} 1420 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3400 0 0 {name=ACCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3370 0 1 {name=l249 lab=AFR}
C {lab_pin.sym} 1800 3430 0 1 {name=l250 lab=VCM}
C {capa.sym} 2120 3400 0 0 {name=CWAA m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2120 3370 0 1 {name=l251 lab=AA}
C {lab_pin.sym} 2120 3430 0 1 {name=l252 lab=VSS}
T {wire load} 2060 3445 0 0 0.15 0.15 {}
C {capa.sym} 2440 3400 0 0 {name=CWAB m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2440 3370 0 1 {name=l253 lab=AB}
C {lab_pin.sym} 2440 3430 0 1 {name=l254 lab=VSS}
T {wire load} 2380 3445 0 0 0.15 0.15 {}
C {capa.sym} 200 3720 0 0 {name=CWAXL m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 200 3690 0 1 {name=l255 lab=AXL}
C {lab_pin.sym} 200 3750 0 1 {name=l256 lab=VSS}
T {wire load} 140 3765 0 0 0.15 0.15 {}
C {capa.sym} 520 3720 0 0 {name=CWAFL m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 520 3690 0 1 {name=l257 lab=AFL}
C {lab_pin.sym} 520 3750 0 1 {name=l258 lab=VSS}
T {wire load} 460 3765 0 0 0.15 0.15 {}
C {capa.sym} 840 3720 0 0 {name=CWAFR m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 840 3690 0 1 {name=l259 lab=AFR}
C {lab_pin.sym} 840 3750 0 1 {name=l260 lab=VSS}
T {wire load} 780 3765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 3720 0 0 {name=OMT l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3690 0 1 {name=l261 lab=VDDA}
C {lab_pin.sym} 1180 3750 0 1 {name=l262 lab=OTS}
C {lab_pin.sym} 1140 3720 0 0 {name=l263 lab=IB}
C {lab_pin.sym} 1180 3720 0 1 {name=l264 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 3720 0 0 {name=OM1 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3690 0 1 {name=l265 lab=OTS}
C {lab_pin.sym} 1500 3750 0 1 {name=l266 lab=OFL}
C {lab_pin.sym} 1460 3720 0 0 {name=l267 lab=VCMOS}
C {lab_pin.sym} 1500 3720 0 1 {name=l268 lab=OTS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3720 0 0 {name=OM2 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3690 0 1 {name=l269 lab=OTS}
C {lab_pin.sym} 1820 3750 0 1 {name=l270 lab=OFR}
C {lab_pin.sym} 1780 3720 0 0 {name=l271 lab=VREF}
C {lab_pin.sym} 1820 3720 0 1 {name=l272 lab=OTS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3720 0 0 {name=OMSL l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3690 0 1 {name=l273 lab=OFL}
C {lab_pin.sym} 2140 3750 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 2100 3720 0 0 {name=l275 lab=VBN}
C {lab_pin.sym} 2140 3720 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 3720 0 0 {name=OMSR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 3690 0 1 {name=l277 lab=OFR}
C {lab_pin.sym} 2460 3750 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 2420 3720 0 0 {name=l279 lab=VBN}
C {lab_pin.sym} 2460 3720 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4040 0 0 {name=OMCL l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4010 0 1 {name=l281 lab=OXL}
C {lab_pin.sym} 220 4070 0 1 {name=l282 lab=OFL}
C {lab_pin.sym} 180 4040 0 0 {name=l283 lab=VBNC}
C {lab_pin.sym} 220 4040 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4040 0 0 {name=OMCR l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4010 0 1 {name=l285 lab=OB}
C {lab_pin.sym} 540 4070 0 1 {name=l286 lab=OFR}
C {lab_pin.sym} 500 4040 0 0 {name=l287 lab=VBNC}
C {lab_pin.sym} 540 4040 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4040 0 0 {name=OMLL l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4010 0 1 {name=l289 lab=VDDA}
C {lab_pin.sym} 860 4070 0 1 {name=l290 lab=OYL}
C {lab_pin.sym} 820 4040 0 0 {name=l291 lab=OXL}
C {lab_pin.sym} 860 4040 0 1 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 4040 0 0 {name=OMLR l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4010 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 1180 4070 0 1 {name=l294 lab=OYR}
C {lab_pin.sym} 1140 4040 0 0 {name=l295 lab=OXL}
C {lab_pin.sym} 1180 4040 0 1 {name=l296 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 4040 0 0 {name=OMKL l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4010 0 1 {name=l297 lab=OYL}
C {lab_pin.sym} 1500 4070 0 1 {name=l298 lab=OXL}
C {lab_pin.sym} 1460 4040 0 0 {name=l299 lab=VBPC}
C {lab_pin.sym} 1500 4040 0 1 {name=l300 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 4040 0 0 {name=OMKR l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4010 0 1 {name=l301 lab=OYR}
C {lab_pin.sym} 1820 4070 0 1 {name=l302 lab=OA}
C {lab_pin.sym} 1780 4040 0 0 {name=l303 lab=VBPC}
C {lab_pin.sym} 1820 4040 0 1 {name=l304 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 4040 0 0 {name=OMFP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 4010 0 1 {name=l305 lab=OA}
C {lab_pin.sym} 2140 4070 0 1 {name=l306 lab=OB}
C {lab_pin.sym} 2100 4040 0 0 {name=l307 lab=OVBPAB}
C {lab_pin.sym} 2140 4040 0 1 {name=l308 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 4040 0 0 {name=OMFN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 4010 0 1 {name=l309 lab=OA}
C {lab_pin.sym} 2460 4070 0 1 {name=l310 lab=OB}
C {lab_pin.sym} 2420 4040 0 0 {name=l311 lab=OVBNAB}
C {lab_pin.sym} 2460 4040 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4360 0 0 {name=OMQP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4330 0 1 {name=l313 lab=VDDA}
C {lab_pin.sym} 220 4390 0 1 {name=l314 lab=OVBNAB}
C {lab_pin.sym} 180 4360 0 0 {name=l315 lab=IB}
C {lab_pin.sym} 220 4360 0 1 {name=l316 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4360 0 0 {name=OMRN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4330 0 1 {name=l317 lab=OVBNAB}
C {lab_pin.sym} 540 4390 0 1 {name=l318 lab=ORN}
C {lab_pin.sym} 500 4360 0 0 {name=l319 lab=OVBNAB}
C {lab_pin.sym} 540 4360 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4360 0 0 {name=OMRN2 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4330 0 1 {name=l321 lab=ORN}
C {lab_pin.sym} 860 4390 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 820 4360 0 0 {name=l323 lab=ORN}
C {lab_pin.sym} 860 4360 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 4360 0 0 {name=OMRP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4330 0 1 {name=l325 lab=VDDA}
C {lab_pin.sym} 1180 4390 0 1 {name=l326 lab=ORP}
C {lab_pin.sym} 1140 4360 0 0 {name=l327 lab=ORP}
C {lab_pin.sym} 1180 4360 0 1 {name=l328 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 4360 0 0 {name=OMRP1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4330 0 1 {name=l329 lab=ORP}
C {lab_pin.sym} 1500 4390 0 1 {name=l330 lab=OVBPAB}
C {lab_pin.sym} 1460 4360 0 0 {name=l331 lab=OVBPAB}
C {lab_pin.sym} 1500 4360 0 1 {name=l332 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4360 0 0 {name=OMQN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4330 0 1 {name=l333 lab=OVBPAB}
C {lab_pin.sym} 1820 4390 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 1780 4360 0 0 {name=l335 lab=VBN}
C {lab_pin.sym} 1820 4360 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 4360 0 0 {name=OMOP l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 4330 0 1 {name=l337 lab=OSP}
C {lab_pin.sym} 2140 4390 0 1 {name=l338 lab=VCMO}
C {lab_pin.sym} 2100 4360 0 0 {name=l339 lab=OA}
C {lab_pin.sym} 2140 4360 0 1 {name=l340 lab=VDDA}
T {MOP/MON 16u/0.5u, 10u/0.5u: class AB, 8 uA quiescent; EN/ENB switches at their sources} 2060 4405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 4360 0 0 {name=OMON l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 4330 0 1 {name=l341 lab=VCMO}
C {lab_pin.sym} 2460 4390 0 1 {name=l342 lab=OSN}
C {lab_pin.sym} 2420 4360 0 0 {name=l343 lab=OB}
C {lab_pin.sym} 2460 4360 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4680 0 0 {name=OMWP l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4650 0 1 {name=l345 lab=VDDA}
C {lab_pin.sym} 220 4710 0 1 {name=l346 lab=OSP}
C {lab_pin.sym} 180 4680 0 0 {name=l347 lab=ENB}
C {lab_pin.sym} 220 4680 0 1 {name=l348 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4680 0 0 {name=OMWN l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4650 0 1 {name=l349 lab=OSN}
C {lab_pin.sym} 540 4710 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 500 4680 0 0 {name=l351 lab=EN}
C {lab_pin.sym} 540 4680 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 4680 0 0 {name=OCCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4650 0 1 {name=l353 lab=OYR}
C {lab_pin.sym} 840 4710 0 1 {name=l354 lab=VCMO}
T {CCP 1 pF output to YR, CCN 1 pF output to FR (current-buffer compensation into both cascode sources: Zout ~ 1/gm1)} 780 4725 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 4680 0 0 {name=OCCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 4650 0 1 {name=l355 lab=OFR}
C {lab_pin.sym} 1160 4710 0 1 {name=l356 lab=VCMO}
C {capa.sym} 1480 4680 0 0 {name=CWOA m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1480 4650 0 1 {name=l357 lab=OA}
C {lab_pin.sym} 1480 4710 0 1 {name=l358 lab=VSS}
T {wire load} 1420 4725 0 0 0.15 0.15 {}
C {capa.sym} 1800 4680 0 0 {name=CWOB m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 1800 4650 0 1 {name=l359 lab=OB}
C {lab_pin.sym} 1800 4710 0 1 {name=l360 lab=VSS}
T {wire load} 1740 4725 0 0 0.15 0.15 {}
C {capa.sym} 2120 4680 0 0 {name=CWOXL m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2120 4650 0 1 {name=l361 lab=OXL}
C {lab_pin.sym} 2120 4710 0 1 {name=l362 lab=VSS}
T {wire load} 2060 4725 0 0 0.15 0.15 {}
C {capa.sym} 2440 4680 0 0 {name=CWOFL m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2440 4650 0 1 {name=l363 lab=OFL}
C {lab_pin.sym} 2440 4710 0 1 {name=l364 lab=VSS}
T {wire load} 2380 4725 0 0 0.15 0.15 {}
C {capa.sym} 200 5000 0 0 {name=CWOFR m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 200 4970 0 1 {name=l365 lab=OFR}
C {lab_pin.sym} 200 5030 0 1 {name=l366 lab=VSS}
T {wire load} 140 5045 0 0 0.15 0.15 {}
