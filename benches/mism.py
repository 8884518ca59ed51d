"""mism: block-level mismatch of the matched halves at the 2 MHz point (FC-8, RA-4; rows
mism_match_3sigma and mism_phase_3sigma, over the sign-off's fixed-seed samples at tt).

One sample is one run: the core's two DCC-CFAs in their real surroundings (jq_bias, jq_vcm,
jq_vi, jq_pkdet, the kick switch, both cmim arrays, R1 and the R3 dividers, the wire and output
loads), wired as in spice/jq_core.spice. Bench fixtures: IBIAS, ISETX1 = ISETX2 and VC (the
OTA's output) from sources, the level shifters' static outputs through 1 kohm, N2 held at VCM
by a 0 V source with the AC drive, N1 held at VCM for DC only, through 1 MH. No transient.

0. The operating point from scratch, every node printed; the main run starts from them as
   .nodeset (the from-scratch point takes dynamic gmin stepping, about 12 s).
1. ISETX for 2 MHz: Im(y_in) = C (w0^2/w - w) at 1.9 and 2.1 MHz gives f0, where y_in =
   det(Y)/y11 is the admittance N2's hold sees with N1 free; ISETX scaled twice.
2. At two VC and three frequencies: y_in, V1/V2, the outputs, and each half's block quantities
   (R' = V_Y/Ix, R1, R_X, B = ZB/Ix, X-to-Z gain and lag, tap ratio, node capacitance, buffer);
   the DC pairs I_SETB (ISBA, ISBB) and IB_DCA, IB_DCB.
3. The same with 1 % more bias current into DCC-CFA A: how B and R_X follow IB.
The amplitude loop holds the oscillation where y_in = 0; at that root (frequency and VC) the
bench prints the predicted phase error (lag of OUT_Q - 90 degrees, signed) and amplitude match
(100 (|OUT_I| - |OUT_Q|) / mean, signed), and the linear budget of each, a term per contributor
(doc/mismatch.rst), with the budget's residual against the exact figure (lin_resid_*).
"""

import cmath
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import jqsim  # noqa: E402

F_TARGET = 2.0e6
F_AC = (1.9e6, 2.1e6)  # the AC points about the target (ac lin 3: 1.9, 2.0, 2.1 MHz; ends used)
VC = (0.85, 1.05)  # the two VC points (V): I_SETB about 5.4 and 9.2 uA at tt (vi bench)
IB_STEP = 0.1e-6  # sensitivity fixture: 1 % of the 10 uA bias current, into DCC-CFA A
IS_GUESS = 40e-6  # first ISETX (the 2 MHz point at tt)
ALPHA = 0.7  # d ln f0 / d ln ISETX near 2 MHz, for the two correction steps
F_TOL = 0.05  # the solved frequency must lie within 5 % of the target

