v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 160 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -400 0 0 {name=p3 lab=IB}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=OUTI}
C {iopin.sym} 640 -400 0 0 {name=p5 lab=OUTQ}
C {iopin.sym} 800 -400 0 0 {name=p6 lab=IDIS}
C {iopin.sym} 960 -400 0 0 {name=p7 lab=VPK}
T {Bias: MB0 20u/2u (4 fingers) PMOS diode at IB, 10 uA, Vov ~0.15 V; MB1 one 2u finger = 1 uA into the NMOS diode MB2 2u/4u (NB)} -100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {Mean trackers (I: MA*, Q: MQ*): NMOS pair 4u/2u, tail 0.5 uA, into C_M 5 pF: slews 0.1 V/us (start-up ~16 us), +-38 mV triangle at 0.5 MHz, in quadrature with the peaks; follower MA6 4u/1u at 1 uA gives a low-impedance mean MO for the threshold resistors and closes the loop} -100 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=SA1}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MA2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l24 sig_type=std_logic lab=GM1}
C {lab_pin.sym} 220 290 0 1 {name=l25 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 220 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 290 0 1 {name=l29 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 380 260 0 0 {name=l30 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 420 260 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 290 0 1 {name=l33 sig_type=std_logic lab=GM1}
C {lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 620 260 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MA5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l36 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 820 290 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 260 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 260 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 260 0 0 {name=CM1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=l40 sig_type=std_logic lab=GM1}
C {lab_pin.sym} 1000 290 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MA6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l42 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1220 290 0 1 {name=l43 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 1180 260 0 0 {name=l44 sig_type=std_logic lab=GM1}
C {lab_pin.sym} 1220 260 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MA7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l46 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 1420 290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 260 0 0 {name=l48 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 260 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MQ1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l50 sig_type=std_logic lab=PQ1}
C {lab_pin.sym} 1620 290 0 1 {name=l51 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 1580 260 0 0 {name=l52 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1620 260 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=MQ2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l54 sig_type=std_logic lab=GM2}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 1780 260 0 0 {name=l56 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 1820 260 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=MQ3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 290 0 1 {name=l59 sig_type=std_logic lab=PQ1}
C {lab_pin.sym} 1980 260 0 0 {name=l60 sig_type=std_logic lab=PQ1}
C {lab_pin.sym} 2020 260 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 260 0 0 {name=MQ4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2220 290 0 1 {name=l63 sig_type=std_logic lab=GM2}
C {lab_pin.sym} 2180 260 0 0 {name=l64 sig_type=std_logic lab=PQ1}
C {lab_pin.sym} 2220 260 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 260 0 0 {name=MQ5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l66 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 2420 290 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 260 0 0 {name=l68 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2420 260 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 260 0 0 {name=CM2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 230 0 1 {name=l70 sig_type=std_logic lab=GM2}
C {lab_pin.sym} 2600 290 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 260 0 0 {name=MQ6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l72 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2820 290 0 1 {name=l73 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 2780 260 0 0 {name=l74 sig_type=std_logic lab=GM2}
C {lab_pin.sym} 2820 260 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 260 0 0 {name=MQ7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l76 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 3020 290 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 260 0 0 {name=l78 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3020 260 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {Hold: HG on C_H 0.15 pF (+ ~0.1 pF of devices) to VDDA; four matched copies MH 4u/2u with 300 kohm rhigh degeneration give I_H = 2 uA at 0.4 V (gm 3 uS, linear); C_H sets ripple 1.4 % at 0.5 MHz and the follow rate of a growing envelope (lag ~0.5 us at tau 1.3 us)} -100 430 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CH model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 550 0 1 {name=l81 sig_type=std_logic lab=HG}
C {sg13g2_pr/rhigh.sym} 200 520 0 0 {name=RS1 w=1u l=212u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 550 0 1 {name=l83 sig_type=std_logic lab=RS1}
C {sg13g2_pr/rhigh.sym} 400 520 0 0 {name=RS2 w=1u l=212u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 490 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 550 0 1 {name=l85 sig_type=std_logic lab=RS2}
C {sg13g2_pr/rhigh.sym} 600 520 0 0 {name=RS3 w=1u l=212u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 550 0 1 {name=l87 sig_type=std_logic lab=RS3}
C {sg13g2_pr/rhigh.sym} 800 520 0 0 {name=RS4 w=1u l=212u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 550 0 1 {name=l89 sig_type=std_logic lab=RS4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 520 0 0 {name=MH1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l90 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 1020 550 0 1 {name=l91 sig_type=std_logic lab=HV}
C {lab_pin.sym} 980 520 0 0 {name=l92 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1020 520 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MH2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l94 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 1220 550 0 1 {name=l95 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1180 520 0 0 {name=l96 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1220 520 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MH3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l98 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 1420 550 0 1 {name=l99 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1380 520 0 0 {name=l100 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1420 520 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MH4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l102 sig_type=std_logic lab=RS4}
C {lab_pin.sym} 1620 550 0 1 {name=l103 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1580 520 0 0 {name=l104 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1620 520 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=MN0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l106 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1820 550 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 520 0 0 {name=l108 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1820 520 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l110 sig_type=std_logic lab=L1}
C {lab_pin.sym} 2020 550 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 520 0 0 {name=l112 sig_type=std_logic lab=NL}
C {lab_pin.sym} 2020 520 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 520 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 490 0 1 {name=l114 sig_type=std_logic lab=L2}
C {lab_pin.sym} 2220 550 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 520 0 0 {name=l116 sig_type=std_logic lab=NL}
C {lab_pin.sym} 2220 520 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {Thresholds U = MO + I_H R, L = MO - I_H R; VPK = I_H R: all five R 200 kohm rhigh 1u/141u, matched, so VPK equals the threshold offset; RF/CF 200 kohm / 1.35 pF (590 kHz) filter the ripple} -100 690 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RA1 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l118 sig_type=std_logic lab=U1}
C {lab_pin.sym} 0 810 0 1 {name=l119 sig_type=std_logic lab=MO1}
C {sg13g2_pr/rhigh.sym} 200 780 0 0 {name=RA2 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 750 0 1 {name=l120 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 200 810 0 1 {name=l121 sig_type=std_logic lab=L1}
C {sg13g2_pr/rhigh.sym} 400 780 0 0 {name=RA3 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 750 0 1 {name=l122 sig_type=std_logic lab=U2}
C {lab_pin.sym} 400 810 0 1 {name=l123 sig_type=std_logic lab=MO2}
C {sg13g2_pr/rhigh.sym} 600 780 0 0 {name=RA4 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 1 {name=l124 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 600 810 0 1 {name=l125 sig_type=std_logic lab=L2}
C {sg13g2_pr/rhigh.sym} 800 780 0 0 {name=RB w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 750 0 1 {name=l126 sig_type=std_logic lab=HV}
C {lab_pin.sym} 800 810 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 780 0 0 {name=RF w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 750 0 1 {name=l128 sig_type=std_logic lab=HV}
C {lab_pin.sym} 1000 810 0 1 {name=l129 sig_type=std_logic lab=VPK}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CF model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l130 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1200 810 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {IDIS: MI0 16u/2u PMOS diode; MI1 1u/2u discharges HG with IDIS/16 (0.1 uA at 0.5 MHz, f-proportional, so ripple and threshold offset do not change with f); MI4 one 4u finger (IDIS/4) into the NMOS diode MI5} -100 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MI0 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1070 0 1 {name=l133 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} -20 1040 0 0 {name=l134 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 20 1040 0 1 {name=l135 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1040 0 0 {name=MI1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1070 0 1 {name=l137 sig_type=std_logic lab=HG}
C {lab_pin.sym} 180 1040 0 0 {name=l138 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 220 1040 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=MI4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1070 0 1 {name=l141 sig_type=std_logic lab=NI}
C {lab_pin.sym} 380 1040 0 0 {name=l142 sig_type=std_logic lab=IDIS}
C {lab_pin.sym} 420 1040 0 1 {name=l143 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MI5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l144 sig_type=std_logic lab=NI}
C {lab_pin.sym} 620 1070 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1040 0 0 {name=l146 sig_type=std_logic lab=NI}
C {lab_pin.sym} 620 1040 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {Comparator tails MI6..9 4u/4u: IDIS/4 each (0.43 to 1.7 uA), f-proportional so that the weak-inversion comparators keep one threshold offset at every f} -100 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MI6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l148 sig_type=std_logic lab=SK1}
C {lab_pin.sym} 20 1330 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l150 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 1300 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1300 0 0 {name=MI7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l152 sig_type=std_logic lab=SK2}
C {lab_pin.sym} 220 1330 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1300 0 0 {name=l154 sig_type=std_logic lab=NI}
C {lab_pin.sym} 220 1300 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MI8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l156 sig_type=std_logic lab=SK3}
C {lab_pin.sym} 420 1330 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1300 0 0 {name=l158 sig_type=std_logic lab=NI}
C {lab_pin.sym} 420 1300 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MI9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l160 sig_type=std_logic lab=SK4}
C {lab_pin.sym} 620 1330 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l162 sig_type=std_logic lab=NI}
C {lab_pin.sym} 620 1300 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {Comparators: NMOS pairs L 1u in weak inversion; charging device KA 13.6u sinks from HG, reference KB 12u: the 1.13 ratio sets mean(VPK)/peak = 1.00 (tuned at tt); upper pairs compare OUTx with U, lower pairs L with OUTx} -100 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=KA1 l=1u w=13.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l164 sig_type=std_logic lab=HG}
C {lab_pin.sym} 20 1590 0 1 {name=l165 sig_type=std_logic lab=SK1}
C {lab_pin.sym} -20 1560 0 0 {name=l166 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 20 1560 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1560 0 0 {name=KB1 l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l168 sig_type=std_logic lab=ND}
C {lab_pin.sym} 220 1590 0 1 {name=l169 sig_type=std_logic lab=SK1}
C {lab_pin.sym} 180 1560 0 0 {name=l170 sig_type=std_logic lab=U1}
C {lab_pin.sym} 220 1560 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=KA2 l=1u w=13.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l172 sig_type=std_logic lab=HG}
C {lab_pin.sym} 420 1590 0 1 {name=l173 sig_type=std_logic lab=SK2}
C {lab_pin.sym} 380 1560 0 0 {name=l174 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 420 1560 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=KB2 l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l176 sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 1590 0 1 {name=l177 sig_type=std_logic lab=SK2}
C {lab_pin.sym} 580 1560 0 0 {name=l178 sig_type=std_logic lab=U2}
C {lab_pin.sym} 620 1560 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=KA3 l=1u w=13.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l180 sig_type=std_logic lab=HG}
C {lab_pin.sym} 820 1590 0 1 {name=l181 sig_type=std_logic lab=SK3}
C {lab_pin.sym} 780 1560 0 0 {name=l182 sig_type=std_logic lab=L1}
C {lab_pin.sym} 820 1560 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1560 0 0 {name=KB3 l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l184 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1020 1590 0 1 {name=l185 sig_type=std_logic lab=SK3}
C {lab_pin.sym} 980 1560 0 0 {name=l186 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 1020 1560 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=KA4 l=1u w=13.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l188 sig_type=std_logic lab=HG}
C {lab_pin.sym} 1220 1590 0 1 {name=l189 sig_type=std_logic lab=SK4}
C {lab_pin.sym} 1180 1560 0 0 {name=l190 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1220 1560 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1560 0 0 {name=KB4 l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l192 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1420 1590 0 1 {name=l193 sig_type=std_logic lab=SK4}
C {lab_pin.sym} 1380 1560 0 0 {name=l194 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1420 1560 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {ND: PMOS diode PD 24u/1u takes the followers' and reference devices' drains, so no NMOS sees VDDA (3.6 V) drain to bulk} -100 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=PD l=1u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l196 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1850 0 1 {name=l197 sig_type=std_logic lab=ND}
C {lab_pin.sym} -20 1820 0 0 {name=l198 sig_type=std_logic lab=ND}
C {lab_pin.sym} 20 1820 0 1 {name=l199 sig_type=std_logic lab=VDDA}
T {Fast start: timer T (MTT 1u/2u, 0.5 uA from IB, into C_T 2.28 pF cmim || R_T 5 Mohm rhigh): T crosses the stealer MST's ~0.95 V at ~4.6 us (tt) after the bias comes on, past the DCC-CFA start-up excursion seen on the outputs (to ~5.1 us after OSC_EN at ss_cold); R_T also resets T (tau 11 us) while the bias is off, with no current} -100 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MTT l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l200 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2110 0 1 {name=l201 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 2080 0 0 {name=l202 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2080 0 1 {name=l203 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 200 2080 0 0 {name=CT model=cap_cmim w=39u l=39u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2050 0 1 {name=l204 sig_type=std_logic lab=T}
C {lab_pin.sym} 200 2110 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 2080 0 0 {name=RT w=0.5u l=1840u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2050 0 1 {name=l206 sig_type=std_logic lab=T}
C {lab_pin.sym} 400 2110 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {Clamp MC1..3 1u/1u: three NMOS diodes in series hold T below ~2.6 V (I_T R_T reaches ~3.8 V with high rhigh, cold, at VDDA 3.6 V), so MST's gate stays under 3.3 V; off (pA) at the 0.95 V threshold} -100 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l208 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 2370 0 1 {name=l209 sig_type=std_logic lab=TC1}
C {lab_pin.sym} -20 2340 0 0 {name=l210 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 2340 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2340 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l212 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 220 2370 0 1 {name=l213 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 180 2340 0 0 {name=l214 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 220 2340 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2340 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l216 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 420 2370 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2340 0 0 {name=l218 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 420 2340 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {Fast-mode bias: MLF 2u/2u (1 uA) into the NMOS diode MBF 1u/2u (NBF) until MST 1u/4u (gate T, ~0.95 V for 1 uA) takes it; MA8/MQ8 16u/2u (16 uA) boost the mean trackers' tails (slew 3.2 V/us, not 0.1: the means settle ~1.5 us after the bias), MIS 16u/2u takes the comparators' tail bias NI (up to 16 uA: IDIS/4 reached ~5 uA in the whole circuit while the DCC-CFA replica started; 4 uA lost) so HG stays at VDDA and VPK at 0 until the means are valid; fades over ~0.5 us as T passes MST's threshold} -100 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MLF l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l220 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2630 0 1 {name=l221 sig_type=std_logic lab=NBF}
C {lab_pin.sym} -20 2600 0 0 {name=l222 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2600 0 1 {name=l223 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2600 0 0 {name=MBF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l224 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 220 2630 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2600 0 0 {name=l226 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 220 2600 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MST l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l228 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 420 2630 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2600 0 0 {name=l230 sig_type=std_logic lab=T}
C {lab_pin.sym} 420 2600 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=MA8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l232 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 620 2630 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=l234 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 620 2600 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MQ8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l236 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 820 2630 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2600 0 0 {name=l238 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 820 2600 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2600 0 0 {name=MIS l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 1 {name=l240 sig_type=std_logic lab=NI}
C {lab_pin.sym} 1020 2630 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2600 0 0 {name=l242 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1020 2600 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {Estimated wire loads (go away once the cell is drawn)} -100 2770 0 0 0.3 0.3 {}
C {capa.sym} 0 2860 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 15 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2830 0 1 {name=l244 sig_type=std_logic lab=HG}
C {lab_pin.sym} 0 2890 0 1 {name=l245 sig_type=std_logic lab=VDDA}
C {capa.sym} 200 2860 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 215 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 2830 0 1 {name=l246 sig_type=std_logic lab=U1}
C {lab_pin.sym} 200 2890 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2860 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 415 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2830 0 1 {name=l248 sig_type=std_logic lab=U2}
C {lab_pin.sym} 400 2890 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2860 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 615 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2830 0 1 {name=l250 sig_type=std_logic lab=L1}
C {lab_pin.sym} 600 2890 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2860 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 815 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2830 0 1 {name=l252 sig_type=std_logic lab=L2}
C {lab_pin.sym} 800 2890 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2860 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1015 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2830 0 1 {name=l254 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 1000 2890 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2860 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1215 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2830 0 1 {name=l256 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 1200 2890 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2860 0 0 {name=CW8 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load} 1415 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 2830 0 1 {name=l258 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1400 2890 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2860 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1615 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2830 0 1 {name=l260 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1600 2890 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 2860 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1815 2850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2830 0 1 {name=l262 sig_type=std_logic lab=T}
C {lab_pin.sym} 1800 2890 0 1 {name=l263 sig_type=std_logic lab=VSS}
