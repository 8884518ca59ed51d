* jq_pkdet: source of xschem/jq_pkdet.sch and .sym (python3 xschem/gen/cir2sch.py xschem/gen/jq_pkdet.cir; syntax in its docstring)
.subckt jq_pkdet VDDA VSS IB OUTI OUTQ IDIS VPK
*T Bias: MB0 20u/2u (4 fingers) PMOS diode at IB, 10 uA, Vov ~0.15 V; MB1 one 2u finger = 1 uA into the NMOS diode MB2 2u/4u (NB)
XMB0 IB IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
XMB1 NB IB VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
XMB2 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
*T Mean trackers (I: MA*, Q: MQ*): NMOS pair 4u/2u, tail 0.5 uA, into C_M 5 pF: slews 0.1 V/us (start-up ~16 us), +-38 mV triangle at 0.5 MHz, in quadrature with the peaks; follower MA6 4u/1u at 1 uA gives a low-impedance mean MO for the threshold resistors and closes the loop
XMA1 PA1 OUTI SA1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMA2 GM1 MO1 SA1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMA3 PA1 PA1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XMA4 GM1 PA1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XMA5 SA1 NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XCM1 GM1 VSS cap_cmim w=58u l=58u
XMA6 ND GM1 MO1 VSS sg13_hv_nmos w=4u l=1u ng=1
XMA7 MO1 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMQ1 PQ1 OUTQ SQ1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMQ2 GM2 MO2 SQ1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMQ3 PQ1 PQ1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XMQ4 GM2 PQ1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XMQ5 SQ1 NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XCM2 GM2 VSS cap_cmim w=58u l=58u
XMQ6 ND GM2 MO2 VSS sg13_hv_nmos w=4u l=1u ng=1
XMQ7 MO2 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
*T Hold: HG on C_H 0.15 pF (+ ~0.1 pF of devices) to VDDA; four matched copies MH 4u/2u with 300 kohm rhigh degeneration give I_H = 2 uA at 0.4 V (gm 3 uS, linear); C_H sets ripple 1.4 % at 0.5 MHz and the follow rate of a growing envelope (lag ~0.5 us at tau 1.3 us)
XCH VDDA HG cap_cmim w=10u l=10u
XRS1 VDDA RS1 VSS rhigh w=1u l=212u b=0
XRS2 VDDA RS2 VSS rhigh w=1u l=212u b=0
XRS3 VDDA RS3 VSS rhigh w=1u l=212u b=0
XRS4 VDDA RS4 VSS rhigh w=1u l=212u b=0
XMH1 HV HG RS1 VDDA sg13_hv_pmos w=4u l=2u ng=1
XMH2 U1 HG RS2 VDDA sg13_hv_pmos w=4u l=2u ng=1
XMH3 U2 HG RS3 VDDA sg13_hv_pmos w=4u l=2u ng=1
XMH4 NL HG RS4 VDDA sg13_hv_pmos w=4u l=2u ng=1
XMN0 NL NL VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMN1 L1 NL VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMN2 L2 NL VSS VSS sg13_hv_nmos w=4u l=4u ng=1
*T Thresholds U = MO + I_H R, L = MO - I_H R; VPK = I_H R: all five R 200 kohm rhigh 1u/141u, matched, so VPK equals the threshold offset; RF/CF 200 kohm / 1.35 pF (590 kHz) filter the ripple
XRA1 U1 MO1 VSS rhigh w=1u l=141u b=0
XRA2 MO1 L1 VSS rhigh w=1u l=141u b=0
XRA3 U2 MO2 VSS rhigh w=1u l=141u b=0
XRA4 MO2 L2 VSS rhigh w=1u l=141u b=0
XRB HV VSS VSS rhigh w=1u l=141u b=0
XRF HV VPK VSS rhigh w=1u l=141u b=0
XCF VPK VSS cap_cmim w=30u l=30u
*T IDIS: MI0 16u/2u PMOS diode; MI1 1u/2u discharges HG with IDIS/16 (0.1 uA at 0.5 MHz, f-proportional, so ripple and threshold offset do not change with f); MI4 one 4u finger (IDIS/4) into the NMOS diode MI5
XMI0 IDIS IDIS VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4
XMI1 HG IDIS VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1
XMI4 NI IDIS VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XMI5 NI NI VSS VSS sg13_hv_nmos w=4u l=4u ng=1
*T Comparator tails MI6..9 4u/4u: IDIS/4 each (0.43 to 1.7 uA), f-proportional so that the weak-inversion comparators keep one threshold offset at every f
XMI6 SK1 NI VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMI7 SK2 NI VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMI8 SK3 NI VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMI9 SK4 NI VSS VSS sg13_hv_nmos w=4u l=4u ng=1
*T Comparators: NMOS pairs L 1u in weak inversion; charging device KA 13.6u sinks from HG, reference KB 12u: the 1.13 ratio sets mean(VPK)/peak = 1.00 (tuned at tt); upper pairs compare OUTx with U, lower pairs L with OUTx
XKA1 HG OUTI SK1 VSS sg13_hv_nmos w=13.6u l=1u ng=4
XKB1 ND U1 SK1 VSS sg13_hv_nmos w=12u l=1u ng=3
XKA2 HG OUTQ SK2 VSS sg13_hv_nmos w=13.6u l=1u ng=4
XKB2 ND U2 SK2 VSS sg13_hv_nmos w=12u l=1u ng=3
XKA3 HG L1 SK3 VSS sg13_hv_nmos w=13.6u l=1u ng=4
XKB3 ND OUTI SK3 VSS sg13_hv_nmos w=12u l=1u ng=3
XKA4 HG L2 SK4 VSS sg13_hv_nmos w=13.6u l=1u ng=4
XKB4 ND OUTQ SK4 VSS sg13_hv_nmos w=12u l=1u ng=3
*T ND: PMOS diode PD 24u/1u takes the followers' and reference devices' drains, so no NMOS sees VDDA (3.6 V) drain to bulk
XPD ND ND VDDA VDDA sg13_hv_pmos w=24u l=1u ng=6
*T Fast start: timer T (MTT 1u/2u, 0.5 uA from IB, into C_T 2.28 pF cmim || R_T 5 Mohm rhigh): T crosses the stealer MST's ~0.95 V at ~4.6 us (tt) after the bias comes on, past the DCC-CFA start-up excursion seen on the outputs (to ~5.1 us after OSC_EN at ss_cold); R_T also resets T (tau 11 us) while the bias is off, with no current
XMTT T IB VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1
XCT T VSS cap_cmim w=39u l=39u
XRT T VSS VSS rhigh w=0.5u l=1840u b=0
*T Clamp MC1..3 1u/1u: three NMOS diodes in series hold T below ~2.6 V (I_T R_T reaches ~3.8 V with high rhigh, cold, at VDDA 3.6 V), so MST's gate stays under 3.3 V; off (pA) at the 0.95 V threshold
XMC1 T T TC1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMC2 TC1 TC1 TC2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMC3 TC2 TC2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
*T Fast-mode bias: MLF 2u/2u (1 uA) into the NMOS diode MBF 1u/2u (NBF) until MST 1u/4u (gate T, ~0.95 V for 1 uA) takes it; MA8/MQ8 16u/2u (16 uA) boost the mean trackers' tails (slew 3.2 V/us, not 0.1: the means settle ~1.5 us after the bias), MIS 16u/2u takes the comparators' tail bias NI (up to 16 uA: IDIS/4 reached ~5 uA in the whole circuit while the DCC-CFA replica started; 4 uA lost) so HG stays at VDDA and VPK at 0 until the means are valid; fades over ~0.5 us as T passes MST's threshold
XMLF NBF IB VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
XMBF NBF NBF VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMST NBF T VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMA8 SA1 NBF VSS VSS sg13_hv_nmos w=16u l=2u ng=2
XMQ8 SQ1 NBF VSS VSS sg13_hv_nmos w=16u l=2u ng=2
XMIS NI NBF VSS VSS sg13_hv_nmos w=16u l=2u ng=2
*T Estimated wire loads (go away once the cell is drawn)
CW1 HG VDDA 10f
CW2 U1 VSS 10f
CW3 U2 VSS 10f
CW4 L1 VSS 10f
CW5 L2 VSS 10f
CW6 MO1 VSS 10f
CW7 MO2 VSS 10f
CW8 VPK VSS 20f
CW9 NBF VSS 10f
CW10 T VSS 10f
.ends