BODY = """
vsa VDDA 0 dc {vdd}
vsd VDDD 0 dc {vddd}
vbr br 0 dc {vdd}
* bench inputs: IBIAS, ISETX1, ISETX2 (two sources, driven equal), 100 Mohm each; VC from the bench
iib br ibias dc 10u
rib ibias 0 100meg
ix1 br isetx1 dc 20u
rix1 isetx1 0 100meg
ix2 br isetx2 dc 20u
rix2 isetx2 0 100meg
vvc vc 0 dc 0.95
* the level shifters' static outputs, through 1 kohm: OSC_EN and AGC_RUN high, KICK low (with
* the shifters' latches in the deck the operating point took 35 s of gmin and source stepping)
ven en0 0 dc {min(vdd,3.3)}
ren en0 osc_en 1k
venb enb0 0 dc {max(0,vdd-3.3)}
renb enb0 osc_enb 1k
vrun run0 0 dc {min(vdd,3.3)}
rrun run0 agc_run 1k
vrunb runb0 0 dc {max(0,vdd-3.3)}
rrunb runb0 agc_runb 1k
vkick kick0 0 dc {max(0,vdd-3.3)}
rkick kick0 kick 1k
vkickb kickb0 0 dc {min(vdd,3.3)}
rkickb kickb0 kickb 1k
xbias VDDA 0 ibias osc_en osc_enb ib_dca ib_dcb ib_vcm ib_pk ib_ota ib_vi ib_cmp jq_bias
* the OTA's and comparator's bias outputs into PMOS diodes of their own
xdummy_ota VDDA ib_ota VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_cmp VDDA ib_cmp VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xvcm VDDA 0 ib_vcm osc_en osc_enb vcm vcm vcmo vcmo vkick jq_vcm
xkick VDDA 0 kick kickb vkick vcm n1 n2 jq_kick
* the DCC-CFA bias currents through 0 V senses (i = the current jq_bias sinks); idib: the fixture
vsiba iba ib_dca dc 0
vsibb ibb ib_dcb dc 0
idib iba 0 dc 0
* V-to-I: VC to the two I_SETB, each through a 0 V sense into its DCC-CFA
xvi VDDA 0 ib_vi vc agc_run agc_runb isba isbb vcp iao_b jq_vi
vssa isba isba_c dc 0
vssb isbb isbb_c dc 0
* integrator A: Y from tapQ, ZN into N1, ZB into N2, W = N1 -> OUT_I (Z pins through 0 V senses)
xa VDDA 0 vcm iba isetx1 isba_c osc_en osc_enb tapq xa_x vcm zna zba n1 out_i iao_a jq_dcc_cfa
vzna zna n1 dc 0
vzba zba n2 dc 0
* integrator B: Y from tapI, ZP into N2, ZB into N1, W = N2 -> OUT_Q
xb VDDA 0 vcm ibb isetx2 isbb_c osc_en osc_enb tapi xb_x zpb vcm zbb n2 out_q iao_b jq_dcc_cfa
vzpb zpb n2 dc 0
vzbb zbb n1 dc 0
* R1 of each half, X to VCM, through a 0 V sense (i = Ix, out of X)
vxa xa_x xa_r dc 0
xr1a xa_r vcm 0 rppd w={jq_r1_w} l={jq_r1_l} b=0
vxb xb_x xb_r dc 0
xr1b xb_r vcm 0 rppd w={jq_r1_w} l={jq_r1_l} b=0
* detector on both outputs, discharge I_A/4 of A (through a 0 V sense)
vsiaa iao_a iao_ad dc 0
xpk VDDA 0 ib_pk out_i out_q iao_ad vpk jq_pkdet
cw_vpk vpk 0 20f
* output loads
rli out_i vcmo 50k
cli out_i vcmo 5p
rlq out_q vcmo 50k
clq out_q vcmo 5p
* N2 held at VCM, with the AC drive; N1 held at VCM for DC alone, through 1 MH (a bench fixture:
* 1e13 ohm at 2 MHz), so that N1 is free at the signal frequency
vh2 n2 vcm dc 0 ac 1
vh1 n1h vcm dc 0
lh1 n1 n1h 1meg
* wire loads as in jq_core
cw_n1 n1 0 60f
cw_n2 n2 0 60f
cw_tapi tapi 0 30f
cw_tapq tapq 0 30f
cw_xa xa_x 0 15f
cw_xb xb_x 0 15f
cw_vcm vcm 0 200f
"""


def passives():
    """C1 and C2 (eight cmim units each) and both R3 dividers, as in jq_core."""
    out = []
    for node, tag in (("n1", "c1"), ("n2", "c2")):
        for i in range(1, 9):
            out.append(f"x{tag}_{i} {node} 0 cap_cmim w={{jq_cu_w}} l={{jq_cu_l}}")
    for node, tap, tag in (("n1", "tapi", "r3i"), ("n2", "tapq", "r3q")):
        nodes = [node] + [f"{tag}{i}" for i in range(1, 7)] + [tap, "vcm"]
        for i in range(8):
            out.append(f"x{tag}_{i + 1} {nodes[i]} {nodes[i + 1]} 0 rppd w={{jq_r3u_w}} l={{jq_r3u_l}} b=0")
    return "\n".join(out) + "\n"


