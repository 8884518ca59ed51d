* jq_core: the analog core of Juniper-quad (architecture section 2), all blocks as transistors.
*
* Two DCC-CFAs are lossless integrators into grounded cmim capacitors C1 (node N1) and C2 (N2).
* Each Y senses the other node through an rppd divider R3 = R3a + R3b, tapped at 1/k; each ZB
* is tied back to the node its own Y senses, a negative conductance -B/(k R') against the
* divider's loss 1/R3 (the Y-Z interconnection of the ports paper):
*   C dV1/dt = -V2/(k R'_A) + (B_B/(k R'_B) - 1/R3) V1
*   C dV2/dt = +V1/(k R'_B) + (B_A/(k R'_A) - 1/R3) V2        R' = R1 + R_X
*   f0 = 1/(2 pi k C sqrt(R'_A R'_B)),  oscillation at B = k R'/R3 - tan(Phi/2)
* The amplitude loop (jq_pkdet -> jq_agc_ota -> jq_vi) steers I_SETB of both halves.
* Logic-level pins (*_D) are the 1.2 V side of the level shifters; the logic is in jq_top.
* VCM/VCMS and VCMO/VCMOS are the two common-mode buffers' outputs and sense inputs: jq_top ties
* each pair at its load, and the loops bench breaks them there.

