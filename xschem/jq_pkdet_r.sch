v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_pkdet_r: the detector with a range to 1.0 V peak (design review FC-2), a candidate for jq_pkdet; not in jq_core: in the whole circuit the amplitude loop
must first be designed against its attack, decay and gain (design notes, jq_pkdet). Pins and symbol as jq_pkdet.} -100 -330 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 160 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 320 -400 0 0 {name=p3 lab=IB}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=OUTI}
C {iopin.sym} 640 -400 0 0 {name=p5 lab=OUTQ}
C {iopin.sym} 800 -400 0 0 {name=p6 lab=IDIS}
C {iopin.sym} 960 -400 0 0 {name=p7 lab=VPK}
T {Bias: MB0 20u/2u (4 fingers) PMOS diode at IB, 10 uA, Vov ~0.15 V; MB1 one 2u finger = 1 uA into the NMOS diode MB2 2u/4u (NB)} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -60 220 -60 {lab=VDDA}
N 20 -60 20 -30 {lab=VDDA}
N 220 -60 220 -30 {lab=VDDA}
C {lab_pin.sym} 20 -60 0 0 {name=lb1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=lb2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=lb3 sig_type=std_logic lab=VDDA}
N 20 30 20 80 {lab=IB}
N -20 0 -60 0 {lab=IB}
N -60 0 -60 80 {lab=IB}
N -60 80 20 80 {lab=IB}
N 180 0 140 0 {lab=IB}
N 140 0 140 80 {lab=IB}
N 20 80 140 80 {lab=IB}
C {lab_pin.sym} -60 80 0 0 {name=lb4 sig_type=std_logic lab=IB}
N 220 30 220 110 {lab=NB}
N 220 110 220 150 {lab=NB}
N 180 180 140 180 {lab=NB}
N 140 180 140 110 {lab=NB}
N 140 110 220 110 {lab=NB}
C {lab_pin.sym} 220 110 0 1 {name=lb5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 210 0 1 {name=lb6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=lb7 sig_type=std_logic lab=VSS}
T {Mean trackers (I: MA*, Q: MQ*): NMOS pair 4u/2u, tail 0.5 uA, into C_M 5 pF: slews 0.1 V/us (start-up ~16 us), +-38 mV triangle at 0.5 MHz, in quadrature with the peaks; follower MA6 4u/1u at 1 uA gives a low-impedance mean MO for the threshold resistors and closes the loop} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MA2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 640 0 0 {name=MA5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=CM1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 460 0 0 {name=MA6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 580 0 0 {name=MA7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 340 220 340 {lab=VDDA}
N 20 340 20 370 {lab=VDDA}
N 220 340 220 370 {lab=VDDA}
C {lab_pin.sym} 20 340 0 0 {name=lt1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=lt2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 400 0 1 {name=lt3 sig_type=std_logic lab=VDDA}
N 20 430 20 460 {lab=PA1}
N 20 460 20 490 {lab=PA1}
N -20 400 -40 400 {lab=PA1}
N -40 400 -40 460 {lab=PA1}
N -40 460 20 460 {lab=PA1}
N 180 400 160 400 {lab=PA1}
N 160 400 160 460 {lab=PA1}
N 20 460 160 460 {lab=PA1}
C {lab_pin.sym} -40 460 0 0 {name=lt4 sig_type=std_logic lab=PA1}
N 220 430 220 460 {lab=GM1}
N 220 460 220 490 {lab=GM1}
N 220 460 320 460 {lab=GM1}
N 320 460 320 490 {lab=GM1}
N 320 460 440 460 {lab=GM1}
C {lab_pin.sym} 320 460 0 1 {name=lt5 sig_type=std_logic lab=GM1}
C {lab_pin.sym} 320 550 0 1 {name=lt6 sig_type=std_logic lab=VSS}
N 20 550 20 580 {lab=SA1}
N 20 580 140 580 {lab=SA1}
N 220 550 220 580 {lab=SA1}
N 220 580 140 580 {lab=SA1}
N 140 580 140 610 {lab=SA1}
C {lab_pin.sym} 140 580 0 1 {name=lt7 sig_type=std_logic lab=SA1}
N -20 520 -60 520 {lab=OUTI}
C {lab_pin.sym} -60 520 0 0 {name=lt8 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 20 520 0 1 {name=lt9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 520 0 1 {name=lt10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 640 0 0 {name=lt11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 140 670 0 1 {name=lt12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 640 0 1 {name=lt13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 430 0 1 {name=lt14 sig_type=std_logic lab=ND}
C {lab_pin.sym} 480 460 0 1 {name=lt15 sig_type=std_logic lab=VSS}
N 480 490 480 520 {lab=MO1}
N 480 520 480 550 {lab=MO1}
N 180 520 160 520 {lab=MO1}
N 160 520 160 720 {lab=MO1}
N 160 720 560 720 {lab=MO1}
N 560 720 560 520 {lab=MO1}
N 560 520 480 520 {lab=MO1}
C {lab_pin.sym} 560 520 0 1 {name=lt16 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 440 580 0 0 {name=lt17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 610 0 1 {name=lt18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 580 0 1 {name=lt19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MQ1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 520 0 0 {name=MQ2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MQ3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MQ4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 640 0 0 {name=MQ5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 520 0 0 {name=CM2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 460 0 0 {name=MQ6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 580 0 0 {name=MQ7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 340 1020 340 {lab=VDDA}
N 820 340 820 370 {lab=VDDA}
N 1020 340 1020 370 {lab=VDDA}
C {lab_pin.sym} 820 340 0 0 {name=lq1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 400 0 1 {name=lq2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 400 0 1 {name=lq3 sig_type=std_logic lab=VDDA}
N 820 430 820 460 {lab=PQ1}
N 820 460 820 490 {lab=PQ1}
N 780 400 760 400 {lab=PQ1}
N 760 400 760 460 {lab=PQ1}
N 760 460 820 460 {lab=PQ1}
N 980 400 960 400 {lab=PQ1}
N 960 400 960 460 {lab=PQ1}
N 820 460 960 460 {lab=PQ1}
C {lab_pin.sym} 760 460 0 0 {name=lq4 sig_type=std_logic lab=PQ1}
N 1020 430 1020 460 {lab=GM2}
N 1020 460 1020 490 {lab=GM2}
N 1020 460 1120 460 {lab=GM2}
N 1120 460 1120 490 {lab=GM2}
N 1120 460 1240 460 {lab=GM2}
C {lab_pin.sym} 1120 460 0 1 {name=lq5 sig_type=std_logic lab=GM2}
C {lab_pin.sym} 1120 550 0 1 {name=lq6 sig_type=std_logic lab=VSS}
N 820 550 820 580 {lab=SQ1}
N 820 580 940 580 {lab=SQ1}
N 1020 550 1020 580 {lab=SQ1}
N 1020 580 940 580 {lab=SQ1}
N 940 580 940 610 {lab=SQ1}
C {lab_pin.sym} 940 580 0 1 {name=lq7 sig_type=std_logic lab=SQ1}
N 780 520 740 520 {lab=OUTQ}
C {lab_pin.sym} 740 520 0 0 {name=lq8 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 820 520 0 1 {name=lq9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 520 0 1 {name=lq10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 640 0 0 {name=lq11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 940 670 0 1 {name=lq12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 640 0 1 {name=lq13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 430 0 1 {name=lq14 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1280 460 0 1 {name=lq15 sig_type=std_logic lab=VSS}
N 1280 490 1280 520 {lab=MO2}
N 1280 520 1280 550 {lab=MO2}
N 980 520 960 520 {lab=MO2}
N 960 520 960 720 {lab=MO2}
N 960 720 1360 720 {lab=MO2}
N 1360 720 1360 520 {lab=MO2}
N 1360 520 1280 520 {lab=MO2}
C {lab_pin.sym} 1360 520 0 1 {name=lq16 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 1240 580 0 0 {name=lq17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 610 0 1 {name=lq18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 580 0 1 {name=lq19 sig_type=std_logic lab=VSS}
T {Hold: HG on C_H 0.15 pF cmim 10u x 10u (+ devices) to VDDA; four matched copies MH 4u/2u with 100 kohm rhigh degeneration (1u/73u; drop 0.34 V at the 3.4 uA of a 1 V peak, so the U copies keep their drain above the 2.19 V threshold at 3.0 V); C_H sets the VPK ripple (2.4 % at tt, 3.4 % at ff_hot) against the attack (tau 0.9 us at 0.5 MHz, tt) and the decay (0.5 V/us) with the IDIS/4 discharge: with 0.6 pF the amplitude loop rang in the whole circuit (main, tt); MH1 reaches HV through the cascode MHC (below)} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 920 0 0 {name=CH model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 140 920 0 0 {name=RS1 w=1u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 920 0 0 {name=RS2 w=1u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 420 920 0 0 {name=RS3 w=1u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 560 920 0 0 {name=RS4 w=1u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1010 0 0 {name=MH1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1010 0 0 {name=MH2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1010 0 0 {name=MH3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1010 0 0 {name=MH4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1130 0 0 {name=MN0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1130 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1130 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 860 140 860 {lab=VDDA}
N 140 860 280 860 {lab=VDDA}
N 280 860 420 860 {lab=VDDA}
N 420 860 560 860 {lab=VDDA}
N 0 860 0 890 {lab=VDDA}
N 140 860 140 890 {lab=VDDA}
N 280 860 280 890 {lab=VDDA}
N 420 860 420 890 {lab=VDDA}
N 560 860 560 890 {lab=VDDA}
C {lab_pin.sym} 0 860 0 0 {name=lh1 sig_type=std_logic lab=VDDA}
N 140 950 140 980 {lab=RS1}
N 280 950 280 980 {lab=RS2}
N 420 950 420 980 {lab=RS3}
N 560 950 560 980 {lab=RS4}
C {lab_pin.sym} 140 950 0 1 {name=lh2 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 280 950 0 1 {name=lh3 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 420 950 0 1 {name=lh4 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 560 950 0 1 {name=lh5 sig_type=std_logic lab=RS4}
C {lab_pin.sym} 140 1010 0 1 {name=lh6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 1010 0 1 {name=lh7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1010 0 1 {name=lh8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 1010 0 1 {name=lh9 sig_type=std_logic lab=VDDA}
N 0 950 0 1100 {lab=HG}
N 100 1010 80 1010 {lab=HG}
N 80 1010 80 1100 {lab=HG}
N 240 1010 220 1010 {lab=HG}
N 220 1010 220 1100 {lab=HG}
N 380 1010 360 1010 {lab=HG}
N 360 1010 360 1100 {lab=HG}
N 520 1010 500 1010 {lab=HG}
N 500 1010 500 1100 {lab=HG}
N 0 1100 80 1100 {lab=HG}
N 80 1100 220 1100 {lab=HG}
N 220 1100 360 1100 {lab=HG}
N 360 1100 500 1100 {lab=HG}
C {lab_pin.sym} 0 1100 0 0 {name=lh10 sig_type=std_logic lab=HG}
N 140 1040 140 1070 {lab=HC}
C {lab_pin.sym} 140 1070 0 1 {name=lh11 sig_type=std_logic lab=HC}
N 280 1040 280 1070 {lab=U1}
C {lab_pin.sym} 280 1070 0 1 {name=lh12 sig_type=std_logic lab=U1}
N 420 1040 420 1070 {lab=U2}
C {lab_pin.sym} 420 1070 0 1 {name=lh13 sig_type=std_logic lab=U2}
N 560 1040 560 1070 {lab=NL}
N 560 1070 660 1070 {lab=NL}
N 660 1070 720 1070 {lab=NL}
N 720 1070 720 1100 {lab=NL}
N 660 1070 660 1130 {lab=NL}
N 660 1130 680 1130 {lab=NL}
N 660 1130 660 1190 {lab=NL}
N 820 1130 800 1130 {lab=NL}
N 800 1130 800 1190 {lab=NL}
N 960 1130 940 1130 {lab=NL}
N 940 1130 940 1190 {lab=NL}
N 660 1190 800 1190 {lab=NL}
N 800 1190 940 1190 {lab=NL}
C {lab_pin.sym} 660 1070 0 1 {name=lh14 sig_type=std_logic lab=NL}
N 860 1100 860 1070 {lab=L1}
C {lab_pin.sym} 860 1070 0 1 {name=lh15 sig_type=std_logic lab=L1}
N 1000 1100 1000 1070 {lab=L2}
C {lab_pin.sym} 1000 1070 0 1 {name=lh16 sig_type=std_logic lab=L2}
C {lab_pin.sym} 720 1160 0 1 {name=lh17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1160 0 1 {name=lh18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1160 0 1 {name=lh19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1130 0 1 {name=lh20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1130 0 1 {name=lh21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1130 0 1 {name=lh22 sig_type=std_logic lab=VSS}
T {Thresholds U = MO + I_H RA, L = MO - I_H RA (RA1..4 200 kohm rhigh 1u/141u); VPK = I_H RB, RB 1u/206u = 1.46 RA: the hard-comparator thresholds sit at cos(pi/4) = 0.707 of the peak (discharge = one of four tails), measured 0.686 at 0.4 V, so RB/RA = 1/0.686 puts VPK on the peak; RF/CF 200 kohm / 1.35 pF (590 kHz) filter the ripple} -100 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1330 0 0 {name=RA1 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 1420 0 0 {name=RA2 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 1330 0 0 {name=RA3 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 1420 0 0 {name=RA4 w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1420 0 0 {name=RB w=1u l=206u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 1330 0 0 {name=RF w=1u l=141u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 1420 0 0 {name=CF model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1300 0 1 {name=lr1 sig_type=std_logic lab=U1}
N 0 1360 0 1390 {lab=MO1}
C {lab_pin.sym} 0 1360 0 1 {name=lr2 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 0 1450 0 1 {name=lr3 sig_type=std_logic lab=L1}
C {lab_pin.sym} 200 1300 0 1 {name=lr4 sig_type=std_logic lab=U2}
N 200 1360 200 1390 {lab=MO2}
C {lab_pin.sym} 200 1360 0 1 {name=lr5 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 200 1450 0 1 {name=lr6 sig_type=std_logic lab=L2}
N 400 1390 400 1300 {lab=HV}
N 400 1300 520 1300 {lab=HV}
C {lab_pin.sym} 400 1300 0 0 {name=lr7 sig_type=std_logic lab=HV}
C {lab_pin.sym} 400 1450 0 1 {name=lr8 sig_type=std_logic lab=VSS}
N 520 1360 520 1375 {lab=VPK}
N 520 1375 520 1390 {lab=VPK}
N 520 1375 600 1375 {lab=VPK}
C {lab_pin.sym} 600 1375 0 1 {name=lr9 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 520 1450 0 1 {name=lr10 sig_type=std_logic lab=VSS}
T {IDIS: MI0 16u/2u PMOS diode (four 4u fingers); MI1 one 4u finger discharges HG with IDIS/4 (0.43 to 1.7 uA, f-proportional, so ripple and the thresholds do not change with f), equal to one comparator tail: the comparators conduct a quarter of the time in sum, +-45 deg about each of the four peaks, where the signal crosses the threshold steeply (a weak-inversion pair's softness, which moves with temperature, then matters little); MI4 one 4u finger (IDIS/4) into the NMOS diode MI5} -100 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1660 0 0 {name=MI0 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1660 0 0 {name=MI1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1660 0 0 {name=MI4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1800 0 0 {name=MI5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1600 220 1600 {lab=VDDA}
N 220 1600 420 1600 {lab=VDDA}
N 20 1600 20 1630 {lab=VDDA}
N 220 1600 220 1630 {lab=VDDA}
N 420 1600 420 1630 {lab=VDDA}
C {lab_pin.sym} 20 1600 0 0 {name=li1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1660 0 1 {name=li2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1660 0 1 {name=li3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1660 0 1 {name=li4 sig_type=std_logic lab=VDDA}
N 20 1690 20 1740 {lab=IDIS}
N -20 1660 -40 1660 {lab=IDIS}
N -40 1660 -40 1740 {lab=IDIS}
N -40 1740 20 1740 {lab=IDIS}
N 180 1660 160 1660 {lab=IDIS}
N 160 1660 160 1740 {lab=IDIS}
N 20 1740 160 1740 {lab=IDIS}
N 380 1660 360 1660 {lab=IDIS}
N 360 1660 360 1740 {lab=IDIS}
N 160 1740 360 1740 {lab=IDIS}
C {lab_pin.sym} -40 1740 0 0 {name=li5 sig_type=std_logic lab=IDIS}
N 220 1690 220 1710 {lab=HG}
C {lab_pin.sym} 220 1710 0 1 {name=li6 sig_type=std_logic lab=HG}
N 420 1690 420 1720 {lab=NI}
N 420 1720 520 1720 {lab=NI}
N 520 1720 580 1720 {lab=NI}
N 580 1720 580 1770 {lab=NI}
N 520 1720 520 1800 {lab=NI}
N 520 1800 540 1800 {lab=NI}
C {lab_pin.sym} 520 1720 0 1 {name=li7 sig_type=std_logic lab=NI}
C {lab_pin.sym} 580 1830 0 1 {name=li8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1800 0 1 {name=li9 sig_type=std_logic lab=VSS}
T {Comparator tails MI6..9 4u/4u: IDIS/4 each (0.43 to 1.7 uA), f-proportional so that the charge of each peak, and so the thresholds, stay the same at every f} -100 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MI6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2000 0 0 {name=MI7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2000 0 0 {name=MI8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2000 0 0 {name=MI9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1970 20 1950 {lab=SK1}
C {lab_pin.sym} 20 1950 0 1 {name=li10 sig_type=std_logic lab=SK1}
N 180 1970 180 1950 {lab=SK2}
C {lab_pin.sym} 180 1950 0 1 {name=li11 sig_type=std_logic lab=SK2}
N 340 1970 340 1950 {lab=SK3}
C {lab_pin.sym} 340 1950 0 1 {name=li12 sig_type=std_logic lab=SK3}
N 500 1970 500 1950 {lab=SK4}
C {lab_pin.sym} 500 1950 0 1 {name=li13 sig_type=std_logic lab=SK4}
N -20 2000 -40 2000 {lab=NI}
N -40 2000 -40 2060 {lab=NI}
N 140 2000 120 2000 {lab=NI}
N 120 2000 120 2060 {lab=NI}
N 300 2000 280 2000 {lab=NI}
N 280 2000 280 2060 {lab=NI}
N 460 2000 440 2000 {lab=NI}
N 440 2000 440 2060 {lab=NI}
N -40 2060 120 2060 {lab=NI}
N 120 2060 280 2060 {lab=NI}
N 280 2060 440 2060 {lab=NI}
C {lab_pin.sym} -40 2060 0 0 {name=li14 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 2030 0 1 {name=li15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2030 0 1 {name=li16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2030 0 1 {name=li17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2030 0 1 {name=li18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=li19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2000 0 1 {name=li20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2000 0 1 {name=li21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2000 0 1 {name=li22 sig_type=std_logic lab=VSS}
T {Comparators: NMOS pairs 12u/1u (4 fingers each side, matched, no built-in offset) in weak inversion; charging device KA sinks from HG, reference KB into ND; upper pairs compare OUTx with U, lower pairs the shifted FLx with FOx (so all four work the same way, straight into HG, with no mirror)} -100 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2260 0 0 {name=KA1 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2260 0 0 {name=KB1 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2260 0 0 {name=KA2 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2260 0 0 {name=KB2 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2260 0 0 {name=KA3 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2260 0 0 {name=KB3 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2260 0 0 {name=KA4 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2260 0 0 {name=KB4 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2230 20 2200 {lab=HG}
N 500 2230 500 2200 {lab=HG}
N 980 2230 980 2200 {lab=HG}
N 1460 2230 1460 2200 {lab=HG}
N 20 2200 500 2200 {lab=HG}
N 500 2200 980 2200 {lab=HG}
N 980 2200 1460 2200 {lab=HG}
C {lab_pin.sym} 20 2200 0 0 {name=lk1 sig_type=std_logic lab=HG}
N 260 2230 260 2170 {lab=ND}
N 740 2230 740 2170 {lab=ND}
N 1220 2230 1220 2170 {lab=ND}
N 1700 2230 1700 2170 {lab=ND}
N 260 2170 740 2170 {lab=ND}
N 740 2170 1220 2170 {lab=ND}
N 1220 2170 1700 2170 {lab=ND}
C {lab_pin.sym} 1700 2170 0 1 {name=lk2 sig_type=std_logic lab=ND}
N 20 2290 20 2320 {lab=SK1}
N 20 2320 140 2320 {lab=SK1}
N 260 2290 260 2320 {lab=SK1}
N 260 2320 140 2320 {lab=SK1}
C {lab_pin.sym} 140 2320 0 1 {name=lk3 sig_type=std_logic lab=SK1}
N 500 2290 500 2320 {lab=SK2}
N 500 2320 620 2320 {lab=SK2}
N 740 2290 740 2320 {lab=SK2}
N 740 2320 620 2320 {lab=SK2}
C {lab_pin.sym} 620 2320 0 1 {name=lk4 sig_type=std_logic lab=SK2}
N 980 2290 980 2320 {lab=SK3}
N 980 2320 1100 2320 {lab=SK3}
N 1220 2290 1220 2320 {lab=SK3}
N 1220 2320 1100 2320 {lab=SK3}
C {lab_pin.sym} 1100 2320 0 1 {name=lk5 sig_type=std_logic lab=SK3}
N 1460 2290 1460 2320 {lab=SK4}
N 1460 2320 1580 2320 {lab=SK4}
N 1700 2290 1700 2320 {lab=SK4}
N 1700 2320 1580 2320 {lab=SK4}
C {lab_pin.sym} 1580 2320 0 1 {name=lk6 sig_type=std_logic lab=SK4}
N -20 2260 -60 2260 {lab=OUTI}
C {lab_pin.sym} -60 2260 0 0 {name=lk7 sig_type=std_logic lab=OUTI}
N 460 2260 420 2260 {lab=OUTQ}
C {lab_pin.sym} 420 2260 0 0 {name=lk8 sig_type=std_logic lab=OUTQ}
N 940 2260 900 2260 {lab=FL1}
C {lab_pin.sym} 900 2260 0 0 {name=lk9 sig_type=std_logic lab=FL1}
N 1420 2260 1380 2260 {lab=FL2}
C {lab_pin.sym} 1380 2260 0 0 {name=lk10 sig_type=std_logic lab=FL2}
N 220 2260 200 2260 {lab=U1}
N 200 2260 200 2350 {lab=U1}
C {lab_pin.sym} 200 2350 0 0 {name=lk11 sig_type=std_logic lab=U1}
N 700 2260 680 2260 {lab=U2}
N 680 2260 680 2350 {lab=U2}
C {lab_pin.sym} 680 2350 0 0 {name=lk12 sig_type=std_logic lab=U2}
N 1180 2260 1160 2260 {lab=FO1}
N 1160 2260 1160 2350 {lab=FO1}
C {lab_pin.sym} 1160 2350 0 0 {name=lk13 sig_type=std_logic lab=FO1}
N 1660 2260 1640 2260 {lab=FO2}
N 1640 2260 1640 2350 {lab=FO2}
C {lab_pin.sym} 1640 2350 0 0 {name=lk14 sig_type=std_logic lab=FO2}
C {lab_pin.sym} 20 2260 0 1 {name=lk15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 2260 0 1 {name=lk16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 2260 0 1 {name=lk17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2260 0 1 {name=lk18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2260 0 1 {name=lk19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2260 0 1 {name=lk20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2260 0 1 {name=lk21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2260 0 1 {name=lk22 sig_type=std_logic lab=VSS}
T {ND: PMOS diode PD 24u/1u takes the mean followers' (MA6, MQ6) and the reference devices' drains, so no NMOS sees VDDA (3.6 V) drain to bulk} -100 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2480 0 0 {name=PD l=1u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=ln1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2480 0 1 {name=ln2 sig_type=std_logic lab=VDDA}
N 20 2510 20 2540 {lab=ND}
N -20 2480 -40 2480 {lab=ND}
N -40 2480 -40 2540 {lab=ND}
N -40 2540 20 2540 {lab=ND}
C {lab_pin.sym} 20 2540 0 1 {name=ln3 sig_type=std_logic lab=ND}
T {Fast start: timer T (MTT 1u/2u, 0.5 uA from IB, into C_T 2.28 pF cmim || R_T 5 Mohm rhigh): T crosses the stealer MST's ~0.95 V at ~4.6 us (tt) after the bias comes on, past the DCC-CFA start-up excursion seen on the outputs (to ~5.1 us after OSC_EN at ss_cold); R_T also resets T (tau 11 us) while the bias is off, with no current} -100 2620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MTT l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 2820 0 0 {name=CT model=cap_cmim w=39u l=39u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 300 2820 0 0 {name=RT w=0.5u l=1840u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2670 0 1 {name=lf1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2700 0 1 {name=lf2 sig_type=std_logic lab=VDDA}
N -20 2700 -60 2700 {lab=IB}
C {lab_pin.sym} -60 2700 0 0 {name=lf3 sig_type=std_logic lab=IB}
N 20 2730 20 2760 {lab=T}
N 20 2760 160 2760 {lab=T}
N 160 2760 300 2760 {lab=T}
N 160 2760 160 2790 {lab=T}
N 300 2760 300 2790 {lab=T}
C {lab_pin.sym} 20 2760 0 0 {name=lf4 sig_type=std_logic lab=T}
C {lab_pin.sym} 160 2850 0 1 {name=lf5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 2850 0 1 {name=lf6 sig_type=std_logic lab=VSS}
T {Clamp MC1..3 1u/1u: three NMOS diodes in series hold T below ~2.6 V (I_T R_T reaches ~3.8 V with high rhigh, cold, at VDDA 3.6 V), so MST's gate stays under 3.3 V; off (pA) at the 0.95 V threshold} -100 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3240 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2970 20 2950 {lab=T}
N -20 3000 -40 3000 {lab=T}
N -40 3000 -40 2950 {lab=T}
N -40 2950 20 2950 {lab=T}
C {lab_pin.sym} 20 2950 0 1 {name=lf7 sig_type=std_logic lab=T}
N 20 3030 20 3060 {lab=TC1}
N 20 3060 20 3090 {lab=TC1}
N -20 3120 -40 3120 {lab=TC1}
N -40 3120 -40 3060 {lab=TC1}
N -40 3060 20 3060 {lab=TC1}
C {lab_pin.sym} 20 3060 0 1 {name=lf8 sig_type=std_logic lab=TC1}
N 20 3150 20 3180 {lab=TC2}
N 20 3180 20 3210 {lab=TC2}
N -20 3240 -40 3240 {lab=TC2}
N -40 3240 -40 3180 {lab=TC2}
N -40 3180 20 3180 {lab=TC2}
C {lab_pin.sym} 20 3180 0 1 {name=lf9 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 20 3270 0 1 {name=lf10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=lf11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3120 0 1 {name=lf12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3240 0 1 {name=lf13 sig_type=std_logic lab=VSS}
T {Fast-mode bias: MLF 2u/2u (1 uA), through the cascode MLC (below), into the NMOS diode MBF 1u/2u (NBF) until MST 1u/4u (gate T, ~0.95 V for 1 uA) takes it; MA8/MQ8 16u/2u (16 uA) boost the mean trackers' tails (slew 3.2 V/us, not 0.1: the means settle ~1.5 us after the bias), MIS 16u/2u takes the comparators' tail bias NI (up to 16 uA: IDIS/4 reached ~5 uA in the whole circuit while the DCC-CFA replica started; 4 uA lost) so HG stays at VDDA and VPK at 0 until the means are valid; fades over ~0.5 us as T passes MST's threshold} -100 3350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3440 0 0 {name=MLF l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3560 0 0 {name=MBF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3560 0 0 {name=MST l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3560 0 0 {name=MA8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 3560 0 0 {name=MQ8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3560 0 0 {name=MIS l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=lf14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 3440 0 1 {name=lf15 sig_type=std_logic lab=VDDA}
N -20 3440 -60 3440 {lab=IB}
C {lab_pin.sym} -60 3440 0 0 {name=lf16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 3470 0 1 {name=lf32 sig_type=std_logic lab=LC}
N 20 3500 20 3530 {lab=NBF}
N -20 3560 -40 3560 {lab=NBF}
N -40 3560 -40 3500 {lab=NBF}
N -40 3500 20 3500 {lab=NBF}
N 20 3500 180 3500 {lab=NBF}
N 180 3500 180 3530 {lab=NBF}
N 180 3500 240 3500 {lab=NBF}
N 240 3500 240 3620 {lab=NBF}
N 240 3620 280 3620 {lab=NBF}
N 280 3620 440 3620 {lab=NBF}
N 440 3620 600 3620 {lab=NBF}
N 300 3560 280 3560 {lab=NBF}
N 280 3560 280 3620 {lab=NBF}
N 460 3560 440 3560 {lab=NBF}
N 440 3560 440 3620 {lab=NBF}
N 620 3560 600 3560 {lab=NBF}
N 600 3560 600 3620 {lab=NBF}
C {lab_pin.sym} 240 3500 0 1 {name=lf17 sig_type=std_logic lab=NBF}
N 140 3560 120 3560 {lab=T}
C {lab_pin.sym} 120 3560 0 0 {name=lf18 sig_type=std_logic lab=T}
N 340 3530 340 3510 {lab=SA1}
C {lab_pin.sym} 340 3510 0 1 {name=lf19 sig_type=std_logic lab=SA1}
N 500 3530 500 3510 {lab=SQ1}
C {lab_pin.sym} 500 3510 0 1 {name=lf20 sig_type=std_logic lab=SQ1}
N 660 3530 660 3510 {lab=NI}
C {lab_pin.sym} 660 3510 0 1 {name=lf21 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 3590 0 1 {name=lf22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3590 0 1 {name=lf23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 3590 0 1 {name=lf24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3590 0 1 {name=lf25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 3590 0 1 {name=lf26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3560 0 1 {name=lf27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3560 0 1 {name=lf28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 3560 0 1 {name=lf29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 3560 0 1 {name=lf30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 3560 0 1 {name=lf31 sig_type=std_logic lab=VSS}
T {Estimated wire loads (go away once the cell is drawn)} -100 3700 0 0 0.3 0.3 {}
C {capa.sym} 0 3790 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 15 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3760 0 1 {name=l244 sig_type=std_logic lab=HG}
C {lab_pin.sym} 0 3820 0 1 {name=l245 sig_type=std_logic lab=VDDA}
C {capa.sym} 200 3790 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 215 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 3760 0 1 {name=l246 sig_type=std_logic lab=U1}
C {lab_pin.sym} 200 3820 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {capa.sym} 400 3790 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 415 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3760 0 1 {name=l248 sig_type=std_logic lab=U2}
C {lab_pin.sym} 400 3820 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {capa.sym} 600 3790 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 615 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3760 0 1 {name=l250 sig_type=std_logic lab=L1}
C {lab_pin.sym} 600 3820 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {capa.sym} 800 3790 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 815 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3760 0 1 {name=l252 sig_type=std_logic lab=L2}
C {lab_pin.sym} 800 3820 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 3790 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1015 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 3760 0 1 {name=l254 sig_type=std_logic lab=MO1}
C {lab_pin.sym} 1000 3820 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 3790 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1215 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3760 0 1 {name=l256 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 1200 3820 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 3790 0 0 {name=CW8 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load} 1415 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 3760 0 1 {name=l258 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1400 3820 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 3790 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1615 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 3760 0 1 {name=l260 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1600 3820 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 3790 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 1815 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 3760 0 1 {name=l262 sig_type=std_logic lab=T}
C {lab_pin.sym} 1800 3820 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {Level shift for the lower comparators: PMOS followers FO/FL 4u/1u (bulk VDDA), 1 uA each from FS 2u/2u (one IB unit, as MB1); they lift OUTx and Lx by one Vsg (~1 V), so that an NMOS pair resolves L down to 0.5 V (a 1 V peak at 3.0 V); both followers of a pair meet at the same voltage at the decision, so their Vsg cancel; slew 25 V/us into ~40 fF, twice a 1 V peak at 2 MHz. Clamps CO/CL 4u/1u (gate MO, one on each follower, matched) hold FO below MO + Vsg (2.85 V at ff_hot with a 1 V peak), so that no comparator gate sees more than 3.3 V; they conduct only above the mean, where the lower comparators do not decide. Followers and clamps return through the NMOS diode MFD 4u/2u (FD ~0.7 V), so that none sees VDDA from drain to bulk} -100 3900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4060 0 0 {name=FS1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4180 0 0 {name=FO1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4060 0 0 {name=FS2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4180 0 0 {name=FL1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4060 0 0 {name=FS3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4180 0 0 {name=FO2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4060 0 0 {name=FS4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4180 0 0 {name=FL2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 4060 -40 4060 {lab=IB}
N -40 4060 -40 4000 {lab=IB}
N 180 4060 160 4060 {lab=IB}
N 160 4060 160 4000 {lab=IB}
N 380 4060 360 4060 {lab=IB}
N 360 4060 360 4000 {lab=IB}
N 580 4060 560 4060 {lab=IB}
N 560 4060 560 4000 {lab=IB}
N -40 4000 160 4000 {lab=IB}
N 160 4000 360 4000 {lab=IB}
N 360 4000 560 4000 {lab=IB}
C {lab_pin.sym} -40 4000 0 0 {name=ls1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 4030 0 1 {name=ls2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 4030 0 1 {name=ls3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 4030 0 1 {name=ls4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 4030 0 1 {name=ls5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 4060 0 1 {name=ls6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 4060 0 1 {name=ls7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 4060 0 1 {name=ls8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 4060 0 1 {name=ls9 sig_type=std_logic lab=VDDA}
N 20 4090 20 4120 {lab=FO1}
N 20 4120 20 4150 {lab=FO1}
C {lab_pin.sym} 20 4120 0 1 {name=ls10 sig_type=std_logic lab=FO1}
N 220 4090 220 4120 {lab=FL1}
N 220 4120 220 4150 {lab=FL1}
C {lab_pin.sym} 220 4120 0 1 {name=ls11 sig_type=std_logic lab=FL1}
N 420 4090 420 4120 {lab=FO2}
N 420 4120 420 4150 {lab=FO2}
C {lab_pin.sym} 420 4120 0 1 {name=ls12 sig_type=std_logic lab=FO2}
N 620 4090 620 4120 {lab=FL2}
N 620 4120 620 4150 {lab=FL2}
C {lab_pin.sym} 620 4120 0 1 {name=ls13 sig_type=std_logic lab=FL2}
N -20 4180 -60 4180 {lab=OUTI}
C {lab_pin.sym} -60 4180 0 0 {name=ls14 sig_type=std_logic lab=OUTI}
N 180 4180 140 4180 {lab=L1}
C {lab_pin.sym} 140 4180 0 0 {name=ls15 sig_type=std_logic lab=L1}
N 380 4180 340 4180 {lab=OUTQ}
C {lab_pin.sym} 340 4180 0 0 {name=ls16 sig_type=std_logic lab=OUTQ}
N 580 4180 540 4180 {lab=L2}
C {lab_pin.sym} 540 4180 0 0 {name=ls17 sig_type=std_logic lab=L2}
C {lab_pin.sym} 20 4180 0 1 {name=ls18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 4180 0 1 {name=ls19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 4180 0 1 {name=ls20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 4180 0 1 {name=ls21 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4180 0 0 {name=CO1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4180 0 0 {name=CL1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4180 0 0 {name=CO2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 4180 0 0 {name=CL2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 4300 0 0 {name=MFD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 4150 820 4120 {lab=FO1}
C {lab_pin.sym} 820 4120 0 1 {name=ls26 sig_type=std_logic lab=FO1}
N 1020 4150 1020 4120 {lab=FL1}
C {lab_pin.sym} 1020 4120 0 1 {name=ls27 sig_type=std_logic lab=FL1}
N 1220 4150 1220 4120 {lab=FO2}
C {lab_pin.sym} 1220 4120 0 1 {name=ls28 sig_type=std_logic lab=FO2}
N 1420 4150 1420 4120 {lab=FL2}
C {lab_pin.sym} 1420 4120 0 1 {name=ls29 sig_type=std_logic lab=FL2}
N 780 4180 760 4180 {lab=MO1}
C {lab_pin.sym} 760 4180 0 0 {name=ls30 sig_type=std_logic lab=MO1}
N 980 4180 960 4180 {lab=MO1}
C {lab_pin.sym} 960 4180 0 0 {name=ls31 sig_type=std_logic lab=MO1}
N 1180 4180 1160 4180 {lab=MO2}
C {lab_pin.sym} 1160 4180 0 0 {name=ls32 sig_type=std_logic lab=MO2}
N 1380 4180 1360 4180 {lab=MO2}
C {lab_pin.sym} 1360 4180 0 0 {name=ls33 sig_type=std_logic lab=MO2}
C {lab_pin.sym} 820 4180 0 1 {name=ls34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 4180 0 1 {name=ls35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 4180 0 1 {name=ls36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 4180 0 1 {name=ls37 sig_type=std_logic lab=VDDA}
N 20 4210 20 4240 {lab=FD}
N 220 4210 220 4240 {lab=FD}
N 420 4210 420 4240 {lab=FD}
N 620 4210 620 4240 {lab=FD}
N 820 4210 820 4240 {lab=FD}
N 1020 4210 1020 4240 {lab=FD}
N 1220 4210 1220 4240 {lab=FD}
N 1420 4210 1420 4240 {lab=FD}
N 20 4240 220 4240 {lab=FD}
N 220 4240 420 4240 {lab=FD}
N 420 4240 620 4240 {lab=FD}
N 620 4240 820 4240 {lab=FD}
N 820 4240 1020 4240 {lab=FD}
N 1020 4240 1220 4240 {lab=FD}
N 1220 4240 1420 4240 {lab=FD}
N 1420 4240 1540 4240 {lab=FD}
N 1540 4240 1600 4240 {lab=FD}
N 1600 4240 1600 4270 {lab=FD}
N 1540 4240 1540 4300 {lab=FD}
N 1540 4300 1560 4300 {lab=FD}
C {lab_pin.sym} 1600 4240 0 1 {name=ls38 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1600 4330 0 1 {name=ls39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 4300 0 1 {name=ls40 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 3790 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 2015 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3760 0 1 {name=l332 sig_type=std_logic lab=FO1}
C {lab_pin.sym} 2000 3820 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {capa.sym} 2200 3790 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 2215 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 3760 0 1 {name=l334 sig_type=std_logic lab=FL1}
C {lab_pin.sym} 2200 3820 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 3790 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 2415 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 3760 0 1 {name=l336 sig_type=std_logic lab=FO2}
C {lab_pin.sym} 2400 3820 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {capa.sym} 2600 3790 0 0 {name=CW14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 2615 3780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 3760 0 1 {name=l338 sig_type=std_logic lab=FL2}
C {lab_pin.sym} 2600 3820 0 1 {name=l339 sig_type=std_logic lab=VSS}
T {Cascodes: MHC 4u/1u under the hold copy MH1 and MLC 2u/1u under MLF, each in a well of its own (bulk at its source), gate VBC = VDDA - 2 Vsg: MH1 and MLF have their drains near 0 V (HV with no amplitude; NBF once MST has taken the current), which put 3.5 and 3.57 V across them at ff_hot (DR-7 allows 3.3 V); now HC and LC sit one Vsg below VDDA and no device of the cell sees more than 3.2 V. VBC from two PMOS diodes PB1/PB2 2u/2u at 1 uA (NB3 2u/4u, an NB copy)} -100 4400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4560 0 0 {name=PB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4680 0 0 {name=PB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4820 0 0 {name=NB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4620 0 0 {name=MHC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4620 0 0 {name=MLC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=lc1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 4560 0 1 {name=lc2 sig_type=std_logic lab=VDDA}
N 20 4590 20 4610 {lab=PB1}
N -20 4560 -40 4560 {lab=PB1}
N -40 4560 -40 4610 {lab=PB1}
N -40 4610 20 4610 {lab=PB1}
N 20 4610 20 4650 {lab=PB1}
C {lab_pin.sym} 20 4610 0 1 {name=lc3 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 20 4680 0 1 {name=lc4 sig_type=std_logic lab=PB1}
N 20 4710 20 4740 {lab=VBC}
N -20 4680 -40 4680 {lab=VBC}
N -40 4680 -40 4740 {lab=VBC}
N -40 4740 20 4740 {lab=VBC}
N 20 4740 20 4760 {lab=VBC}
N 20 4760 20 4790 {lab=VBC}
N 20 4760 240 4760 {lab=VBC}
N 240 4760 460 4760 {lab=VBC}
N 240 4760 240 4620 {lab=VBC}
N 240 4620 280 4620 {lab=VBC}
N 460 4760 460 4620 {lab=VBC}
N 460 4620 480 4620 {lab=VBC}
C {lab_pin.sym} 20 4760 0 0 {name=lc5 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -20 4820 0 0 {name=lc6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 4850 0 1 {name=lc7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4820 0 1 {name=lc8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4590 0 1 {name=lc9 sig_type=std_logic lab=HC}
C {lab_pin.sym} 320 4620 0 1 {name=lc10 sig_type=std_logic lab=HC}
C {lab_pin.sym} 320 4650 0 1 {name=lc11 sig_type=std_logic lab=HV}
C {lab_pin.sym} 520 4590 0 1 {name=lc12 sig_type=std_logic lab=LC}
C {lab_pin.sym} 520 4620 0 1 {name=lc13 sig_type=std_logic lab=LC}
C {lab_pin.sym} 520 4650 0 1 {name=lc14 sig_type=std_logic lab=NBF}