def echo(name, expr):
    """Control lines that print one real figure as 'name = value'."""
    return [f"let {name} = {expr}", f'echo "{name} = $&{name}"']


def echo_c(name, expr, idx=None):
    """Real and imaginary part of a complex expression (optionally one AC point)."""
    e = "tmpc" if idx is None else f"tmpc[{idx}]"
    return [f"let tmpc = {expr}"] + echo(name + "_re", f"real({e})") + echo(name + "_im", f"imag({e})")


def dv(node):
    """An AC node voltage about VCM."""
    return f"(v({node}) - v(vcm))"


# complex AC readings of one drive of N2 (name -> expression)
AC_READ = {
    "yin": "i(vh2)",  # the current N2's hold takes: det Y / y11 with N1 free
    "v1": dv("n1"),
    "ixa": "i(vxa)", "ixb": "i(vxb)",
    "tq": dv("tapq"), "ti": dv("tapi"),
    "r1a": dv("xa_r"), "r1b": dv("xb_r"),
    "zna": "i(vzna)", "zba": "i(vzba)", "zpb": "i(vzpb)", "zbb": "i(vzbb)",
    "oi": "v(out_i) - v(vcmo)", "oq": "v(out_q) - v(vcmo)",
    "lh": "i(lh1)",
}
DC_READ = {"isba": "i(vssa)", "isbb": "i(vssb)", "ibda": "i(vsiba)", "ibdb": "i(vsibb)",
           "iaoa": "i(vsiaa)"}


def control_op():
    """Step 0: the operating point from scratch, every node printed for the nodesets."""
    return "\n".join([".control", "set num_threads=1", f"alter ix1 dc = {IS_GUESS}",
                      f"alter ix2 dc = {IS_GUESS}", f"alter vvc dc = {VC[0]}", "op",
                      "print all", ".endc", ".end"]) + "\n"


def control():
    ctl = [".control", "set num_threads=1"]
    # --- 1. ISETX for 2 MHz: f0 from Im(y_in) = A/w - B w at two frequencies (its zero), then
    # ISETX scaled by (2 MHz / f0)^(1/ALPHA); twice ---------------------------------------------
    wa, wb = 2 * math.pi * F_AC[0], 2 * math.pi * F_AC[1]
    ctl += [f"alter vvc dc = {VC[0]}", f"let isetx = {IS_GUESS}"]
    for step in range(2):
        ctl += ["setplot const", "alter ix1 dc = $&isetx", "alter ix2 dc = $&isetx",
                f"ac lin 3 {F_AC[0]} {F_AC[1]}",
                "let yi = imag(i(vh2))",
                f"let bb = (yi[0] * {wa} - yi[2] * {wb}) / ({wb ** 2} - {wa ** 2})",
                f"let aa = yi[0] * {wa} + bb * {wa ** 2}",
                "let fz = sqrt(aa / bb) / (2 * pi)",
                'set fzs = "$&fz"', "destroy all", "setplot const",
                f"let isetx = isetx * exp(ln({F_TARGET} / $fzs) / {ALPHA})"]
        ctl += echo(f"f_step{step}_mhz", "$fzs / 1e6")
    ctl += echo("isetx_ua", "isetx * 1e6")
    ctl += ["alter ix1 dc = $&isetx", "alter ix2 dc = $&isetx"]
    # --- 2. at two VC: DC pairs, then the AC readings at both frequencies --------------------
    for jv, vc in enumerate(VC):
        ctl += ["setplot const", f"alter vvc dc = {vc}", "op"]
        for k, e in DC_READ.items():
            ctl += echo(f"dc{jv}_{k}", e)
        ctl += ["destroy all", f"ac lin 3 {F_AC[0]} {F_AC[1]}"]
        for k in (0, 1):
            for name, e in AC_READ.items():
                ctl += echo_c(f"v{jv}f{k}_{name}", e, 2 * k)
        ctl += ["destroy all"]
    # --- 3. the same at the first VC with 1 % more bias current into DCC-CFA A (fixture idib) --
    ctl += ["setplot const", f"alter vvc dc = {VC[0]}", f"alter idib dc = {IB_STEP}",
            f"ac lin 3 {F_AC[0]} {F_AC[1]}"]
    for name in ("ixa", "tq", "r1a", "zba", "zna"):
        ctl += echo_c(f"sn_{name}", AC_READ[name], 0)
    ctl += ["destroy all", ".endc", ".end"]
    return "\n".join(ctl) + "\n"