.param jq_k = 8
* R3 = 8 equal rppd units of 5.875 kohm: R3a = (k-1) units, R3b = 1 unit (R3a:R3b = (k-1):1, DR-10).
* 1u x 22.46u: 260 ohm/sq x 22.46/1.006 + 70 ohm/um of width (heads) = 5.875 kohm.
.param jq_r3u_w = 1u jq_r3u_l = 22.46u
* R1 = 250 ohm rppd, 4u x 3.58u (<= 250 ohm, so that R_X carries the tuning: plan 5.1). The one R1
* of the project: benches/dcc.sp includes this file for it. (The DCC-CFA's own 2u x 1.66u unit was
* tried here: the tuning table's operating points then failed at ff_hot, design notes.)
.param jq_r1_w = 4u jq_r1_l = 3.58u
* C1, C2 = 8 cmim units of 20.4u x 20.4u, 0.627 pF each: 5.0 pF.
.param jq_cu_w = 20.4u jq_cu_l = 20.4u

.subckt jq_core VDDA VSS VDDD IBIAS ISETX1 ISETX2 AREF
+ OSC_EN_D KICK_D AGC_RUN_D AMP_LO_D AMP_HI_D
+ OUT_I OUT_Q VCMO VCMOS VCM VCMS

* --- bias and common mode -----------------------------------------------------------------
xbias VDDA VSS IBIAS osc_en osc_enb ib_dca ib_dcb ib_vcm ib_pk ib_ota ib_vi ib_cmp jq_bias
xvcm  VDDA VSS ib_vcm osc_en osc_enb VCM VCMS VCMO VCMOS vkick jq_vcm

* --- the two integrators ------------------------------------------------------------------
* integrator A: Y from tapQ (N2/k), ZN into N1, ZB back into N2, buffer W = N1 -> OUT_I;
* ZP unused, returned to VCM
xa VDDA VSS VCM ib_dca ISETX1 isba osc_en osc_enb tapq xa_x VCM n1 n2 n1 OUT_I iao_a jq_dcc_cfa
* integrator B: Y from tapI (N1/k), ZP into N2, ZB back into N1, buffer W = N2 -> OUT_Q;
* ZN unused, returned to VCM; its replica copy I_A/4 (IAO) sets the tracking part of jq_vi's preset
xb VDDA VSS VCM ib_dcb ISETX2 isbb osc_en osc_enb tapi xb_x n2 VCM n1 n2 OUT_Q iao_b jq_dcc_cfa
* the oscillator's passive network and kick switch (jq_osc_net, below): R1 of each half, C1 and
* C2, the two R3 dividers with their taps, the kick, and the wire loads of these nets
xnet VDDA VSS VCM kick kickb vkick n1 n2 tapi tapq xa_x xb_x jq_osc_net

* --- amplitude loop -----------------------------------------------------------------------
* full-wave detector of OUT_I and OUT_Q, discharge current I_A/4 from the replica of A
xpk  VDDA VSS ib_pk OUT_I OUT_Q iao_a vpk jq_pkdet
* folded-cascode OTA, VPK against AREF, into C_AGC + R_Z (VC); held at the preset while AGC_RUN low
xota VDDA VSS ib_ota vpk AREF agc_run agc_runb vc vcp jq_agc_ota
* VC to the two matched I_SETB currents; VCP: the value VC is held at while AGC_RUN is low, shared by both
xvi  VDDA VSS ib_vi vc agc_run agc_runb isba isbb vcp iao_b jq_vi
* window comparator: AMP_LO (VPK > 0.9 AREF) and AMP_HI (VPK > 1.1 AREF)
xcmp VDDA VSS ib_cmp vpk AREF amp_lo amp_hi jq_cmp

* --- level shifters: logic outputs up, comparator outputs down ---------------------------
xlsu_osc  VDDA VSS VDDD OSC_EN_D  osc_en  osc_enb  jq_ls_up
xlsu_kick VDDA VSS VDDD KICK_D    kick    kickb    jq_ls_up
xlsu_agc  VDDA VSS VDDD AGC_RUN_D agc_run agc_runb jq_ls_up
xlsd_lo   VDDA VSS VDDD amp_lo AMP_LO_D jq_ls_dn
xlsd_hi   VDDA VSS VDDD amp_hi AMP_HI_D jq_ls_dn

* --- estimated wire loads of the top-level routing (removed once the core is drawn) ----------
* wire load: VPK and VC
cw_vpk vpk VSS 20f
cw_vc vc VSS 20f
.ends jq_core

* jq_osc_net: the passive part of the oscillator loop and its kick switch. jq_core wires the two
* DCC-CFAs to it; the plant bench (benches/plant.py) wires the same two cells to it with fixed
* I_SETB, so that the loop it measures is the product's.
*   N1, N2      the integrator nodes (C1, C2 to VSS, R3 dividers to VCM)
*   TAPI, TAPQ  the dividers' taps, N1/k and N2/k, to Y of DCC-CFA B and A
*   XA, XB      X of DCC-CFA A and B, each to VCM through its R1
*   KICK, KICKB, VKICK  the kick switch: N1 held at VKICK, N2 at VCM while KICK is high
.subckt jq_osc_net VDDA VSS VCM KICK KICKB VKICK n1 n2 tapi tapq xa_x xb_x
* kick: N1 held at VKICK (VCM + 50 mV), N2 at VCM while KICK is high; released together
xkick VDDA VSS KICK KICKB VKICK VCM n1 n2 jq_kick
* R1 of each half, X to VCM
xr1a xa_x VCM VSS rppd w={jq_r1_w} l={jq_r1_l} b=0
xr1b xb_x VCM VSS rppd w={jq_r1_w} l={jq_r1_l} b=0
* C1 on N1, C2 on N2: eight units each (repeated, so that mismatch samples each unit)
xc1_1 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_2 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_3 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_4 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_5 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_6 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_7 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc1_8 n1 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_1 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_2 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_3 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_4 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_5 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_6 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_7 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
xc2_8 n2 VSS cap_cmim w={jq_cu_w} l={jq_cu_l}
* R3 of N1: seven units N1 -> tapI, one unit tapI -> VCM
xr3i_1 n1   r3i1 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_2 r3i1 r3i2 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_3 r3i2 r3i3 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_4 r3i3 r3i4 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_5 r3i4 r3i5 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_6 r3i5 r3i6 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_7 r3i6 tapi VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3i_8 tapi VCM  VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
* R3 of N2: the same, N2 -> tapQ -> VCM
xr3q_1 n2   r3q1 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_2 r3q1 r3q2 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_3 r3q2 r3q3 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_4 r3q3 r3q4 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_5 r3q4 r3q5 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_6 r3q5 r3q6 VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_7 r3q6 tapq VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
xr3q_8 tapq VCM  VSS rppd w={jq_r3u_w} l={jq_r3u_l} b=0
* wire load: N1, N2 run from the caps to two DCC-CFAs, the detector side and the kick switch
cw_n1 n1 VSS 60f
cw_n2 n2 VSS 60f
* wire load: taps to the far DCC-CFA's Y
cw_tapi tapi VSS 30f
cw_tapq tapq VSS 30f
* wire load: X to R1
cw_xa xa_x VSS 15f
cw_xb xb_x VSS 15f
* wire load: VCM is the widest-spread net of the core
cw_vcm VCM VSS 200f
.ends jq_osc_net
