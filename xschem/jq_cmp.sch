v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_cmp: window comparator, AMP_LO at VPK > 0.9 AREF, AMP_HI at VPK > 1.1 AREF} -400 -200 0 0 0.3 0.3 {}
T {The whole cell runs from VH = VDDA - RH x 12.5 uA = VDDA - 0.45 V: outputs are X (0 / VH), and no} -400 -170 0 0 0.2 0.2 {}
T {device spans more than VH <= 3.3 V. AREF feeds a 70-unit rppd string (10 k each, 0.57 uA, 0.57 mV shift} -400 -145 0 0 0.2 0.2 {}
T {in the 1 k source); taps T62/T63/T64 = 0.886/0.900/0.914 AREF. LO compares VPK with T63 (T62 once high).} -400 -120 0 0 0.2 0.2 {}
T {HI is a differential-difference pair: (VPK - AREF) + (T - AREF) = 0 gives VPK = 2 AREF - T = 1.1 AREF} -400 -95 0 0 0.2 0.2 {}
T {exactly for matched pairs, whatever their gm; T63 -> T64 once high. Hysteresis 1.43 % of AREF, ratiometric.} -400 -70 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 120 0 0 {name=p3 lab=VPK}
C {ipin.sym} -600 160 0 0 {name=p4 lab=AREF}
C {opin.sym} -600 200 0 0 {name=p5 lab=AMP_LO}
C {opin.sym} -600 240 0 0 {name=p6 lab=AMP_HI}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RH w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 200 230 0 1 {name=l2 lab=VH}
T {RH 36 k rppd: 12.5 uA -> 0.45 V below VDDA (X high 2.55..3.15 V)} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CH model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l3 lab=VH}
C {lab_pin.sym} 520 230 0 1 {name=l4 lab=VSS}
T {CH 1 pF: holds VH through output edges (90 fC, < 0.1 V)} 460 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MPB l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l5 lab=VH}
C {lab_pin.sym} 860 230 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 820 200 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 860 200 0 1 {name=l8 lab=VH}
T {MPB 20u/2u: IB diode, 10 uA, Vsg 0.9 V} 780 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=CB model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l9 lab=VH}
C {lab_pin.sym} 1160 230 0 1 {name=l10 lab=IB}
T {CB 0.3 pF VH to IB: mirror gates follow VH dips at output edges} 1100 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 200 0 0 {name=MTL l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l11 lab=VH}
C {lab_pin.sym} 1500 230 0 1 {name=l12 lab=TL}
C {lab_pin.sym} 1460 200 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 1500 200 0 1 {name=l14 lab=VH}
T {MT* 4u/8u: 0.5 uA tails, 32 um2 so the HI tails match to 0.8 %} 1420 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MTA l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l15 lab=VH}
C {lab_pin.sym} 1820 230 0 1 {name=l16 lab=TA}
C {lab_pin.sym} 1780 200 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1820 200 0 1 {name=l18 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 200 0 0 {name=MTB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l19 lab=VH}
C {lab_pin.sym} 2140 230 0 1 {name=l20 lab=TB}
C {lab_pin.sym} 2100 200 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 2140 200 0 1 {name=l22 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 200 0 0 {name=MSL l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l23 lab=VH}
C {lab_pin.sym} 2460 230 0 1 {name=l24 lab=O2L}
C {lab_pin.sym} 2420 200 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 2460 200 0 1 {name=l26 lab=VH}
T {MS* 4u/8u: 0.5 uA second-stage loads} 2380 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MSH l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l27 lab=VH}
C {lab_pin.sym} 220 550 0 1 {name=l28 lab=O2H}
C {lab_pin.sym} 180 520 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 220 520 0 1 {name=l30 lab=VH}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RD0 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 1 {name=l31 lab=T1}
C {lab_pin.sym} 520 550 0 1 {name=l32 lab=VSS}
T {RD* 10 k rppd units, 70 in series: unit ratios set the thresholds} 460 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RD1 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 490 0 1 {name=l33 lab=T2}
C {lab_pin.sym} 840 550 0 1 {name=l34 lab=T1}
C {sg13g2_pr/rppd.sym} 1160 520 0 0 {name=RD2 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 490 0 1 {name=l35 lab=T3}
C {lab_pin.sym} 1160 550 0 1 {name=l36 lab=T2}
C {sg13g2_pr/rppd.sym} 1480 520 0 0 {name=RD3 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 490 0 1 {name=l37 lab=T4}
C {lab_pin.sym} 1480 550 0 1 {name=l38 lab=T3}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=RD4 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l39 lab=T5}
C {lab_pin.sym} 1800 550 0 1 {name=l40 lab=T4}
C {sg13g2_pr/rppd.sym} 2120 520 0 0 {name=RD5 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 490 0 1 {name=l41 lab=T6}
C {lab_pin.sym} 2120 550 0 1 {name=l42 lab=T5}
C {sg13g2_pr/rppd.sym} 2440 520 0 0 {name=RD6 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 490 0 1 {name=l43 lab=T7}
C {lab_pin.sym} 2440 550 0 1 {name=l44 lab=T6}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=RD7 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 810 0 1 {name=l45 lab=T8}
C {lab_pin.sym} 200 870 0 1 {name=l46 lab=T7}
C {sg13g2_pr/rppd.sym} 520 840 0 0 {name=RD8 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 810 0 1 {name=l47 lab=T9}
C {lab_pin.sym} 520 870 0 1 {name=l48 lab=T8}
C {sg13g2_pr/rppd.sym} 840 840 0 0 {name=RD9 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 810 0 1 {name=l49 lab=T10}
C {lab_pin.sym} 840 870 0 1 {name=l50 lab=T9}
C {sg13g2_pr/rppd.sym} 1160 840 0 0 {name=RD10 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 810 0 1 {name=l51 lab=T11}
C {lab_pin.sym} 1160 870 0 1 {name=l52 lab=T10}
C {sg13g2_pr/rppd.sym} 1480 840 0 0 {name=RD11 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 810 0 1 {name=l53 lab=T12}
C {lab_pin.sym} 1480 870 0 1 {name=l54 lab=T11}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=RD12 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 1 {name=l55 lab=T13}
C {lab_pin.sym} 1800 870 0 1 {name=l56 lab=T12}
C {sg13g2_pr/rppd.sym} 2120 840 0 0 {name=RD13 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 810 0 1 {name=l57 lab=T14}
C {lab_pin.sym} 2120 870 0 1 {name=l58 lab=T13}
C {sg13g2_pr/rppd.sym} 2440 840 0 0 {name=RD14 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 810 0 1 {name=l59 lab=T15}
C {lab_pin.sym} 2440 870 0 1 {name=l60 lab=T14}
C {sg13g2_pr/rppd.sym} 200 1160 0 0 {name=RD15 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1130 0 1 {name=l61 lab=T16}
C {lab_pin.sym} 200 1190 0 1 {name=l62 lab=T15}
C {sg13g2_pr/rppd.sym} 520 1160 0 0 {name=RD16 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1130 0 1 {name=l63 lab=T17}
C {lab_pin.sym} 520 1190 0 1 {name=l64 lab=T16}
C {sg13g2_pr/rppd.sym} 840 1160 0 0 {name=RD17 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1130 0 1 {name=l65 lab=T18}
C {lab_pin.sym} 840 1190 0 1 {name=l66 lab=T17}
C {sg13g2_pr/rppd.sym} 1160 1160 0 0 {name=RD18 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1130 0 1 {name=l67 lab=T19}
C {lab_pin.sym} 1160 1190 0 1 {name=l68 lab=T18}
C {sg13g2_pr/rppd.sym} 1480 1160 0 0 {name=RD19 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1130 0 1 {name=l69 lab=T20}
C {lab_pin.sym} 1480 1190 0 1 {name=l70 lab=T19}
C {sg13g2_pr/rppd.sym} 1800 1160 0 0 {name=RD20 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1130 0 1 {name=l71 lab=T21}
C {lab_pin.sym} 1800 1190 0 1 {name=l72 lab=T20}
C {sg13g2_pr/rppd.sym} 2120 1160 0 0 {name=RD21 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1130 0 1 {name=l73 lab=T22}
C {lab_pin.sym} 2120 1190 0 1 {name=l74 lab=T21}
C {sg13g2_pr/rppd.sym} 2440 1160 0 0 {name=RD22 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1130 0 1 {name=l75 lab=T23}
C {lab_pin.sym} 2440 1190 0 1 {name=l76 lab=T22}
C {sg13g2_pr/rppd.sym} 200 1480 0 0 {name=RD23 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1450 0 1 {name=l77 lab=T24}
C {lab_pin.sym} 200 1510 0 1 {name=l78 lab=T23}
C {sg13g2_pr/rppd.sym} 520 1480 0 0 {name=RD24 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1450 0 1 {name=l79 lab=T25}
C {lab_pin.sym} 520 1510 0 1 {name=l80 lab=T24}
C {sg13g2_pr/rppd.sym} 840 1480 0 0 {name=RD25 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1450 0 1 {name=l81 lab=T26}
C {lab_pin.sym} 840 1510 0 1 {name=l82 lab=T25}
C {sg13g2_pr/rppd.sym} 1160 1480 0 0 {name=RD26 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1450 0 1 {name=l83 lab=T27}
C {lab_pin.sym} 1160 1510 0 1 {name=l84 lab=T26}
C {sg13g2_pr/rppd.sym} 1480 1480 0 0 {name=RD27 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1450 0 1 {name=l85 lab=T28}
C {lab_pin.sym} 1480 1510 0 1 {name=l86 lab=T27}
C {sg13g2_pr/rppd.sym} 1800 1480 0 0 {name=RD28 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1450 0 1 {name=l87 lab=T29}
C {lab_pin.sym} 1800 1510 0 1 {name=l88 lab=T28}
C {sg13g2_pr/rppd.sym} 2120 1480 0 0 {name=RD29 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1450 0 1 {name=l89 lab=T30}
C {lab_pin.sym} 2120 1510 0 1 {name=l90 lab=T29}
C {sg13g2_pr/rppd.sym} 2440 1480 0 0 {name=RD30 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1450 0 1 {name=l91 lab=T31}
C {lab_pin.sym} 2440 1510 0 1 {name=l92 lab=T30}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RD31 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 1 {name=l93 lab=T32}
C {lab_pin.sym} 200 1830 0 1 {name=l94 lab=T31}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=RD32 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l95 lab=T33}
C {lab_pin.sym} 520 1830 0 1 {name=l96 lab=T32}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=RD33 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1770 0 1 {name=l97 lab=T34}
C {lab_pin.sym} 840 1830 0 1 {name=l98 lab=T33}
C {sg13g2_pr/rppd.sym} 1160 1800 0 0 {name=RD34 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1770 0 1 {name=l99 lab=T35}
C {lab_pin.sym} 1160 1830 0 1 {name=l100 lab=T34}
C {sg13g2_pr/rppd.sym} 1480 1800 0 0 {name=RD35 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1770 0 1 {name=l101 lab=T36}
C {lab_pin.sym} 1480 1830 0 1 {name=l102 lab=T35}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RD36 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 1 {name=l103 lab=T37}
C {lab_pin.sym} 1800 1830 0 1 {name=l104 lab=T36}
C {sg13g2_pr/rppd.sym} 2120 1800 0 0 {name=RD37 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1770 0 1 {name=l105 lab=T38}
C {lab_pin.sym} 2120 1830 0 1 {name=l106 lab=T37}
C {sg13g2_pr/rppd.sym} 2440 1800 0 0 {name=RD38 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1770 0 1 {name=l107 lab=T39}
C {lab_pin.sym} 2440 1830 0 1 {name=l108 lab=T38}
C {sg13g2_pr/rppd.sym} 200 2120 0 0 {name=RD39 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2090 0 1 {name=l109 lab=T40}
C {lab_pin.sym} 200 2150 0 1 {name=l110 lab=T39}
C {sg13g2_pr/rppd.sym} 520 2120 0 0 {name=RD40 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2090 0 1 {name=l111 lab=T41}
C {lab_pin.sym} 520 2150 0 1 {name=l112 lab=T40}
C {sg13g2_pr/rppd.sym} 840 2120 0 0 {name=RD41 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2090 0 1 {name=l113 lab=T42}
C {lab_pin.sym} 840 2150 0 1 {name=l114 lab=T41}
C {sg13g2_pr/rppd.sym} 1160 2120 0 0 {name=RD42 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2090 0 1 {name=l115 lab=T43}
C {lab_pin.sym} 1160 2150 0 1 {name=l116 lab=T42}
C {sg13g2_pr/rppd.sym} 1480 2120 0 0 {name=RD43 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2090 0 1 {name=l117 lab=T44}
C {lab_pin.sym} 1480 2150 0 1 {name=l118 lab=T43}
C {sg13g2_pr/rppd.sym} 1800 2120 0 0 {name=RD44 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2090 0 1 {name=l119 lab=T45}
C {lab_pin.sym} 1800 2150 0 1 {name=l120 lab=T44}
C {sg13g2_pr/rppd.sym} 2120 2120 0 0 {name=RD45 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2090 0 1 {name=l121 lab=T46}
C {lab_pin.sym} 2120 2150 0 1 {name=l122 lab=T45}
C {sg13g2_pr/rppd.sym} 2440 2120 0 0 {name=RD46 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 2090 0 1 {name=l123 lab=T47}
C {lab_pin.sym} 2440 2150 0 1 {name=l124 lab=T46}
C {sg13g2_pr/rppd.sym} 200 2440 0 0 {name=RD47 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2410 0 1 {name=l125 lab=T48}
C {lab_pin.sym} 200 2470 0 1 {name=l126 lab=T47}
C {sg13g2_pr/rppd.sym} 520 2440 0 0 {name=RD48 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2410 0 1 {name=l127 lab=T49}
C {lab_pin.sym} 520 2470 0 1 {name=l128 lab=T48}
C {sg13g2_pr/rppd.sym} 840 2440 0 0 {name=RD49 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2410 0 1 {name=l129 lab=T50}
C {lab_pin.sym} 840 2470 0 1 {name=l130 lab=T49}
C {sg13g2_pr/rppd.sym} 1160 2440 0 0 {name=RD50 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2410 0 1 {name=l131 lab=T51}
C {lab_pin.sym} 1160 2470 0 1 {name=l132 lab=T50}
C {sg13g2_pr/rppd.sym} 1480 2440 0 0 {name=RD51 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2410 0 1 {name=l133 lab=T52}
C {lab_pin.sym} 1480 2470 0 1 {name=l134 lab=T51}
C {sg13g2_pr/rppd.sym} 1800 2440 0 0 {name=RD52 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2410 0 1 {name=l135 lab=T53}
C {lab_pin.sym} 1800 2470 0 1 {name=l136 lab=T52}
C {sg13g2_pr/rppd.sym} 2120 2440 0 0 {name=RD53 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2410 0 1 {name=l137 lab=T54}
C {lab_pin.sym} 2120 2470 0 1 {name=l138 lab=T53}
C {sg13g2_pr/rppd.sym} 2440 2440 0 0 {name=RD54 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 2410 0 1 {name=l139 lab=T55}
C {lab_pin.sym} 2440 2470 0 1 {name=l140 lab=T54}
C {sg13g2_pr/rppd.sym} 200 2760 0 0 {name=RD55 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2730 0 1 {name=l141 lab=T56}
C {lab_pin.sym} 200 2790 0 1 {name=l142 lab=T55}
C {sg13g2_pr/rppd.sym} 520 2760 0 0 {name=RD56 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2730 0 1 {name=l143 lab=T57}
C {lab_pin.sym} 520 2790 0 1 {name=l144 lab=T56}
C {sg13g2_pr/rppd.sym} 840 2760 0 0 {name=RD57 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2730 0 1 {name=l145 lab=T58}
C {lab_pin.sym} 840 2790 0 1 {name=l146 lab=T57}
C {sg13g2_pr/rppd.sym} 1160 2760 0 0 {name=RD58 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2730 0 1 {name=l147 lab=T59}
C {lab_pin.sym} 1160 2790 0 1 {name=l148 lab=T58}
C {sg13g2_pr/rppd.sym} 1480 2760 0 0 {name=RD59 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2730 0 1 {name=l149 lab=T60}
C {lab_pin.sym} 1480 2790 0 1 {name=l150 lab=T59}
C {sg13g2_pr/rppd.sym} 1800 2760 0 0 {name=RD60 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2730 0 1 {name=l151 lab=T61}
C {lab_pin.sym} 1800 2790 0 1 {name=l152 lab=T60}
C {sg13g2_pr/rppd.sym} 2120 2760 0 0 {name=RD61 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2730 0 1 {name=l153 lab=T62}
C {lab_pin.sym} 2120 2790 0 1 {name=l154 lab=T61}
C {sg13g2_pr/rppd.sym} 2440 2760 0 0 {name=RD62 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 2730 0 1 {name=l155 lab=T63}
C {lab_pin.sym} 2440 2790 0 1 {name=l156 lab=T62}
C {sg13g2_pr/rppd.sym} 200 3080 0 0 {name=RD63 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3050 0 1 {name=l157 lab=T64}
C {lab_pin.sym} 200 3110 0 1 {name=l158 lab=T63}
C {sg13g2_pr/rppd.sym} 520 3080 0 0 {name=RD64 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3050 0 1 {name=l159 lab=T65}
C {lab_pin.sym} 520 3110 0 1 {name=l160 lab=T64}
C {sg13g2_pr/rppd.sym} 840 3080 0 0 {name=RD65 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3050 0 1 {name=l161 lab=T66}
C {lab_pin.sym} 840 3110 0 1 {name=l162 lab=T65}
C {sg13g2_pr/rppd.sym} 1160 3080 0 0 {name=RD66 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 3050 0 1 {name=l163 lab=T67}
C {lab_pin.sym} 1160 3110 0 1 {name=l164 lab=T66}
C {sg13g2_pr/rppd.sym} 1480 3080 0 0 {name=RD67 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 3050 0 1 {name=l165 lab=T68}
C {lab_pin.sym} 1480 3110 0 1 {name=l166 lab=T67}
C {sg13g2_pr/rppd.sym} 1800 3080 0 0 {name=RD68 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3050 0 1 {name=l167 lab=T69}
C {lab_pin.sym} 1800 3110 0 1 {name=l168 lab=T68}
C {sg13g2_pr/rppd.sym} 2120 3080 0 0 {name=RD69 w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 3050 0 1 {name=l169 lab=AREF}
C {lab_pin.sym} 2120 3110 0 1 {name=l170 lab=T69}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 3080 0 0 {name=M1L l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 3050 0 1 {name=l171 lab=TL}
C {lab_pin.sym} 2460 3110 0 1 {name=l172 lab=DL}
C {lab_pin.sym} 2420 3080 0 0 {name=l173 lab=VPK}
C {lab_pin.sym} 2460 3080 0 1 {name=l174 lab=TL}
T {M1*/M2*, MA*, MB* 4u/4u: weak inversion, 16 um2 (offset) with VPK at ~33 fF} 2380 3125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3400 0 0 {name=M2L l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l175 lab=TL}
C {lab_pin.sym} 220 3430 0 1 {name=l176 lab=OL}
C {lab_pin.sym} 180 3400 0 0 {name=l177 lab=INL}
C {lab_pin.sym} 220 3400 0 1 {name=l178 lab=TL}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3400 0 0 {name=M3L l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l179 lab=DL}
C {lab_pin.sym} 540 3430 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 500 3400 0 0 {name=l181 lab=DL}
C {lab_pin.sym} 540 3400 0 1 {name=l182 lab=VSS}
T {M3L/M4L 4u/8u: mirror load, 32 um2 (offset)} 460 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3400 0 0 {name=M4L l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 1 {name=l183 lab=OL}
C {lab_pin.sym} 860 3430 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 820 3400 0 0 {name=l185 lab=DL}
C {lab_pin.sym} 860 3400 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 3400 0 0 {name=M5L l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3370 0 1 {name=l187 lab=O2L}
C {lab_pin.sym} 1180 3430 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 1140 3400 0 0 {name=l189 lab=OL}
C {lab_pin.sym} 1180 3400 0 1 {name=l190 lab=VSS}
T {M5* 2u/2u: second stage at the mirror current density, 12 fF on OL/OH for speed} 1100 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 3400 0 0 {name=SL1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3370 0 1 {name=l191 lab=INL}
C {lab_pin.sym} 1500 3430 0 1 {name=l192 lab=T63}
C {lab_pin.sym} 1460 3400 0 0 {name=l193 lab=QBL}
C {lab_pin.sym} 1500 3400 0 1 {name=l194 lab=VSS}
T {S* 1u/0.5u: tap switches, gates from the output logic} 1420 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3400 0 0 {name=SL2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 1 {name=l195 lab=INL}
C {lab_pin.sym} 1820 3430 0 1 {name=l196 lab=T62}
C {lab_pin.sym} 1780 3400 0 0 {name=l197 lab=QL}
C {lab_pin.sym} 1820 3400 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3400 0 0 {name=SL3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3370 0 1 {name=l199 lab=INL}
C {lab_pin.sym} 2140 3430 0 1 {name=l200 lab=T63}
C {lab_pin.sym} 2100 3400 0 0 {name=l201 lab=VH}
C {lab_pin.sym} 2140 3400 0 1 {name=l202 lab=VSS}
T {SL3/SH3 0.3u/10u: 160 k keeps INL/INH on T63 at DC (no floating node); 0.07 mV error} 2060 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 3400 0 0 {name=MA1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 3370 0 1 {name=l203 lab=TA}
C {lab_pin.sym} 2460 3430 0 1 {name=l204 lab=DH}
C {lab_pin.sym} 2420 3400 0 0 {name=l205 lab=VPK}
C {lab_pin.sym} 2460 3400 0 1 {name=l206 lab=TA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3720 0 0 {name=MA2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3690 0 1 {name=l207 lab=TA}
C {lab_pin.sym} 220 3750 0 1 {name=l208 lab=OH}
C {lab_pin.sym} 180 3720 0 0 {name=l209 lab=AREF}
C {lab_pin.sym} 220 3720 0 1 {name=l210 lab=TA}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3720 0 0 {name=MB1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3690 0 1 {name=l211 lab=TB}
C {lab_pin.sym} 540 3750 0 1 {name=l212 lab=DH}
C {lab_pin.sym} 500 3720 0 0 {name=l213 lab=INH}
C {lab_pin.sym} 540 3720 0 1 {name=l214 lab=TB}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3720 0 0 {name=MB2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3690 0 1 {name=l215 lab=TB}
C {lab_pin.sym} 860 3750 0 1 {name=l216 lab=OH}
C {lab_pin.sym} 820 3720 0 0 {name=l217 lab=AREF}
C {lab_pin.sym} 860 3720 0 1 {name=l218 lab=TB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 3720 0 0 {name=M3H l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3690 0 1 {name=l219 lab=DH}
C {lab_pin.sym} 1180 3750 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1140 3720 0 0 {name=l221 lab=DH}
C {lab_pin.sym} 1180 3720 0 1 {name=l222 lab=VSS}
T {M3H/M4H 8u/8u: mirror load of both pairs (1 uA)} 1100 3765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 3720 0 0 {name=M4H l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3690 0 1 {name=l223 lab=OH}
C {lab_pin.sym} 1500 3750 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1460 3720 0 0 {name=l225 lab=DH}
C {lab_pin.sym} 1500 3720 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3720 0 0 {name=M5H l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3690 0 1 {name=l227 lab=O2H}
C {lab_pin.sym} 1820 3750 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1780 3720 0 0 {name=l229 lab=OH}
C {lab_pin.sym} 1820 3720 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 3720 0 0 {name=SH1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3690 0 1 {name=l231 lab=INH}
C {lab_pin.sym} 2140 3750 0 1 {name=l232 lab=T63}
C {lab_pin.sym} 2100 3720 0 0 {name=l233 lab=QBH}
C {lab_pin.sym} 2140 3720 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 3720 0 0 {name=SH2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 3690 0 1 {name=l235 lab=INH}
C {lab_pin.sym} 2460 3750 0 1 {name=l236 lab=T64}
C {lab_pin.sym} 2420 3720 0 0 {name=l237 lab=QH}
C {lab_pin.sym} 2460 3720 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4040 0 0 {name=SH3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4010 0 1 {name=l239 lab=INH}
C {lab_pin.sym} 220 4070 0 1 {name=l240 lab=T63}
C {lab_pin.sym} 180 4040 0 0 {name=l241 lab=VH}
C {lab_pin.sym} 220 4040 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4040 0 0 {name=MIAL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4010 0 1 {name=l243 lab=QL}
C {lab_pin.sym} 540 4070 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 500 4040 0 0 {name=l245 lab=O2L}
C {lab_pin.sym} 540 4040 0 1 {name=l246 lab=VSS}
T {MIA/MJA 0.5u/4u, 1u/4u: first inverter starved, crowbar < 3 uA as O2 crosses slowly} 460 4085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4040 0 0 {name=MJAL l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4010 0 1 {name=l247 lab=VH}
C {lab_pin.sym} 860 4070 0 1 {name=l248 lab=QL}
C {lab_pin.sym} 820 4040 0 0 {name=l249 lab=O2L}
C {lab_pin.sym} 860 4040 0 1 {name=l250 lab=VH}
T {MIB/MJB 0.5u/2u, 1u/2u; MIC/MJC 1u/1u, 2u/1u (20 fF in 10 ns): all starved, VH sees < 3 uA} 780 4085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 4040 0 0 {name=MIBL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4010 0 1 {name=l251 lab=QBL}
C {lab_pin.sym} 1180 4070 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 1140 4040 0 0 {name=l253 lab=QL}
C {lab_pin.sym} 1180 4040 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 4040 0 0 {name=MJBL l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4010 0 1 {name=l255 lab=VH}
C {lab_pin.sym} 1500 4070 0 1 {name=l256 lab=QBL}
C {lab_pin.sym} 1460 4040 0 0 {name=l257 lab=QL}
C {lab_pin.sym} 1500 4040 0 1 {name=l258 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4040 0 0 {name=MICL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4010 0 1 {name=l259 lab=AMP_LO}
C {lab_pin.sym} 1820 4070 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 1780 4040 0 0 {name=l261 lab=QBL}
C {lab_pin.sym} 1820 4040 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 4040 0 0 {name=MJCL l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 4010 0 1 {name=l263 lab=VH}
C {lab_pin.sym} 2140 4070 0 1 {name=l264 lab=AMP_LO}
C {lab_pin.sym} 2100 4040 0 0 {name=l265 lab=QBL}
C {lab_pin.sym} 2140 4040 0 1 {name=l266 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 4040 0 0 {name=MIAH l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 4010 0 1 {name=l267 lab=QH}
C {lab_pin.sym} 2460 4070 0 1 {name=l268 lab=VSS}
C {lab_pin.sym} 2420 4040 0 0 {name=l269 lab=O2H}
C {lab_pin.sym} 2460 4040 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4360 0 0 {name=MJAH l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4330 0 1 {name=l271 lab=VH}
C {lab_pin.sym} 220 4390 0 1 {name=l272 lab=QH}
C {lab_pin.sym} 180 4360 0 0 {name=l273 lab=O2H}
C {lab_pin.sym} 220 4360 0 1 {name=l274 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4360 0 0 {name=MIBH l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4330 0 1 {name=l275 lab=QBH}
C {lab_pin.sym} 540 4390 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} 500 4360 0 0 {name=l277 lab=QH}
C {lab_pin.sym} 540 4360 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4360 0 0 {name=MJBH l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4330 0 1 {name=l279 lab=VH}
C {lab_pin.sym} 860 4390 0 1 {name=l280 lab=QBH}
C {lab_pin.sym} 820 4360 0 0 {name=l281 lab=QH}
C {lab_pin.sym} 860 4360 0 1 {name=l282 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 4360 0 0 {name=MICH l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4330 0 1 {name=l283 lab=AMP_HI}
C {lab_pin.sym} 1180 4390 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 1140 4360 0 0 {name=l285 lab=QBH}
C {lab_pin.sym} 1180 4360 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 4360 0 0 {name=MJCH l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4330 0 1 {name=l287 lab=VH}
C {lab_pin.sym} 1500 4390 0 1 {name=l288 lab=AMP_HI}
C {lab_pin.sym} 1460 4360 0 0 {name=l289 lab=QBH}
C {lab_pin.sym} 1500 4360 0 1 {name=l290 lab=VH}
C {sg13g2_pr/cap_cmim.sym} 1800 4360 0 0 {name=CIL model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 4330 0 1 {name=l291 lab=INL}
C {lab_pin.sym} 1800 4390 0 1 {name=l292 lab=VSS}
T {CIL/CIH 0.1 pF: the switched tap nodes ride through switch edges} 1740 4405 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2120 4360 0 0 {name=CIH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 4330 0 1 {name=l293 lab=INH}
C {lab_pin.sym} 2120 4390 0 1 {name=l294 lab=VSS}
C {capa.sym} 2440 4360 0 0 {name=CW0 m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 2440 4330 0 1 {name=l295 lab=OL}
C {lab_pin.sym} 2440 4390 0 1 {name=l296 lab=VSS}
T {wire load} 2380 4405 0 0 0.15 0.15 {}
C {capa.sym} 200 4680 0 0 {name=CW1 m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 200 4650 0 1 {name=l297 lab=OH}
C {lab_pin.sym} 200 4710 0 1 {name=l298 lab=VSS}
T {wire load} 140 4725 0 0 0.15 0.15 {}
C {capa.sym} 520 4680 0 0 {name=CW2 m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 520 4650 0 1 {name=l299 lab=O2L}
C {lab_pin.sym} 520 4710 0 1 {name=l300 lab=VSS}
T {wire load} 460 4725 0 0 0.15 0.15 {}
C {capa.sym} 840 4680 0 0 {name=CW3 m=1 value=5f footprint=1206 device=polarized_capacitor}
C {lab_pin.sym} 840 4650 0 1 {name=l301 lab=O2H}
C {lab_pin.sym} 840 4710 0 1 {name=l302 lab=VSS}
T {wire load} 780 4725 0 0 0.15 0.15 {}
