v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jq_kick: the start kick. While KICK is high, N1 is held at VKICK (VCM + 50 mV) and N2 at VCM;
both are released together, so the oscillation grows from a defined 50 mV state (second review, case 2).} -400 -420 0 0 0.25 0.25 {}
T {M1-M4: transmission gates. Only the hold matters: the loop's currents into N during KICK are
a few uA (Ix of the other half, Z-output offsets), so about 2 kohm holds N within a few mV.
PMOS 10u/0.5u (4 fingers): Vsg 1.1 V or more at every supply (KICKB low is at most 0.6 V) with
the body effect of a well at VDDA; NMOS 4u/0.6u (2 fingers) helps at the high supply. Off, they
add about 15 fF to N1, N2 (counted in the node's 0.4 pF). Wells at VDDA, bodies at VSS: no
junction at N forward biased.} -400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=KICK}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=VKICK}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.5u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=VKICK}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=KICKB}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=N1}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p9 lab=N2}
C {lab_pin.sym} -20 200 0 0 {name=p10 lab=KICK}
C {lab_pin.sym} 20 230 0 1 {name=p11 lab=VCM}
C {lab_pin.sym} 20 200 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M4 l=0.5u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p13 lab=VCM}
C {lab_pin.sym} 180 200 0 0 {name=p14 lab=KICKB}
C {lab_pin.sym} 220 230 0 1 {name=p15 lab=N2}
C {lab_pin.sym} 220 200 0 1 {name=p16 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p17 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p18 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p19 lab=KICK}
C {ipin.sym} -300 -140 0 0 {name=p20 lab=KICKB}
C {iopin.sym} -300 -120 0 0 {name=p21 lab=VKICK}
C {iopin.sym} -300 -100 0 0 {name=p22 lab=VCM}
C {iopin.sym} -300 -80 0 0 {name=p23 lab=N1}
C {iopin.sym} -300 -60 0 0 {name=p24 lab=N2}