def body():
    return jqsim.deck_head("mism: block-level mismatch of the matched halves at 2 MHz (rows mism_*)") \
        + BODY + passives() + ".options rshunt=1e12\n"


def nodesets(log):
    """.nodeset lines from the 'print all' of step 0 (node voltages only)."""
    out = []
    for line in log.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not m:
            continue
        name, val = m.groups()
        if "#" in name or name.startswith("@") or not math.isfinite(float(val)):
            continue
        node = name if name.startswith("v(") else f"v({name})"
        out.append(f".nodeset {node}={float(val):.6g}")
    if len(out) < 100:
        raise jqsim.SimError(f"only {len(out)} node voltages in the operating point of step 0")
    return "\n".join(out) + "\n"


class Log:
    """The figures of the run, read back as numbers (each present once and finite)."""

    def __init__(self, log):
        self.log = log

    def r(self, name):
        return jqsim.values(self.log, [name])[name]

    def c(self, name):
        v = jqsim.values(self.log, [name + "_re", name + "_im"])
        return complex(v[name + "_re"], v[name + "_im"])


def solve(L):
    """y_in(f, VC) = 0 on the bilinear surface through the four (f, VC) points; returns
    (u, s): the root's place along frequency (0 at F_AC[0], 1 at F_AC[1]) and VC."""
    Y = {(jv, k): L.c(f"v{jv}f{k}_yin") for jv in (0, 1) for k in (0, 1)}

    def yin(u, s):
        return ((1 - u) * (1 - s) * Y[0, 0] + u * (1 - s) * Y[0, 1]
                + (1 - u) * s * Y[1, 0] + u * s * Y[1, 1])

    u, s = 0.5, 0.5
    for _ in range(50):
        d0 = yin(u, s)
        h = 1e-6
        du = (yin(u + h, s) - d0) / h
        ds = (yin(u, s + h) - d0) / h
        a, b, c, d = du.real, ds.real, du.imag, ds.imag
        det = a * d - b * c
        if det == 0:
            raise jqsim.SimError("singular step in the y_in = 0 solve")
        x = -(d * d0.real - b * d0.imag) / det
        y = -(-c * d0.real + a * d0.imag) / det
        u, s = u + x, s + y
        if abs(x) < 1e-12 and abs(y) < 1e-12:
            break
    else:
        raise jqsim.SimError("y_in = 0 did not converge")
    if not (-1.0 <= u <= 2.0 and -1.0 <= s <= 2.0):
        raise jqsim.SimError(f"y_in = 0 lies far outside the sampled points (u {u:.3g}, s {s:.3g})")
    return u, s


