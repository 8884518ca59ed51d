v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 160 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -400 0 0 {name=p3 lab=IB}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=VPK}
C {iopin.sym} 640 -400 0 0 {name=p5 lab=AREF}
C {iopin.sym} 800 -400 0 0 {name=p6 lab=RUN}
C {iopin.sym} 960 -400 0 0 {name=p7 lab=RUNB}
C {iopin.sym} 1120 -400 0 0 {name=p8 lab=VC}
C {iopin.sym} 1280 -400 0 0 {name=p9 lab=VCP}
T {IB input: PMOS diode MB0 40u/2u (20 fingers, 10 uA) with its cascode MB1; RC 30 kohm rppd makes the IB pin 0.3 V below the diode gate: the PMOS cascode bias VBPC} -100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB1 l=2u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l14 sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 0 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RC w=1u l=114u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 30 0 1 {name=l19 sig_type=std_logic lab=IB}
T {NMOS bias: 1 uA (MN0/MN1) into diode MN2 4u/4u with 300 kohm rhigh on top: VBNC = VBN + 0.3 V} -100 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MN0 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=YN}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l24 sig_type=std_logic lab=YN}
C {lab_pin.sym} 220 290 0 1 {name=l25 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 260 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rhigh.sym} 400 260 0 0 {name=RN w=1u l=212u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 230 0 1 {name=l28 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 400 290 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 260 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {Input pair MP1/MP2 1u/10u in moderate inversion at 22 nA each (tail 44 nA from MT0 0.5u/6.25u, 1/400 of the IB diode's W/L), n-well at ST: gm_o 0.27 uS, linear to about +-100 mV, +-44 nA at full steer (1.5 mV/us into C_AGC). The first cut's 9 nA weak-inversion pair (0.11 uS, +-9 nA beyond +-70 mV) left the whole loop crawling after the preset (design notes)} -100 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MT0 l=6.25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=ST}
C {lab_pin.sym} -20 520 0 0 {name=l36 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 520 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l38 sig_type=std_logic lab=ST}
C {lab_pin.sym} 220 550 0 1 {name=l39 sig_type=std_logic lab=F1}
C {lab_pin.sym} 180 520 0 0 {name=l40 sig_type=std_logic lab=AREF}
C {lab_pin.sym} 220 520 0 1 {name=l41 sig_type=std_logic lab=ST}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l42 sig_type=std_logic lab=ST}
C {lab_pin.sym} 420 550 0 1 {name=l43 sig_type=std_logic lab=F2}
C {lab_pin.sym} 380 520 0 0 {name=l44 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 420 520 0 1 {name=l45 sig_type=std_logic lab=ST}
T {Fold: sinks MS1/MS2 0.5u/4u at 121 nA (1/8 of the 1 uA bias diode; above the 44 nA tail at full steer), NMOS cascodes MC1/MC2 2u/2u at VBNC (F at ~0.35 V)} -100 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l46 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 810 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 780 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 780 0 0 {name=MS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l50 sig_type=std_logic lab=F2}
C {lab_pin.sym} 220 810 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 780 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 780 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l54 sig_type=std_logic lab=O1}
C {lab_pin.sym} 420 810 0 1 {name=l55 sig_type=std_logic lab=F1}
C {lab_pin.sym} 380 780 0 0 {name=l56 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 420 780 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l58 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 810 0 1 {name=l59 sig_type=std_logic lab=F2}
C {lab_pin.sym} 580 780 0 0 {name=l60 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 620 780 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {PMOS load: wide-swing cascoded mirror ML0..3 2u/4u at ~100 nA, cascode gate at the IB pin (VBPC)} -100 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=ML0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1070 0 1 {name=l63 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -20 1040 0 0 {name=l64 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 1040 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1040 0 0 {name=ML1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l66 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 220 1070 0 1 {name=l67 sig_type=std_logic lab=O1}
C {lab_pin.sym} 180 1040 0 0 {name=l68 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 1040 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=ML2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1070 0 1 {name=l71 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 380 1040 0 0 {name=l72 sig_type=std_logic lab=O1}
C {lab_pin.sym} 420 1040 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=ML3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l74 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 620 1070 0 1 {name=l75 sig_type=std_logic lab=VC}
C {lab_pin.sym} 580 1040 0 0 {name=l76 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 1040 0 1 {name=l77 sig_type=std_logic lab=VDDA}
T {Boost (large signal only): pair MD1/MD2 8u/2u, tail 1 uA; beyond ~70 mV of |VPK - AREF| (above the 40 mV of a 10 % AREF step) the larger side's current above a 0.85 uA sink (MD3, MD6) flows in a diode (MD4, MD7) and is mirrored 1:1 out of VC (MD5) or into VC (MD8-MD10): up to 0.15 uA (x5 gave a relay limit cycle at start-up) to unwind the preset or to recover a low amplitude; nothing at lock} -100 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MT2 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1330 0 1 {name=l79 sig_type=std_logic lab=YT2}
C {lab_pin.sym} -20 1300 0 0 {name=l80 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1300 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1300 0 0 {name=MT3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l82 sig_type=std_logic lab=YT2}
C {lab_pin.sym} 220 1330 0 1 {name=l83 sig_type=std_logic lab=SB}
C {lab_pin.sym} 180 1300 0 0 {name=l84 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 220 1300 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MD1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l86 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 1330 0 1 {name=l87 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 380 1300 0 0 {name=l88 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 420 1300 0 1 {name=l89 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MD2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l90 sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 1330 0 1 {name=l91 sig_type=std_logic lab=RB}
C {lab_pin.sym} 580 1300 0 0 {name=l92 sig_type=std_logic lab=AREF}
C {lab_pin.sym} 620 1300 0 1 {name=l93 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MD3 l=4u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l94 sig_type=std_logic lab=RB}
C {lab_pin.sym} 820 1330 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1300 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1300 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MD4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l98 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1020 1330 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1300 0 0 {name=l100 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1020 1300 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MD5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l102 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1220 1330 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1300 0 0 {name=l104 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1220 1300 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MD6 l=4u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l106 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 1420 1330 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1300 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 1300 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MD7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l110 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 1620 1330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1300 0 0 {name=l112 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 1620 1300 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=MD8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l114 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1820 1330 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1300 0 0 {name=l116 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 1820 1300 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=MD9 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 1330 0 1 {name=l119 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1980 1300 0 0 {name=l120 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2020 1300 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1300 0 0 {name=MD10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l122 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2220 1330 0 1 {name=l123 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2180 1300 0 0 {name=l124 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2220 1300 0 1 {name=l125 sig_type=std_logic lab=VDDA}
T {PI network: R_Z 667 kohm rppd (0.5u x 1300u; rppd, not rhigh, holds the zero within +-20 % over corners), C_AGC 29.8 pF cmim 141u x 141u: zero 8 kHz (12 kHz gave 24-28 % overshoot at ff_hot; the bench holds 40 kHz crossover, PM 58 deg)} -100 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RZ w=0.5u l=1300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l126 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 1590 0 1 {name=l127 sig_type=std_logic lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 200 1560 0 0 {name=CA model=cap_cmim w=141u l=141u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1530 0 1 {name=l128 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 200 1590 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {Tracking preset: back-to-back PMOS SW1/SW2 10u/0.5u (common n-well SWM, gates at RUN: on while RUN is low, no junction forward at either side) tie the C_AGC node VZ to the buffered VCP (VC = VZ + I_OTA R_Z); R_on ~4 kohm each, so the buffer charges C_AGC to within 2 % of the preset in ~2 us (4u/1u took ~15 us with the unbuffered replica); the boost tail is off (MT3, gate RUNB); the main pair stays biased (its common node ST takes ~8 us after the bias to wake at 8.8 nA; until then VC = VZ, after it VC = VZ + I_OTA R_Z, up to 6 mV)} -100 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=SW1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l130 sig_type=std_logic lab=SWM}
C {lab_pin.sym} 20 1850 0 1 {name=l131 sig_type=std_logic lab=VZ}
C {lab_pin.sym} -20 1820 0 0 {name=l132 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 20 1820 0 1 {name=l133 sig_type=std_logic lab=SWM}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1820 0 0 {name=SW2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l134 sig_type=std_logic lab=SWM}
C {lab_pin.sym} 220 1850 0 1 {name=l135 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 180 1820 0 0 {name=l136 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 220 1820 0 1 {name=l137 sig_type=std_logic lab=SWM}
T {Estimated wire loads (go away once the cell is drawn)} -100 1990 0 0 0.3 0.3 {}
C {capa.sym} 0 2080 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load} 15 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2050 0 1 {name=l138 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 2110 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2080 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 215 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 2050 0 1 {name=l140 sig_type=std_logic lab=F1}
C {lab_pin.sym} 200 2110 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2080 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 415 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2050 0 1 {name=l142 sig_type=std_logic lab=F2}
C {lab_pin.sym} 400 2110 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2080 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 615 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2050 0 1 {name=l144 sig_type=std_logic lab=O1}
C {lab_pin.sym} 600 2110 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2080 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 815 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2050 0 1 {name=l146 sig_type=std_logic lab=ST}
C {lab_pin.sym} 800 2110 0 1 {name=l147 sig_type=std_logic lab=VSS}
