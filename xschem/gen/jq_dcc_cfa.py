"""jq_dcc_cfa: source of xschem/jq_dcc_cfa.sch and .sym.

Run python3 xschem/gen/jq_dcc_cfa.py (or xschem/gen/all.py) after an edit; --spice prints the subckt
instead (for quick iteration). build() makes the cell from the sizes in P; TITLE and NOTES are the
schematic's texts (the reasons for the sizes, by device group).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dccgen import Cell  # noqa: E402

u = 1e-6
P = dict(
    # X stage (main); replica is the same with finger counts / 4
    xn_wf=1.5 * u, xn_l=1 * u, m3_nf=16, m5_nf=8,          # NMOS out / NMOS level diode
    xp_wf=1.8 * u, xp_l=0.5 * u, m4_nf=16, m8_nf=8,      # PMOS out / PMOS level diode
    xf_wf=20 * u, xf_l=1 * u, m2_nf=8, m6_nf=8,         # PMOS follower pair (N = Y)
    xc_wf=10 * u, xc_l=0.5 * u, mc2_nf=4,               # cascode of the follower M2
    # chain currents in units of I_ref = iq/16 (PQ line): S2 source, B source, A sink
    k_s2=12, k_b=8, k_a=8,
    mm_wf=2 * u, mm_l=4 * u, mm_nf=4, mmc_wf=2 * u, mmc_l=0.6 * u,
    # bias PMOS unit (IB and PQ lines), NMOS unit
    pb_wf=8 * u, pb_l=2 * u, nb_wf=1 * u, nb_l=2 * u,
    # chain source PMOS unit (= I_ref per finger) and sink NMOS unit
    cs_wf=8 * u, cs_l=2 * u, ck_wf=8 * u, ck_l=4 * u,
    csc_wf=4 * u, csc_l=0.5 * u, ckc_wf=2 * u, ckc_l=0.6 * u,
    # map: I_ref = (I0 + a ISETX)/8 ; ISETX diode fingers, copy fingers ; IB-derived I0 fingers
    sx_wf=2 * u, sx_l=8 * u, sx_nf=40, sxa_nf=1,
    i0_ns=4, nb0_nf=10,
    # class-AB mirrors: unit carries I3/8 (PMOS) or I4/8 (NMOS)
    tp_wf=1 * u, tp_l=0.5 * u, tpc_wf=2 * u, tpc_l=0.5 * u,
    bn_wf=0.5 * u, bn_l=0.6 * u, bnc_wf=1 * u, bnc_l=0.6 * u,
    # I_A line (NA, NMOS, I_A/4 a finger) and PA line (PMOS)
    ia_wf=4 * u, ia_l=4 * u, iac_wf=2 * u, pa_wf=6 * u, pa_l=4 * u,
    rep_lx=2, rm_pwf=4 * u, rm_pl=2 * u, rm_nwf=2 * u, rm_nl=2 * u,
    # gain cell: diodes/pair finger, cascodes, ISETB unit, VGC diodes
    gd_wf=10 * u, gd_l=0.5 * u, gd_nf=14, gp_nf=24, gdc_wf=4 * u, gdc_nf=1, gdc_l=0.5 * u,
    sb_wf=2 * u, sb_l=2 * u, sb_nd=2, sbc_wf=2 * u, sbc_l=0.6 * u, gc1_wf=1 * u, gc1_l=4 * u, gc2_wf=4 * u, gc2_l=2 * u,
    pw_l=8 * u, ncb_wf=0.5 * u, ncb_l=12 * u, ncba_wf=0.5 * u, ncba_l=6 * u,
    rz_w=0.5 * u, rzd_l=90 * u, rzt_l=60 * u, rzu_l=40 * u, inv_n=3, dk=1, ik=1,
    po_wf=1.2 * u, po_l=0.5 * u, no_wf=0.5 * u, no_l=0.5 * u,
    # buffer
    bf_wf=20 * u, bf_l=1 * u, b2_nf=8, b6_nf=8, bn_wf_=4 * u, bn_l_=0.6 * u, b3_nf=24, b5_nf=6,
    bp_wf=8 * u, bp_l=0.5 * u, b4_nf=24, b8_nf=12,
)

TITLE = [
    "jq_dcc_cfa: double current controlled CFA - translinear class-AB X stage; ZP = +Ix, ZN = -Ix, ZB = (I_SETB/I_A) Ix; O = W",
    "Tuning map I_Q = I0 + a ISETX (I0 ~0.9 uA from IB, a = 16/47): compressed, since R_X ~ 1/I_Q in weak inversion but ~ 1/sqrt(I_Q) in strong;",
    "a linear map sized for ~1 k at 100 uA gives tens of kohm at 1 uA. At tt: R'(1 uA) = 10.7 k, R'(100 uA) = 1.25 k, monotonic (ff -20 C 8.8 k, ss 85 C 1.44 k).",
    "I_A = V_R / R'_rep: replica X stage at 1/4 on the same map, Y_rep = VCM + V_R, V_R = I_IB x 5.0 k (20 R1 units), R1_rep = 4 R1 units; IAO sinks I_A/4.",
    "R1 unit = rppd w 2u l 1.66u (250 ohm): the external R1 should be the same unit. DC returned to VCM: the V_R current and the replica's I_A/4 are sunk again.",
    "EN low: PMOS gate lines to VDDA, NMOS lines to VSS, ISETX/ISETB pins pulled low (they sink the bench current); no current from VDDA.",
]

NOTES = {
    "bias": [
        "MPIB 4x 8u/2u: IB diode, 2.5 uA a finger (Vov ~0.2 V); MPVR 4 fingers: 10 uA into the 20-unit V_R string to VCM",
        "MNB0 11x 1u/2u: NMOS line, 0.23 uA a finger; MNVC 44 fingers takes the V_R current (10 uA) back out of VCM",
        "MPCB 1u/6u: VPC = VDDA - 1.16 V (PMOS mirrors at Vsd 0.31 V); MNCB 0.5u/12u: VNC = 1.17 V (NMOS mirrors at Vds 0.37 V)",
        "MNCBA 0.5u/6u: VNCA ~1.0 V, the A-sink cascodes leave MSA at Vds ~0.25 V: Y window low end ~1.3 V at ss_cold (1.45 V on VNC)",
        "MNGC1 1u/4u + MNGC2 4u/2u: VGC = 1.6 V, the gain cell's cascodes; MPGC, MPNCF: weak IB copies (8u/8u, 0.56 uA)",
        "MS*: power-down switches, 0.5u/2u..4u; MSSX, MSSB 2x 10u/0.6u take the pin current so that the copies are off",
    ],
    "map": [
        "MNSX 40 fingers, MNSXA 1 finger (2u/8u, long for matching): a ISETX/16 with a = 16/40; 100 uA at the pin is about 1.1 V",
        "MNI00..3: four NB0 devices in series = I0/16: the standing part that sets R_X at the 1 uA end (10.5 k, not tens of k)",
        "MPQ 8u/2u (cascode MPCQ): PQ line, I_ref = iq/16; MPNQ 2x feeds MNQ 2x 4u/4u (cascode MNCQ at VNCA): the NQ line, iq/16 a finger",
    ],
    "xs": [
        "M2, M6 8x 20u/1u (PMOS, bulk = source) at equal density: N = Y with no type or body offset; MC2 (gate at A) holds Vsd(M2) = Vsd(M6)",
        "M5 8x, M3 16x 1.5u/1u (NMOS): B = N + Vgs5, I3 = 2 I5; sources both at ~Y, so the body effect cancels; L 1u (gate > 2 V, matching)",
        "M8 8x, M4 16x 1.8u/0.5u (PMOS, bulk at VCM): A = N - Vsg8, I4 = 2 I8; fixed bulk gives both halves I/UT in weak inversion",
        "PMOS finger 1.8u: both halves at equal IC, HD2 0.6 % (0.5 MHz) and 0.3 % (2 MHz), HD3 3.1 % / 0.16 %; I_Q ~19 uA at 2 MHz (I_Q R_X = V_eff/4)",
        "Chain (units of iq/16, 8u/2u): MS2 16 (cascoded) into S2, MSB 8 into B, MSA 8 (4u/4u, cascoded) out of A: I5 = I8 = iq/2, I2 = iq/2",
        "MNM2 (diode)/MNM6 (cascoded by MNCM6) 4x 2u/4u: M2's current mirrored into the N sink, so I6 = I2 + (I_A - I_B): N = Y does not depend on the S2 source",
    ],
    "mir": [
        "unit = I3/16: PMOS 1u/0.5u + cascode 2u/0.5u at VPC; NMOS 0.5u/0.6u + cascode 1u/0.6u at VNC; inputs are LV-cascoded diodes",
        "RZT 31 k, RZU 21 k (rppd 0.5u wide) in the input devices' own gate lines: a zero that offsets the T and U node poles",
        "ZN inverters NXI, PXI carry 3/16 I3, 3/16 I4 (3 units) and feed 16 + 1 units; Z outputs about 8 Mohm",
    ],
    "rep": [
        "replica X stage: finger counts and chain sources / 4, core devices 2x W and 2x L (same W/L and density, 4x area for matching);",
        "R1R0..3 = 4 R1 units: R_X,rep ~ 4 R_X, I3r - I4r = I_A/4; replica mirrors MPR*/MNS* 4x 4u/2u, 2u/2u (DC only, matched to 1 %)",
        "DA: I3r in, I4r out, the difference into the NA diode (MNA0 2x 4u/4u, LV cascode); copies: IAO, VCM return, PA feed; PA 6u/4u: I_A/8 into D1, D2",
    ],
    "gc": [
        "D1, D2 14x and pair MGA, MGB 24x 10u/0.5u NMOS in weak inversion: ZB/Ix within 5 % of I_SETB/I_A over B 0.2..2.5 (I_SETB 2..25 uA)",
        "D0 28x carries I_A/4; cascodes MDC1/2, MGCA/B 4u/0.5u at VGC put diodes and pair at the same Vds (a plain diode's gds cost 3.5 %)",
        "RZD1, RZD2 47 k (rppd) in the diodes' own gate lines: a zero that offsets the D-node and output-stage poles, independent of B",
        "ISETB: LV-cascoded diode 2 units (2u/2u), tail 1 unit = I_SETB/2; ZB = 4 (o1 - o2): PMOS 1.2u/0.5u, NMOS 0.5u/0.5u units (Vov ~0.25 V)",
    ],
    "buf": [
        "level-matched chain as the X stage, fixed bias from IB: S2o 10 uA (MBS2), Bo 5 uA (MBSB), Ao 10 uA (MBSA); MSBB: EN low, MB3 off",
        "MB3 24x 4u/0.6u (drain VDDA), MB4 24x 8u/0.5u (drain VSS, bulk O): I_Q 20 uA; gain 0.970, THD 0.27 %; R_out ~0.9 k: 6.2 deg lag into 5 pF",
    ],
    "wl": [],
}


def build(P=P):
    P0 = P
    c = Cell()
    V, S = "VDDA", "VSS"

    # ---------------- bias from IB --------------------------------------------------------
    c.grp("bias", "IB: PMOS diode, 10 uA out of the pin; copies make V_R, I0 and the cascode lines")
    c.mos("MPIB", "p", "IB", "IB", V, V, P["pb_wf"], 4, P["pb_l"])        # 4 units = 10 uA
    c.mos("MSIB", "p", "IB", "EN", V, V, 0.5 * u, 1, 2 * u)               # EN low: IB line to VDDA
    # V_R = I_IB x 5.0 kohm: 10 uA into 20 R1 units in series to VCM
    c.mos("MPVR", "p", "YR", "IB", V, V, P["pb_wf"], 4, P["pb_l"])
    for i in range(20):
        a = "YR" if i == 0 else "rvr%d" % i
        b = "VCM" if i == 19 else "rvr%d" % (i + 1)
        c.res("RVR%d" % i, a, b, 2 * u, 1.66 * u)
    # NMOS line from IB: 2.5 uA into NB0 diode
    c.mos("MPNB", "p", "NB0", "IB", V, V, P["pb_wf"], 1, P["pb_l"])
    c.mos("MNB0", "n", "NB0", "NB0", S, S, P["nb_wf"], P["nb0_nf"], P["nb_l"])   # 2.5 uA / nb0_nf a finger
    c.mos("MSNB", "n", "NB0", "ENB", S, S, 0.5 * u, 1, 4 * u)
    # V_R current returned: 10 uA sunk from VCM
    c.mos("MNVC", "n", "VCM", "NB0", S, S, P["nb_wf"], 4 * P["nb0_nf"], P["nb_l"])

    # cascode lines: VPC (PMOS cascodes); VNC (NMOS cascodes) and VGC (gain-cell cascodes) from one stack
    c.mos("MPCB", "p", "VPC", "VPC", V, V, 1 * u, 1, 6 * u)
    c.mos("MNCBF", "n", "VPC", "NB0", S, S, P["nb_wf"], 2, P["nb_l"])
    c.mos("MSPC", "p", "VPC", "EN", V, V, 0.5 * u, 1, 2 * u)
    c.mos("MPGC", "p", "VGC", "IB", V, V, P["pb_wf"], 1, P["pw_l"])              # weak copy of IB
    c.mos("MNGC1", "n", "VGC", "VGC", "vgc1", S, P["gc1_wf"], 1, P["gc1_l"])
    c.mos("MNGC2", "n", "vgc1", "vgc1", S, S, P["gc2_wf"], 1, P["gc2_l"])
    c.mos("MPNCF", "p", "VNC", "IB", V, V, P["pb_wf"], 1, P["pw_l"])             # weak copy of IB
    c.mos("MNCB", "n", "VNC", "VNC", S, S, P["ncb_wf"], 1, P["ncb_l"])
    c.mos("MPNCA", "p", "VNCA", "IB", V, V, P["pb_wf"], 1, P["pw_l"])            # weak copy of IB
    c.mos("MNCBA", "n", "VNCA", "VNCA", S, S, P["ncba_wf"], 1, P["ncba_l"])     # VNCA: the A-sink cascodes, low Vds
    c.mos("MSNCA", "n", "VNCA", "ENB", S, S, 0.5 * u, 1, 4 * u)
    c.mos("MSGC", "n", "VGC", "ENB", S, S, 0.5 * u, 1, 4 * u)
    c.mos("MSNC", "n", "VNC", "ENB", S, S, 0.5 * u, 1, 4 * u)

    # ---------------- tuning map --------------------------------------------------------
    c.grp("map", "ISETX map: I_ref = (I0 + a ISETX)/8")
    c.mos("MNSX", "n", "ISETX", "ISETX", S, S, P["sx_wf"], P["sx_nf"], P["sx_l"])
    c.mos("MSSX", "n", "ISETX", "ENB", S, S, 10 * u, 2, 0.6 * u)           # off: takes the bench current, copies off
    c.mos("MNSXA", "n", "PQ", "ISETX", S, S, P["sx_wf"], P["sxa_nf"], P["sx_l"])
    for i in range(P["i0_ns"]):                                           # series stack: I0/16
        d = "PQ" if i == 0 else "i0s%d" % i
        s_ = S if i == P["i0_ns"] - 1 else "i0s%d" % (i + 1)
        c.mos("MNI0%d" % i, "n", d, "NB0", s_, S, P["nb_wf"], 1, P["nb_l"])
    c.mos("MPQ", "p", "pqc", "PQ", V, V, P["cs_wf"], 1, P["cs_l"])          # LV-cascoded diode
    c.mos("MPCQ", "p", "PQ", "VPC", "pqc", V, P["csc_wf"], 1, P["csc_l"])
    c.mos("MSPQ", "p", "PQ", "EN", V, V, 0.5 * u, 1, 2 * u)
    c.mos("MPNQ", "p", "pnqc", "PQ", V, V, P["cs_wf"], 2, P["cs_l"])
    c.mos("MPCNQ", "p", "NQ", "VPC", "pnqc", V, P["csc_wf"], 2, P["csc_l"])
    c.mos("MNQ", "n", "nqc", "NQ", S, S, P["ck_wf"], 2, P["ck_l"])            # LV-cascoded diode
    c.mos("MNCQ", "n", "NQ", "VNCA", "nqc", S, P["ckc_wf"], 2, P["ckc_l"])
    c.mos("MSNQ", "n", "NQ", "ENB", S, S, 0.5 * u, 1, 4 * u)

    # ---------------- X stages (main and replica) -------------------------------------
    def xstage(sfx, yin, xout, top, bot, div, lx=1):
        g = lambda k: max(1, k // div)
        P = dict(P0)
        if lx != 1:   # replica core: same W/L (same density, same I-V shape), lx times the area for matching
            for k in ("xn", "xp", "xf", "xc"):
                P[k + "_wf"] *= lx
                P[k + "_l"] *= lx
        c.mos("MS2" + sfx, "p", "xs2c" + sfx, "PQ", V, V, P["cs_wf"], g(P["k_s2"]), P["cs_l"])
        c.mos("MSC2" + sfx, "p", "xs2" + sfx, "VPC", "xs2c" + sfx, V, P["csc_wf"], g(P["k_s2"]), P["csc_l"])
        c.mos("MSB" + sfx, "p", "xb" + sfx, "PQ", V, V, P["cs_wf"], g(P["k_b"]), P["cs_l"])
        c.mos("MSA" + sfx, "n", "xac" + sfx, "NQ", S, S, P["ck_wf"], g(P["k_a"]), P["ck_l"])
        c.mos("MSCA" + sfx, "n", "xa" + sfx, "VNCA", "xac" + sfx, S, P["ckc_wf"], g(P["k_a"]), P["ckc_l"])
        c.mos("M2" + sfx, "p", "xd2" + sfx, yin, "xs2" + sfx, "xs2" + sfx, P["xf_wf"], g(P["m2_nf"]), P["xf_l"])
        c.mos("MC2" + sfx, "p", "xm2" + sfx, "xa" + sfx, "xd2" + sfx, "xd2" + sfx, P["xc_wf"], g(P["mc2_nf"]), P["xc_l"])
        # I2 mirrored into the N sink: I6 = I2 + (I_A - I_B), independent of the S2 source
        c.mos("MNM2" + sfx, "n", "xm2" + sfx, "xm2" + sfx, S, S, P["mm_wf"], g(P["mm_nf"]), P["mm_l"])   # plain diode: Vds ~ that of MNM6
        c.mos("MNM6" + sfx, "n", "xm6c" + sfx, "xm2" + sfx, S, S, P["mm_wf"], g(P["mm_nf"]), P["mm_l"])
        c.mos("MNCM6" + sfx, "n", "xn" + sfx, "VNC", "xm6c" + sfx, S, P["mmc_wf"], g(P["mm_nf"]), P["mmc_l"])
        c.mos("M6" + sfx, "p", "xn" + sfx, "xn" + sfx, "xs2" + sfx, "xs2" + sfx, P["xf_wf"], g(P["m6_nf"]), P["xf_l"])
        c.mos("M5" + sfx, "n", "xb" + sfx, "xb" + sfx, "xn" + sfx, S, P["xn_wf"], g(P["m5_nf"]), P["xn_l"])
        c.mos("M8" + sfx, "p", "xa" + sfx, "xa" + sfx, "xn" + sfx, "VCM", P["xp_wf"], g(P["m8_nf"]), P["xp_l"])
        c.mos("M3" + sfx, "n", top, "xb" + sfx, xout, S, P["xn_wf"], g(P["m3_nf"]), P["xn_l"])
        c.mos("M4" + sfx, "p", bot, "xa" + sfx, xout, "VCM", P["xp_wf"], g(P["m4_nf"]), P["xp_l"])

    c.grp("xs", "X stage: N = Y (PMOS follower M2 + PMOS diode M6), B = N + Vgs_n, A = N - Vsg_p")
    xstage("", "Y", "X", "T", "U", 1)

    # ---------------- class-AB mirrors -------------------------------------------------
    def pmir(name, gate, casc_src, drain, nf, k=1):
        c.mos("MP" + name, "p", casc_src, gate, V, V, k * P["tp_wf"], nf, k * P["tp_l"])
        c.mos("MPC" + name, "p", drain, "VPC", casc_src, V, P["tpc_wf"], nf, P["tpc_l"])

    def nmir(name, gate, casc_src, drain, nf, k=1):
        c.mos("MN" + name, "n", casc_src, gate, S, S, k * P["bn_wf"], nf, k * P["bn_l"])
        c.mos("MNC" + name, "n", drain, "VNC", casc_src, S, P["bnc_wf"], nf, P["bnc_l"])

    c.grp("mir", "class-AB mirrors: unit = I3/16 (top, PMOS) and I4/16 (bottom, NMOS), LV cascodes")
    pmir("T0", "t0g", "t0c", "T", 16)    # input (M3 drain); RZT in its own gate line: lead
    c.res("RZT", "T", "t0g", P["rz_w"], P["rzt_l"])
    pmir("T1", "T", "t1c", "ZP", 16)     # ZP sources I3
    pmir("T2", "T", "t2c", "NXI", P["inv_n"], P["ik"])     # I3/8 to the ZN inverter
    pmir("T3", "T", "t3c", "D1", 1, P["dk"])      # I3/16 into gain-cell diode D1
    nmir("U0", "u0g", "u0c", "U", 16)    # input (M4 drain); RZU in its own gate line: lead
    c.res("RZU", "U", "u0g", P["rz_w"], P["rzu_l"])
    nmir("U1", "U", "u1c", "ZP", 16)     # ZP sinks I4
    nmir("U2", "U", "u2c", "PXI", P["inv_n"], P["ik"])     # I4/8 from the ZN inverter
    nmir("U3", "U", "u3c", "D1", 1, P["dk"])      # I4/16 out of D1
    # inverters for ZN: NXI carries I3/8, PXI carries I4/8
    nmir("X0", "NXI", "x0c", "NXI", P["inv_n"], P["ik"])
    nmir("X1", "NXI", "x1c", "ZN", 16)   # ZN sinks I3
    nmir("X2", "NXI", "x2c", "D2", 1, P["dk"])    # I3/16 out of D2
    pmir("Y0", "PXI", "y0c", "PXI", P["inv_n"], P["ik"])
    pmir("Y1", "PXI", "y1c", "ZN", 16)   # ZN sources I4
    pmir("Y2", "PXI", "y2c", "D2", 1, P["dk"])    # I4/16 into D2

    # ---------------- replica X stage and I_A ---------------------------------------
    c.grp("rep", "replica X stage at 1/4 on the same ISETX map: I_A/4 = V_R/(4 R1 + R_X,rep) with R_X,rep = 4 R_X")
    xstage("R", "YR", "XR", "TR", "UR", 4, P["rep_lx"])
    for i in range(4):
        a = "XR" if i == 0 else "r1r%d" % i
        b = "VCM" if i == 3 else "r1r%d" % (i + 1)
        c.res("R1R%d" % i, a, b, 2 * u, 1.66 * u)
    # replica mirrors: their own larger unit (DC only): I3r, I4r copied within 1 %
    for nm, gt, cs_, dr in (("R0", "TR", "r0c", "TR"), ("R1", "TR", "r1c", "DA")):
        c.mos("MP" + nm, "p", cs_, gt, V, V, P["rm_pwf"], 4, P["rm_pl"])
        c.mos("MPC" + nm, "p", dr, "VPC", cs_, V, P["tpc_wf"], 4, P["tpc_l"])
    for nm, gt, cs_, dr in (("S0", "UR", "s0c", "UR"), ("S1", "UR", "s1c", "DA")):
        c.mos("MN" + nm, "n", cs_, gt, S, S, P["rm_nwf"], 4, P["rm_nl"])
        c.mos("MNC" + nm, "n", dr, "VNC", cs_, S, P["bnc_wf"], 4, P["bnc_l"])
    # DA: I3r - I4r = I_A/4 into the NA diode (LV cascode)
    c.mos("MNA0", "n", "na0c", "DA", S, S, P["ia_wf"], 2, P["ia_l"])
    c.mos("MNCA0", "n", "DA", "VNC", "na0c", S, P["iac_wf"], 2, P["bnc_l"])
    c.mos("MSNA", "n", "DA", "ENB", S, S, 0.5 * u, 1, 4 * u)
    c.mos("MNA1", "n", "na1c", "DA", S, S, P["ia_wf"], 2, P["ia_l"])      # IAO sinks I_A/4
    c.mos("MNCA1", "n", "IAO", "VNC", "na1c", S, P["iac_wf"], 2, P["bnc_l"])
    c.mos("MNA2", "n", "na2c", "DA", S, S, P["ia_wf"], 2, P["ia_l"])      # VCM: return the replica's I_A/4
    c.mos("MNCA2", "n", "VCM", "VNC", "na2c", S, P["iac_wf"], 2, P["bnc_l"])
    c.mos("MNA3", "n", "na3c", "DA", S, S, P["ia_wf"], 1, P["ia_l"])      # feed of the PA line
    c.mos("MNCA3", "n", "PA", "VNC", "na3c", S, P["iac_wf"], 1, P["bnc_l"])
    c.mos("MPA0", "p", "pa0c", "PA", V, V, P["pa_wf"], 1, P["pa_l"])
    c.mos("MPCA0", "p", "PA", "VPC", "pa0c", V, P["tpc_wf"], 1, P["tpc_l"])
    c.mos("MPA1", "p", "pa1c", "PA", V, V, P["pa_wf"], 1, P["pa_l"])      # I_A/4 into D1
    c.mos("MPCA1", "p", "D1", "VPC", "pa1c", V, P["tpc_wf"], 1, P["tpc_l"])
    c.mos("MPA2", "p", "pa2c", "PA", V, V, P["pa_wf"], 1, P["pa_l"])      # I_A/4 into D2
    c.mos("MPCA2", "p", "D2", "VPC", "pa2c", V, P["tpc_wf"], 1, P["tpc_l"])

    # ---------------- gain cell --------------------------------------------------------
    c.grp("gc", "gain cell: D1, D2 = I_A/8 +- Ix/16 ; pair tail I_SETB/nd ; ZB = 2 nd (o1 - o2) = (I_SETB/I_A) Ix")
    # LV-cascoded diodes D1, D2 on the common node C0 (D0 carries I_A/4): a plain diode would add its gds
    # RZD1/RZD2 in the diodes' own gate lines: a zero that cancels the D-node pole at the 2 MHz point
    c.mos("MD1", "n", "d1c", "d1g", "C0", S, P["gd_wf"], P["gd_nf"], P["gd_l"])
    c.res("RZD1", "D1", "d1g", P["rz_w"], P["rzd_l"])
    c.mos("MDC1", "n", "D1", "VGC", "d1c", S, P["gdc_wf"], P["gdc_nf"], P["gdc_l"])
    c.mos("MD2", "n", "d2c", "d2g", "C0", S, P["gd_wf"], P["gd_nf"], P["gd_l"])
    c.res("RZD2", "D2", "d2g", P["rz_w"], P["rzd_l"])
    c.mos("MDC2", "n", "D2", "VGC", "d2c", S, P["gdc_wf"], P["gdc_nf"], P["gdc_l"])
    c.mos("MD0", "n", "C0", "C0", S, S, P["gd_wf"], 2 * P["gd_nf"], P["gd_l"])
    c.mos("MGA", "n", "oac", "D1", "SP", S, P["gd_wf"], P["gp_nf"], P["gd_l"])
    c.mos("MGCA", "n", "O1", "VGC", "oac", S, P["gdc_wf"], P["gdc_nf"], P["gdc_l"])
    c.mos("MGB", "n", "obc", "D2", "SP", S, P["gd_wf"], P["gp_nf"], P["gd_l"])
    c.mos("MGCB", "n", "O2", "VGC", "obc", S, P["gdc_wf"], P["gdc_nf"], P["gdc_l"])
    # ISETB diode (2 units) and the tail (1 unit) = I_SETB/2
    c.mos("MNSB", "n", "sbc", "ISETB", S, S, P["sb_wf"], P["sb_nd"], P["sb_l"])   # LV-cascoded ISETB diode
    c.mos("MNCSB", "n", "ISETB", "VNC", "sbc", S, P["sbc_wf"], P["sb_nd"], P["sbc_l"])
    c.mos("MSSB", "n", "ISETB", "ENB", S, S, 10 * u, 2, 0.6 * u)
    c.mos("MNTB", "n", "tbc", "ISETB", S, S, P["sb_wf"], 1, P["sb_l"])
    c.mos("MNCTB", "n", "SP", "VNC", "tbc", S, P["sbc_wf"], 1, P["sbc_l"])
    # outputs: O1 -> PMOS LV diode, x4 sources into ZB ; O2 -> PMOS LV diode -> NO2 (NMOS LV diode), x4 sinks from ZB
    def pmo(name, gate, cs, drain, nf):
        c.mos("MP" + name, "p", cs, gate, V, V, P["po_wf"], nf, P["po_l"])
        c.mos("MPC" + name, "p", drain, "VPC", cs, V, P["tpc_wf"], nf, P["tpc_l"])
    def nmo(name, gate, cs, drain, nf):
        c.mos("MN" + name, "n", cs, gate, S, S, P["no_wf"], nf, P["no_l"])
        c.mos("MNC" + name, "n", drain, "VNC", cs, S, P["bnc_wf"], nf, P["bnc_l"])
    pmo("O10", "O1", "o10c", "O1", 1)
    pmo("O11", "O1", "o11c", "ZB", 2 * P["sb_nd"])
    pmo("O20", "O2", "o20c", "O2", 1)
    pmo("O21", "O2", "o21c", "NO2", 1)
    nmo("O30", "NO2", "o30c", "NO2", 1)
    nmo("O31", "NO2", "o31c", "ZB", 2 * P["sb_nd"])
    # ---------------- output buffer O = W ----------------------------------------------
    c.grp("buf", "buffer O = W: same level-matched chain, outputs to the rails; fixed bias from IB")
    c.mos("MBS2", "p", "bs2c", "IB", V, V, P["pb_wf"], 4, P["pb_l"])          # 10 uA into S2o
    c.mos("MBSC2", "p", "bs2", "VPC", "bs2c", V, P["csc_wf"], 4, P["csc_l"])
    c.mos("MBSB", "p", "bb", "IB", V, V, P["pb_wf"], 2, P["pb_l"])            # 5 uA into Bo
    c.mos("MBSA", "n", "bac", "NB0", S, S, P["nb_wf"], 4 * P["nb0_nf"], P["nb_l"])  # 10 uA out of Ao
    c.mos("MBSCA", "n", "ba", "VNC", "bac", S, P["ckc_wf"], 4, P["ckc_l"])
    c.mos("MSBB", "n", "bb", "ENB", S, S, 0.5 * u, 1, 4 * u)                   # off: pull-up device MB3 off
    c.mos("MB2", "p", "bd2", "W", "bs2", "bs2", P["bf_wf"], P["b2_nf"], P["bf_l"])
    c.mos("MBC2", "p", S, "ba", "bd2", "bd2", P["xc_wf"], 2, P["xc_l"])
    c.mos("MB6", "p", "bn", "bn", "bs2", "bs2", P["bf_wf"], P["b6_nf"], P["bf_l"])
    c.mos("MB5", "n", "bb", "bb", "bn", S, P["bn_wf_"], P["b5_nf"], P["bn_l_"])
    c.mos("MB8", "p", "ba", "ba", "bn", "bn", P["bp_wf"], P["b8_nf"], P["bp_l"])
    c.mos("MB3", "n", V, "bb", "O", S, P["bn_wf_"], P["b3_nf"], P["bn_l_"])
    c.mos("MB4", "p", S, "ba", "O", "O", P["bp_wf"], P["b4_nf"], P["bp_l"])

    # ---------------- estimated wire loads (go away once the cell is drawn) -----------------
    c.grp("wl", "estimated wire loads: 10 fF an inner signal net, 20 fF a pin net")
    for n in ("xs2", "xn", "xb", "xa", "T", "U", "NXI", "PXI", "D1", "D2", "O1", "O2", "NO2", "oac", "obc",
              "C0", "SP", "DA", "PA", "TR", "UR", "bs2", "bn", "bb", "ba"):
        c.cap("CW_" + n, n, S, 10e-15)
    for n in ("X", "Y", "ZP", "ZN", "ZB", "W", "O", "IAO"):
        c.cap("CW_" + n, n, S, 20e-15)
    c.notes = NOTES
    c.title = TITLE
    return c


if __name__ == "__main__":
    if sys.argv[1:] == ["--spice"]:
        print(build().spice())
    else:
        build().write(__file__)