def main():
    log0 = jqsim.run("mism_op", body() + control_op())
    log = jqsim.run("mism", body() + nodesets(log0) + control())
    L = Log(log)
    emit = jqsim.emit
    u, s = solve(L)
    f = F_AC[0] + u * (F_AC[1] - F_AC[0])
    vc = VC[0] + s * (VC[1] - VC[0])
    if abs(f / F_TARGET - 1) > F_TOL:
        raise jqsim.SimError(f"solved frequency {f / 1e6:.4g} MHz is not within {F_TOL:.0%} of the target")

    def at(name):
        """A complex reading at the root: bilinear in frequency and VC."""
        g = {(jv, k): L.c(f"v{jv}f{k}_{name}") for jv in (0, 1) for k in (0, 1)}
        return ((1 - u) * (1 - s) * g[0, 0] + u * (1 - s) * g[0, 1]
                + (1 - u) * s * g[1, 0] + u * s * g[1, 1])

    def dc(name):
        return (1 - s) * L.r(f"dc0_{name}") + s * L.r(f"dc1_{name}")

    emit("isetx_ua", L.r("isetx_ua"))
    emit("f_mhz", f / 1e6)
    emit("vc_v", vc)

    # --- the exact prediction: V1/V2 with N1 free, through the buffers ----------------------
    v1 = at("v1")  # V2 = 1
    oi_oq = at("oi") / at("oq")
    phase = math.degrees(cmath.phase(oi_oq)) - 90.0  # OUT_Q lags OUT_I by 90 + phase
    match = 100.0 * 2.0 * (abs(oi_oq) - 1.0) / (abs(oi_oq) + 1.0)
    emit("phase_deg", phase)
    emit("match_pct", match)

    # --- block quantities at the root --------------------------------------------------------
    w = 2 * math.pi * f
    ixa, ixb = at("ixa"), at("ixb")
    vya, vyb = at("tq"), at("ti")
    tq, ti = vya / 1.0, vyb / v1  # tap ratios (N2 = 1 V)
    rpa, rpb = vya / ixa, vyb / ixb  # R' = V_Y / Ix
    r1a, r1b = at("r1a") / ixa, at("r1b") / ixb
    rxa, rxb = rpa - r1a, rpb - r1b
    gza, gzb = -at("zna") / ixa, at("zpb") / ixb  # ZN of A (into N1), ZP of B (into N2)
    ba, bb = at("zba") / ixa, at("zbb") / ixb
    gbi, gbq = at("oi") / v1, at("oq")  # buffers O/W
    # the nodes' own elements: the current each node's passives (and pins) take, per volt
    yp1 = (at("zbb") + at("zna") - at("lh")) / v1
    yp2 = at("zba") + at("zpb") - at("yin")
    c1, c2 = yp1.imag / w, yp2.imag / w
    g1, g2 = yp1.real, yp2.real
    isba, isbb = dc("isba"), dc("isbb")
    iba, ibb = L.r("dc0_ibda"), L.r("dc0_ibdb")

    def rel(a, b):
        return (a - b) / (0.5 * (a + b))

    bm = 0.5 * (ba + bb).real
    rpm = 0.5 * (rpa + rpb).real
    rxm, r1m = 0.5 * (rxa + rxb).real, 0.5 * (r1a + r1b).real
    emit("rp_kohm", rpm / 1e3)
    emit("r1_kohm", r1m / 1e3)
    emit("b", bm)
    emit("isetb_ua", 0.5e6 * (isba + isbb))
    emit("ia_ua", -4e6 * L.r("dc0_iaoa"))  # the sense reads the current IAO sinks, negative
    emit("c_pf", 0.5e12 * (c1 + c2))
    drp, drx, dr1 = rel(rpa.real, rpb.real), rel(rxa.real, rxb.real), rel(r1a.real, r1b.real)
    db, disb, dib = rel(ba.real, bb.real), rel(isba, isbb), rel(iba, ibb)
    dt, dgz, dc_ = rel(abs(tq), abs(ti)), rel(abs(gza), abs(gzb)), rel(c1, c2)
    dgb = rel(abs(gbi), abs(gbq))
    for name, v in (("d_rp_pct", drp), ("d_rx_pct", drx), ("d_r1_pct", dr1), ("d_b_pct", db),
                    ("d_isb_pct", disb), ("d_ib_pct", dib), ("d_t_pct", dt), ("d_gz_pct", dgz),
                    ("d_c_pct", dc_), ("d_buf_pct", dgb)):
        emit(name, 100 * v)
    deg = math.degrees
    lag = {
        "zn_a": -deg(cmath.phase(gza)), "zp_b": -deg(cmath.phase(gzb)),
        "zb_a": -deg(cmath.phase(ba)), "zb_b": -deg(cmath.phase(bb)),
        "yx_a": deg(cmath.phase(rpa)), "yx_b": deg(cmath.phase(rpb)),
        "tap_a": -deg(cmath.phase(tq)), "tap_b": -deg(cmath.phase(ti)),
        "buf_a": -deg(cmath.phase(gbi)), "buf_b": -deg(cmath.phase(gbq)),
    }
    for k, v in lag.items():
        emit(f"lag_{k}_deg", v)

    # --- how B and R_X follow the bias current (fixture: +IB_STEP into A) ---------------------
    sx0, sx1 = L.c("v0f0_ixa"), L.c("sn_ixa")
    rx0 = (L.c("v0f0_tq") - L.c("v0f0_r1a")) / sx0
    rx1 = (L.c("sn_tq") - L.c("sn_r1a")) / sx1
    b0, b1 = L.c("v0f0_zba") / sx0, L.c("sn_zba") / sx1
    di = IB_STEP / iba
    s_rx = ((rx1 - rx0) / rx0).real / di  # d ln R_X / d ln IB
    s_b = ((b1 - b0) / b0).real / di  # d ln B / d ln IB (I_SETB held)
    emit("sens_rx_ib", s_rx)
    emit("sens_b_ib", s_b)

    # --- the linear budget, per contributor (degrees; percent) --------------------------------
    # Node equations (jq_core): C1 sV1 = -(t_Q g_ZA/R'_A) V2 + (t_I B_B/R'_B - G1) V1 and
    # C2 sV2 = +(t_I g_ZB/R'_B) V1 + (t_Q B_A/R'_A - G2) V2. The quadrature error is half the
    # difference of the two nodes' net gain over w C, plus half the difference of the forward
    # paths' lags, plus the buffers' difference; |V1/V2| = sqrt(a C2 / (b C1)).
    hb = 0.5 * bm
    drx_own = drx - s_rx * dib
    dg_own = db - disb - s_b * dib  # the gain cell and the replica, own mismatch
    ph = {
        "rx": deg(-hb * drx_own * rxm / rpm),
        "r1": deg(-hb * dr1 * r1m / rpm),
        "isb": deg(hb * disb),
        "gain": deg(hb * dg_own),
        "ib": deg(hb * (s_b - s_rx * rxm / rpm) * dib),
        "tap": deg(hb * dt),
        "node_g": deg(0.5 * (g1 / (w * c1) - g2 / (w * c2))),
        "xz": 0.5 * (lag["zp_b"] - lag["zn_a"]),
        "yx": 0.5 * ((lag["yx_b"] + lag["tap_b"]) - (lag["yx_a"] + lag["tap_a"])),
        "buf": lag["buf_b"] - lag["buf_a"],
    }
    for k, v in ph.items():
        emit(f"ph_{k}_deg", v)
    emit("lin_resid_phase_deg", sum(ph.values()) - phase)
    am = {
        "rx": -50 * drx * rxm / rpm,
        "r1": -50 * dr1 * r1m / rpm,
        "tap": 50 * dt,
        "z": 50 * dgz,
        "c": -50 * dc_,
        "buf": 100 * dgb,
    }
    for k, v in am.items():
        emit(f"am_{k}_pct", v)
    emit("lin_resid_match_pct", sum(am.values()) - match)


if __name__ == "__main__":
    main()
