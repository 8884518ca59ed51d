* jq_vi: source of xschem/jq_vi.sch and .sym (python3 xschem/gen/cir2sch.py xschem/gen/jq_vi.cir; syntax in its docstring)
.subckt jq_vi VDDA VSS IB VC RUN RUNB ISBA ISBB VCP IAP
*T IB input: PMOS diode MB0 48u/2u (24 unit fingers of 2u, 10 uA) with its cascode MB1; RC 50 kohm rppd makes the IB pin 0.5 V below the diode gate: the cascode bias VBPC, room for the outputs at 25 uA
XMB0 YB NB VDDA VDDA sg13_hv_pmos w=48u l=2u ng=24
XMB1 NB IB YB VDDA sg13_hv_pmos w=48u l=2u ng=24
XRC NB IB VSS rppd w=1u l=190u b=0
*T Replica: MR0/MR1 8 units from IB (3.33 uA) less I_A/20 (MQ3), through the level shifter MF1 into NR 24u/4u + 120 kohm rppd, diode-connected: VCPR is the VC that gives the preset 14/4 x (8/24 IB - I_A/20) = 1.167 IB - 0.175 I_A. The I_SETB that holds the oscillation falls as the tuning raises I_A (tt: 9.2 to 9.8 uA at 0.47 MHz, about 8.0 at 0.9 MHz, about 6.7 at 2 MHz, design notes); the preset follows it at 1.05 to 1.16 times. A fixed 7 or 6 units gave 1.27 times at 1 MHz (the loop crawled) or 0.92 times at 0.5 MHz (the kick decayed)
XMR0 YR NB VDDA VDDA sg13_hv_pmos w=16u l=2u ng=8
XMR1 VCPS IB YR VDDA sg13_hv_pmos w=16u l=2u ng=8
*T I_A input: IAP takes the replica copy I_A/4 that DCC-CFA B sinks (its IAO pin) from the PMOS diode MQ0 (5 units 2u/4u); MQ1 (1 unit) gives I_A/20 to the NMOS diode MQ2, and MQ3 sinks it from the replica node VCPS (above MF1, so MF1, NR and the buffer's copies all carry the same current). L 4u for matching; 0.06 to 2 uA over the tuning range
XMQ0 IAP IAP VDDA VDDA sg13_hv_pmos w=10u l=4u ng=5
XMQ1 QN IAP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
XMQ2 QN QN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMQ3 VCPS QN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMF1 VCPS VCPS VCPR VSS sg13_hv_nmos w=40u l=2u ng=4
XNR VCPR VCPR SR VSS sg13_hv_nmos w=24u l=4u ng=6
XRR SR VSS VSS rppd w=1u l=464u b=0
*T VCP buffer (open loop): MF2 matches MF1 at the same current (sink NF + RF, a fourth copy of NR + RR at VCPR) and the same source voltage, so VCP = VCPR to the MF1/MF2 mismatch (sigma ~1.5 mV); gm 85 uS holds VCP while it charges C_AGC (29.8 pF) through the OTA's preset switches (tau 0.35 us), and sources tens of uA while VC is far below; PMOS diode PF 8u/1u in its drain keeps MF2 below 3.3 V drain to source at VDDA 3.6 V
XMF2 DF VCPS VCP VSS sg13_hv_nmos w=40u l=2u ng=4
XPF DF DF VDDA VDDA sg13_hv_pmos w=4u l=2u ng=2
XNF VCP VCPR SF VSS sg13_hv_nmos w=24u l=4u ng=6
XRF SF VSS VSS rppd w=1u l=464u b=0
*T V-to-I: NM 24u/4u (L 4u: CLM, matched to NR and NP) + 120 kohm rppd (1u x 464u), matched to the replica; series PMOS switch SM 4u/1u (gate RUNB, n-well at D1) on while RUN is high; while RUN is low SD (n-well at DD) steers the current into the dummy diode DD, a copy of MM0 at the same current, so DM sits at the same voltage in both states (NM's drain does not move, no charge through its Cgd into VC when RUN rises)
XNM DM VC SM VSS sg13_hv_nmos w=24u l=4u ng=6
XRM SM VSS VSS rppd w=1u l=464u b=0
XSM DM RUNB D1 D1 sg13_hv_pmos w=4u l=1u ng=1
XSD DM RUN DD DD sg13_hv_pmos w=4u l=1u ng=1
XDD DD DD VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4
*T Preset path: NP, a third matched NMOS + rppd at the buffered VCP (the node VC is held at, so the preset and the I_SETB that VC gives after RUN rises differ only by NP/NM mismatch); series PMOS SP 4u/1u (n-well at D1, gate RUN) on while RUN is low: SP and SM are equal PMOS at D1 with complementary gates, so their gate and channel charges into D1 cancel when RUN rises. Range: 3 to 25 uA for VC 0.6..1.8 V (tt), G_vi 19 uA/V at 8.5 uA
XNP DP VCP SP VSS sg13_hv_nmos w=24u l=4u ng=6
XRP SP VSS VSS rppd w=1u l=464u b=0
XSP DP RUN D1 D1 sg13_hv_pmos w=4u l=1u ng=1
*T Output mirror: wide-swing cascoded PMOS diode MM0/MM1 (4 units) and two cascoded outputs MA/MB of 14 units each: the preset 14/4 times the replica current; mirror devices 4u/4u fingers (L 4u: ISBA/ISBB sigma 0.2 %), cascodes keep them equal from 0.5 to 1.2 V
XMM0 YM D1 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4
XMM1 D1 IB YM VDDA sg13_hv_pmos w=8u l=2u ng=4
XMA0 YA D1 VDDA VDDA sg13_hv_pmos w=56u l=4u ng=14
XMA1 ISBA IB YA VDDA sg13_hv_pmos w=28u l=2u ng=14
XMB2 YBB D1 VDDA VDDA sg13_hv_pmos w=56u l=4u ng=14
XMB3 ISBB IB YBB VDDA sg13_hv_pmos w=28u l=2u ng=14
*T Estimated wire loads (go away once the cell is drawn)
CW1 D1 VSS 10f
CW2 VCP VSS 20f
CW4 VCPR VSS 10f
CW5 VCPS VSS 5f
CW6 IAP VSS 20f
CW3 DM VSS 5f
.ends
