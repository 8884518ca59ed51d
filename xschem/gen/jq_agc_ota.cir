* jq_agc_ota: source of xschem/jq_agc_ota.sch and .sym (python3 xschem/gen/cir2sch.py xschem/gen/jq_agc_ota.cir; syntax in its docstring)
.subckt jq_agc_ota VDDA VSS IB VPK AREF RUN RUNB VC VCP
*T IB input: PMOS diode MB0 40u/2u (20 fingers, 10 uA) with its cascode MB1; RC 30 kohm rppd makes the IB pin 0.3 V below the diode gate: the PMOS cascode bias VBPC
XMB0 YB NB VDDA VDDA sg13_hv_pmos w=40u l=2u ng=20
XMB1 NB IB YB VDDA sg13_hv_pmos w=40u l=2u ng=20
XRC NB IB VSS rppd w=1u l=114u b=0
*T NMOS bias: 1 uA (MN0/MN1) into diode MN2 4u/4u with 300 kohm rhigh on top: VBNC = VBN + 0.3 V
XMN0 YN NB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=2
XMN1 VBNC IB YN VDDA sg13_hv_pmos w=4u l=2u ng=2
XRN VBNC VBN VSS rhigh w=1u l=212u b=0
XMN2 VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
*T Input pair MP1/MP2 1u/10u in moderate inversion at 22 nA each (tail 44 nA from MT0 0.5u/6.25u, 1/400 of the IB diode's W/L), n-well at ST: gm_o 0.27 uS, linear to about +-100 mV, +-44 nA at full steer (1.5 mV/us into C_AGC). The first cut's 9 nA weak-inversion pair (0.11 uS, +-9 nA beyond +-70 mV) left the whole loop crawling after the preset (design notes)
XMT0 ST NB VDDA VDDA sg13_hv_pmos w=0.5u l=6.25u ng=1
XMP1 F1 AREF ST ST sg13_hv_pmos w=1u l=10u ng=1
XMP2 F2 VPK ST ST sg13_hv_pmos w=1u l=10u ng=1
*T Fold: sinks MS1/MS2 0.5u/4u at 121 nA (1/8 of the 1 uA bias diode; above the 44 nA tail at full steer), NMOS cascodes MC1/MC2 2u/2u at VBNC (F at ~0.35 V)
XMS1 F1 VBN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMS2 F2 VBN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMC1 O1 VBNC F1 VSS sg13_hv_nmos w=2u l=2u ng=1
XMC2 VC VBNC F2 VSS sg13_hv_nmos w=2u l=2u ng=1
*T PMOS load: wide-swing cascoded mirror ML0..3 2u/4u at ~100 nA, cascode gate at the IB pin (VBPC)
XML0 Y1 O1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XML1 O1 IB Y1 VDDA sg13_hv_pmos w=2u l=4u ng=1
XML2 Y2 O1 VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XML3 VC IB Y2 VDDA sg13_hv_pmos w=2u l=4u ng=1
*T Boost (large signal only): pair MD1/MD2 8u/2u, tail 1 uA; beyond ~70 mV of |VPK - AREF| (above the 40 mV of a 10 % AREF step) the larger side's current above a 0.85 uA sink (MD3, MD6) flows in a diode (MD4, MD7) and is mirrored 1:1 out of VC (MD5) or into VC (MD8-MD10): up to 0.15 uA (x5 gave a relay limit cycle at start-up) to unwind the preset or to recover a low amplitude; nothing at lock
XMT2 YT2 NB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=2
XMT3 SB RUNB YT2 VDDA sg13_hv_pmos w=2u l=1u ng=1
XMD1 RB2 VPK SB SB sg13_hv_pmos w=8u l=2u ng=2
XMD2 RB AREF SB SB sg13_hv_pmos w=8u l=2u ng=2
XMD3 RB VBN VSS VSS sg13_hv_nmos w=3.4u l=4u ng=1
XMD4 RB RB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMD5 VC RB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMD6 RB2 VBN VSS VSS sg13_hv_nmos w=3.4u l=4u ng=1
XMD7 RB2 RB2 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMD8 PB2 RB2 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMD9 PB2 PB2 VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
XMD10 VC PB2 VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
*T PI network: R_Z 667 kohm rppd (0.5u x 1300u; rppd, not rhigh, holds the zero within +-20 % over corners), C_AGC 29.8 pF cmim 141u x 141u: zero 8 kHz (12 kHz gave 24-28 % overshoot at ff_hot; the bench holds 40 kHz crossover, PM 58 deg)
XRZ VC VZ VSS rppd w=0.5u l=1300u b=0
XCA VZ VSS cap_cmim w=141u l=141u
*T Tracking preset: back-to-back PMOS SW1/SW2 10u/0.5u (common n-well SWM, gates at RUN: on while RUN is low, no junction forward at either side) tie the C_AGC node VZ to the buffered VCP (VC = VZ + I_OTA R_Z); R_on ~4 kohm each, so the buffer charges C_AGC to within 2 % of the preset in ~2 us (4u/1u took ~15 us with the unbuffered replica); the boost tail is off (MT3, gate RUNB); the main pair stays biased (its common node ST takes ~8 us after the bias to wake at 8.8 nA; until then VC = VZ, after it VC = VZ + I_OTA R_Z, up to 6 mV)
XSW1 VZ RUN SWM SWM sg13_hv_pmos w=10u l=0.5u ng=1
XSW2 VCP RUN SWM SWM sg13_hv_pmos w=10u l=0.5u ng=1
*T Estimated wire loads (go away once the cell is drawn)
CW1 VC VSS 20f
CW2 F1 VSS 5f
CW3 F2 VSS 5f
CW4 O1 VSS 5f
CW5 ST VSS 5f
.ends
