v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 160 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -400 0 0 {name=p3 lab=IB}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=VC}
C {iopin.sym} 640 -400 0 0 {name=p5 lab=RUN}
C {iopin.sym} 800 -400 0 0 {name=p6 lab=RUNB}
C {iopin.sym} 960 -400 0 0 {name=p7 lab=ISBA}
C {iopin.sym} 1120 -400 0 0 {name=p8 lab=ISBB}
C {iopin.sym} 1280 -400 0 0 {name=p9 lab=VCP}
C {iopin.sym} 1440 -400 0 0 {name=p10 lab=IAP}
T {IB input: PMOS diode MB0 48u/2u (24 unit fingers of 2u, 10 uA) with its cascode MB1; RC 50 kohm rppd makes the IB pin 0.5 V below the diode gate: the cascode bias VBPC, room for the outputs at 25 uA} -100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB1 l=2u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l15 sig_type=std_logic lab=YB}
C {lab_pin.sym} 220 30 0 1 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 0 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 0 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RC w=1u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 30 0 1 {name=l20 sig_type=std_logic lab=IB}
T {Replica: MR0/MR1 8 units from IB (3.33 uA) less I_A/20 (MQ3), through the level shifter MF1 into NR 24u/4u + 120 kohm rppd, diode-connected: VCPR is the VC that gives the preset 14/4 x (8/24 IB - I_A/20) = 1.167 IB - 0.175 I_A. The I_SETB that holds the oscillation falls as the tuning raises I_A (tt: 9.2 to 9.8 uA at 0.47 MHz, about 8.0 at 0.9 MHz, about 6.7 at 2 MHz, design notes); the preset follows it at 1.05 to 1.16 times. A fixed 7 or 6 units gave 1.27 times at 1 MHz (the loop crawled) or 0.92 times at 0.5 MHz (the kick decayed)} -100 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MR0 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=YR}
C {lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MR1 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 sig_type=std_logic lab=YR}
C {lab_pin.sym} 220 290 0 1 {name=l26 sig_type=std_logic lab=VCPS}
C {lab_pin.sym} 180 260 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 260 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {I_A input: IAP takes the replica copy I_A/4 that DCC-CFA B sinks (its IAO pin) from the PMOS diode MQ0 (5 units 2u/4u); MQ1 (1 unit) gives I_A/20 to the NMOS diode MQ2, and MQ3 sinks it from the replica node VCPS (above MF1, so MF1, NR and the buffer's copies all carry the same current). L 4u for matching; 0.06 to 2 uA over the tuning range} -100 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MQ0 l=4u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 550 0 1 {name=l30 sig_type=std_logic lab=IAP}
C {lab_pin.sym} -20 520 0 0 {name=l31 sig_type=std_logic lab=IAP}
C {lab_pin.sym} 20 520 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MQ1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 550 0 1 {name=l34 sig_type=std_logic lab=QN}
C {lab_pin.sym} 180 520 0 0 {name=l35 sig_type=std_logic lab=IAP}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MQ2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l37 sig_type=std_logic lab=QN}
C {lab_pin.sym} 420 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l39 sig_type=std_logic lab=QN}
C {lab_pin.sym} 420 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MQ3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l41 sig_type=std_logic lab=VCPS}
C {lab_pin.sym} 620 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l43 sig_type=std_logic lab=QN}
C {lab_pin.sym} 620 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MF1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l45 sig_type=std_logic lab=VCPS}
C {lab_pin.sym} 820 550 0 1 {name=l46 sig_type=std_logic lab=VCPR}
C {lab_pin.sym} 780 520 0 0 {name=l47 sig_type=std_logic lab=VCPS}
C {lab_pin.sym} 820 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 520 0 0 {name=NR l=4u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l49 sig_type=std_logic lab=VCPR}
C {lab_pin.sym} 1020 550 0 1 {name=l50 sig_type=std_logic lab=SR}
C {lab_pin.sym} 980 520 0 0 {name=l51 sig_type=std_logic lab=VCPR}
C {lab_pin.sym} 1020 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RR w=1u l=464u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l53 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1200 550 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {VCP buffer (open loop): MF2 matches MF1 at the same current (sink NF + RF, a fourth copy of NR + RR at VCPR) and the same source voltage, so VCP = VCPR to the MF1/MF2 mismatch (sigma ~1.5 mV); gm 85 uS holds VCP while it charges C_AGC (29.8 pF) through the OTA's preset switches (tau 0.35 us), and sources tens of uA while VC is far below; PMOS diode PF 8u/1u in its drain keeps MF2 below 3.3 V drain to source at VDDA 3.6 V} -100 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MF2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l55 sig_type=std_logic lab=DF}
C {lab_pin.sym} 20 810 0 1 {name=l56 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 780 0 0 {name=l57 sig_type=std_logic lab=VCPS}
C {lab_pin.sym} 20 780 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 780 0 0 {name=PF l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 810 0 1 {name=l60 sig_type=std_logic lab=DF}
C {lab_pin.sym} 180 780 0 0 {name=l61 sig_type=std_logic lab=DF}
C {lab_pin.sym} 220 780 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=NF l=4u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l63 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420 810 0 1 {name=l64 sig_type=std_logic lab=SF}
C {lab_pin.sym} 380 780 0 0 {name=l65 sig_type=std_logic lab=VCPR}
C {lab_pin.sym} 420 780 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=RF w=1u l=464u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 1 {name=l67 sig_type=std_logic lab=SF}
C {lab_pin.sym} 600 810 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {V-to-I: NM 24u/4u (L 4u: CLM, matched to NR and NP) + 120 kohm rppd (1u x 464u), matched to the replica; series PMOS switch SM 4u/1u (gate RUNB, n-well at D1) on while RUN is high; while RUN is low SD (n-well at DD) steers the current into the dummy diode DD, a copy of MM0 at the same current, so DM sits at the same voltage in both states (NM's drain does not move, no charge through its Cgd into VC when RUN rises)} -100 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=NM l=4u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l69 sig_type=std_logic lab=DM}
C {lab_pin.sym} 20 1070 0 1 {name=l70 sig_type=std_logic lab=SM}
C {lab_pin.sym} -20 1040 0 0 {name=l71 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 1040 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=RM w=1u l=464u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1010 0 1 {name=l73 sig_type=std_logic lab=SM}
C {lab_pin.sym} 200 1070 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=SM l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l75 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 1070 0 1 {name=l76 sig_type=std_logic lab=DM}
C {lab_pin.sym} 380 1040 0 0 {name=l77 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 420 1040 0 1 {name=l78 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=SD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l79 sig_type=std_logic lab=DD}
C {lab_pin.sym} 620 1070 0 1 {name=l80 sig_type=std_logic lab=DM}
C {lab_pin.sym} 580 1040 0 0 {name=l81 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 620 1040 0 1 {name=l82 sig_type=std_logic lab=DD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=DD l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 1070 0 1 {name=l84 sig_type=std_logic lab=DD}
C {lab_pin.sym} 780 1040 0 0 {name=l85 sig_type=std_logic lab=DD}
C {lab_pin.sym} 820 1040 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {Preset path: NP, a third matched NMOS + rppd at the buffered VCP (the node VC is held at, so the preset and the I_SETB that VC gives after RUN rises differ only by NP/NM mismatch); series PMOS SP 4u/1u (n-well at D1, gate RUN) on while RUN is low: SP and SM are equal PMOS at D1 with complementary gates, so their gate and channel charges into D1 cancel when RUN rises. Range: 3 to 25 uA for VC 0.6..1.8 V (tt), G_vi 19 uA/V at 8.5 uA} -100 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=NP l=4u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l87 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 1330 0 1 {name=l88 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 1300 0 0 {name=l89 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1300 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=RP w=1u l=464u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 1 {name=l91 sig_type=std_logic lab=SP}
C {lab_pin.sym} 200 1330 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=SP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l93 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 1330 0 1 {name=l94 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 1300 0 0 {name=l95 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 420 1300 0 1 {name=l96 sig_type=std_logic lab=D1}
T {Output mirror: wide-swing cascoded PMOS diode MM0/MM1 (4 units) and two cascoded outputs MA/MB of 14 units each: the preset 14/4 times the replica current; mirror devices 4u/4u fingers (L 4u: ISBA/ISBB sigma 0.2 %), cascodes keep them equal from 0.5 to 1.2 V} -100 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MM0 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1590 0 1 {name=l98 sig_type=std_logic lab=YM}
C {lab_pin.sym} -20 1560 0 0 {name=l99 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 1560 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1560 0 0 {name=MM1 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l101 sig_type=std_logic lab=YM}
C {lab_pin.sym} 220 1590 0 1 {name=l102 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 1560 0 0 {name=l103 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 1560 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=MA0 l=4u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1590 0 1 {name=l106 sig_type=std_logic lab=YA}
C {lab_pin.sym} 380 1560 0 0 {name=l107 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 1560 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1560 0 0 {name=MA1 l=2u w=28u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l109 sig_type=std_logic lab=YA}
C {lab_pin.sym} 620 1590 0 1 {name=l110 sig_type=std_logic lab=ISBA}
C {lab_pin.sym} 580 1560 0 0 {name=l111 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 1560 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MB2 l=4u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 1590 0 1 {name=l114 sig_type=std_logic lab=YBB}
C {lab_pin.sym} 780 1560 0 0 {name=l115 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 1560 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1560 0 0 {name=MB3 l=2u w=28u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l117 sig_type=std_logic lab=YBB}
C {lab_pin.sym} 1020 1590 0 1 {name=l118 sig_type=std_logic lab=ISBB}
C {lab_pin.sym} 980 1560 0 0 {name=l119 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 1560 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {Estimated wire loads (go away once the cell is drawn)} -100 1730 0 0 0.3 0.3 {}
C {capa.sym} 0 1820 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 15 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1790 0 1 {name=l121 sig_type=std_logic lab=D1}
C {lab_pin.sym} 0 1850 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1820 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load} 215 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1790 0 1 {name=l123 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 200 1850 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1820 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 415 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1790 0 1 {name=l125 sig_type=std_logic lab=VCPR}
C {lab_pin.sym} 400 1850 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1820 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 615 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1790 0 1 {name=l127 sig_type=std_logic lab=VCPS}
C {lab_pin.sym} 600 1850 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1820 0 0 {name=CW6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load} 815 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1790 0 1 {name=l129 sig_type=std_logic lab=IAP}
C {lab_pin.sym} 800 1850 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 1820 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 1015 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1790 0 1 {name=l131 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1000 1850 0 1 {name=l132 sig_type=std_logic lab=VSS}
