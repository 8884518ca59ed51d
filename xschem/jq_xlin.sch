v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_xlin: the X-stage linearizer of jq_dcc_cfa, a candidate not yet instantiated (design notes, Amplitude-loop plant). Placed inside jq_dcc_cfa with XB, XA, XAC on its nodes xb, xa, xac, it also adds} -600 -460 0 0 0.3 0.3 {}
T {the two fingers MSB3, MSA3 (with MSCA3) that bring the chain's sources MSB, MSA (8 fingers of 8u each) to 10 fingers, the 1.25 I_B0 the trim is balanced against (with MSB2, MSA2: 1.28125 I_B0)} -600 -430 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=T}
C {ipin.sym} -600 120 0 0 {name=p3 lab=U}
C {ipin.sym} -600 160 0 0 {name=p4 lab=PQ}
C {ipin.sym} -600 200 0 0 {name=p5 lab=NQ}
C {ipin.sym} -600 240 0 0 {name=p6 lab=VPC}
C {ipin.sym} -600 280 0 0 {name=p7 lab=VNC}
C {ipin.sym} -600 320 0 0 {name=p8 lab=VNCA}
C {iopin.sym} -600 360 0 0 {name=p9 lab=XB}
C {iopin.sym} -600 400 0 0 {name=p10 lab=XA}
C {iopin.sym} -600 440 0 0 {name=p11 lab=XAC}
T {X-stage linearizer (design notes: the core's expansion): the chain current I5 = I8 is trimmed by the class-AB sum, I_B = (1 + b) I_B0 - b (I3 + I4)/4, b = 9/32} 0 160 0 0 0.25 0.25 {}
T {Weak inversion holds I3 I4 fixed, so I3 + I4 = 2 I_Q cosh u rises with the signal and R_X falls (+44 %/V at 0.5 MHz, plant pole +7e5 /s). With I_B trimmed as above,} 0 185 0 0 0.15 0.15 {}
T {Ix = 2 I_Q sinh u (1 + b)/(1 + b cosh u): the cubic term cancels at b = 1/2 in pure weak inversion; b = 9/32 was chosen from runs of the cell (g' = -5 %/V at 0.5 MHz at tt, ss_cold, ff_hot).} 0 201 0 0 0.15 0.15 {}
T {MLT3 (2 units of I3/16) and MLU4 (2 units of I4/16) copy I3/8 and I4/8; MLF0/MLF1 turn I4/8 into a source, so LS sums (I3 + I4)/8 into MLS0 (16 units of 2u/2u);} 0 217 0 0 0.15 0.15 {}
T {MLS1 (9 units) sinks 9/16 of it from B, MLS2 (9 units) feeds the MLQ0/MLQ1 mirror that sources the same into A: both chain ends trimmed alike, N stays at Y.} 0 233 0 0 0.15 0.15 {}
T {MSB2 2u/2u and MSA2 2u/4u add 1/32 I_B0 to the chain's sources (MSB, MSA 10 fingers of 8u: 1.25 I_B0), so that (1 + b) I_B0 = 1.28125 I_B0. MLK2 (1u/10u, 10 x the W/L of MLD, which MLR feeds 1/8 I_B0: one 8u finger of MSA)} 0 249 0 0 0.15 0.15 {}
T {limits the trim of A to about 1.25 I_B0, under the 1.28 I_B0 source: without it the DC solution I5 = I8 = 0, A floating up to N and M2 starved by MC2 exists (found at ff, 85 C, ISETX 2.6 uA). MLK2 is small: a 50u-long clamp loaded A and gave 7 % HD of Ix.} 0 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MLT3 l=500n w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l1001 lab=VDDA}
C {lab_pin.sym} 80 300 0 0 {name=l1002 lab=T}
C {lab_pin.sym} 120 300 0 1 {name=l1003 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 410 0 0 {name=MLCT3 l=500n w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 410 0 0 {name=l1004 lab=VPC}
C {lab_pin.sym} 120 440 0 1 {name=l1005 lab=LS}
C {lab_pin.sym} 120 410 0 1 {name=l1006 lab=VDDA}
N 120 330 120 380 {lab=lt3c}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 300 0 0 {name=MLCU4 l=600n w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l1007 lab=lfp}
C {lab_pin.sym} 340 300 0 0 {name=l1008 lab=VNC}
C {lab_pin.sym} 380 300 0 1 {name=l1009 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 410 0 0 {name=MLU4 l=600n w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l1010 lab=U}
C {lab_pin.sym} 380 440 0 1 {name=l1011 lab=VSS}
C {lab_pin.sym} 380 410 0 1 {name=l1012 lab=VSS}
N 380 330 380 380 {lab=lu4c}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 300 0 0 {name=MLF0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l1013 lab=VDDA}
C {lab_pin.sym} 640 300 0 1 {name=l1014 lab=VDDA}
N 600 300 600 330 {lab=lfp}
N 600 330 640 330 {lab=lfp}
C {lab_pin.sym} 640 330 0 1 {name=l1015 lab=lfp}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 300 0 0 {name=MLF1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l1016 lab=VDDA}
C {lab_pin.sym} 860 300 0 0 {name=l1017 lab=lfp}
C {lab_pin.sym} 900 330 0 1 {name=l1018 lab=LS}
C {lab_pin.sym} 900 300 0 1 {name=l1019 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 300 0 0 {name=MLS0 l=2u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 330 0 1 {name=l1020 lab=VSS}
C {lab_pin.sym} 1160 300 0 1 {name=l1021 lab=VSS}
N 1120 300 1120 270 {lab=LS}
N 1120 270 1160 270 {lab=LS}
C {lab_pin.sym} 1160 270 0 1 {name=l1022 lab=LS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MLS1 l=2u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l1023 lab=XB}
C {lab_pin.sym} 1380 300 0 0 {name=l1024 lab=LS}
C {lab_pin.sym} 1420 330 0 1 {name=l1025 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l1026 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 300 0 0 {name=MLS2 l=2u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l1027 lab=lfq}
C {lab_pin.sym} 1640 300 0 0 {name=l1028 lab=LS}
C {lab_pin.sym} 1680 330 0 1 {name=l1029 lab=VSS}
C {lab_pin.sym} 1680 300 0 1 {name=l1030 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 300 0 0 {name=MLQ0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l1031 lab=VDDA}
C {lab_pin.sym} 1940 300 0 1 {name=l1032 lab=VDDA}
N 1900 300 1900 330 {lab=lfq}
N 1900 330 1940 330 {lab=lfq}
C {lab_pin.sym} 1940 330 0 1 {name=l1033 lab=lfq}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 300 0 0 {name=MLQ1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 270 0 1 {name=l1034 lab=VDDA}
C {lab_pin.sym} 2160 300 0 0 {name=l1035 lab=lfq}
C {lab_pin.sym} 2200 300 0 1 {name=l1036 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 410 0 0 {name=MLK2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 410 0 0 {name=l1037 lab=lkg}
C {lab_pin.sym} 2200 440 0 1 {name=l1038 lab=XA}
C {lab_pin.sym} 2200 410 0 1 {name=l1039 lab=VDDA}
N 2200 330 2200 380 {lab=lp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 300 0 0 {name=MLD l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 270 0 1 {name=l1040 lab=VDDA}
C {lab_pin.sym} 2460 300 0 1 {name=l1041 lab=VDDA}
N 2420 300 2420 330 {lab=lkg}
N 2420 330 2460 330 {lab=lkg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 410 0 0 {name=MLR l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 0 {name=l1042 lab=NQ}
C {lab_pin.sym} 2460 440 0 1 {name=l1043 lab=VSS}
C {lab_pin.sym} 2460 410 0 1 {name=l1044 lab=VSS}
N 2460 330 2460 380 {lab=lkg}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MSB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l1045 lab=VDDA}
C {lab_pin.sym} 80 600 0 0 {name=l1046 lab=PQ}
C {lab_pin.sym} 120 630 0 1 {name=l1047 lab=XB}
C {lab_pin.sym} 120 600 0 1 {name=l1048 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=MSA2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l1049 lab=XAC}
C {lab_pin.sym} 340 600 0 0 {name=l1050 lab=NQ}
C {lab_pin.sym} 380 630 0 1 {name=l1051 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l1052 lab=VSS}
T {Chain sources' extra fingers: MSB3 2 x 8u/2u (as MSB's), MSA3 2 x 8u/4u (as MSA's) with its cascode MSCA3 2 x 2u/0.6u (as MSCA's)} 0 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 700 0 0 {name=MSB3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l2001 lab=VDDA}
C {lab_pin.sym} 600 700 0 0 {name=l2002 lab=PQ}
C {lab_pin.sym} 640 730 0 1 {name=l2003 lab=XB}
C {lab_pin.sym} 640 700 0 1 {name=l2004 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 700 0 0 {name=MSA3 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l2005 lab=XAC}
C {lab_pin.sym} 860 700 0 0 {name=l2006 lab=NQ}
C {lab_pin.sym} 900 730 0 1 {name=l2007 lab=VSS}
C {lab_pin.sym} 900 700 0 1 {name=l2008 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 700 0 0 {name=MSCA3 l=600n w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 670 0 1 {name=l2009 lab=XA}
C {lab_pin.sym} 1120 700 0 0 {name=l2010 lab=VNCA}
C {lab_pin.sym} 1160 730 0 1 {name=l2011 lab=XAC}
C {lab_pin.sym} 1160 700 0 1 {name=l2012 lab=VSS}
C {lab_pin.sym} 120 330 0 1 {name=l1101 lab=lt3c}
C {lab_pin.sym} 380 330 0 1 {name=l1102 lab=lu4c}
C {lab_pin.sym} 2200 330 0 1 {name=l1103 lab=lp}
C {lab_pin.sym} 2460 330 0 1 {name=l1104 lab=lkg}
