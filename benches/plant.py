"""plant: the amplitude loop's plant, the oscillator with the amplitude loop open (project row
plant_pole_0p5mhz; doc/amplitude_loop.rst derives what is measured here).

The loop of jq_core (two DCC-CFAs wired as in jq_core, and jq_osc_net: R1, C1, C2, the R3
dividers, the kick switch), with jq_bias and jq_vcm, runs from power-up with I_SETB of both
halves from a bench current: the measurement fixture that stands where jq_vi is. The fixture is
an ideal loop (behavioural sources, bench only) on the instantaneous envelope
E = |OUT_I + j OUT_Q| about VCMO (what the detector reads): I_SETB = I_C + 12 uA/V (AREF - E).
The proportional term makes the envelope steady whatever the plant's own pole p (the closed
loop's pole is p - 12 uA/V x A Kp, below -1e6 /s for the largest p met, +7e5 /s), and wherever
the envelope is steady its growth rate is zero: the mean I_SETB there is the holding current
I_hold at the mean envelope, whether or not that falls on AREF. I_C integrates (3 uA/V per us)
during the first step only, so that the later points fall near their AREF, and is then held.

At 0.5, 1 and 2 MHz (ISETX from jqsim's tuning table and the f0 formula), one run each: AREF
holds 400 mV, then steps to 330, 400 and 470 mV. At the end of each step the means over the
last whole periods (two or four, at least 2 us) give a point (A, I_hold), with the drift between
the window's halves as a check of steadiness; the parabola through the three points gives
I_hold and dI_hold/dA at 400 mV. Then
    Kp = d sigma / d I_SETB = w0 / I_A          (growth rate of ln A per unit I_SETB)
    p  = -Kp A dI_hold/dA at A = 400 mV         (the envelope's own pole, 1/s)
with w0 the oscillation's frequency at the 400 mV point and I_A the replica current (the
DCC-CFA B's IAO copy, I_A/4). p > 0: with I_SETB held the envelope runs away from 400 mV.
Three runs a corner, each a few tens of simulated us.
"""

import math
import os
import sys

import numpy as np

import jqsim

A_REF = 0.4            # V, the amplitude the loop holds (AREF)
T_REL_US = 6.0         # kick released here (rails ramp over 1 us, OSC_EN high from the start)
A0_KICK = 0.05         # V, N1 held at VCM + A0 by the kick (the product's VKICK is VCM + 50 mV)
KP_UA_PER_V = 12.0     # fixture's proportional gain
KI_UA_PER_V_US = 3.0   # fixture's integral gain, in the first step only
A_STEPS = (0.4, 0.33, 0.4, 0.47)  # V, the fixture's references (the first one to start up)
# frequency tag, target, first I_SETB (uA), first step (us), each later step (us)
POINTS = (("05", 0.5e6, 7.6, 12.0, 12.0), ("1", 1.0e6, 7.0, 10.0, 8.0), ("2", 2.0e6, 6.0, 8.0, 6.0))


class PlantError(RuntimeError):
    """The runs do not give the plant's figures."""


# ---------------------------------------------------------------------------------------------
# decks
BODY = """
vsa VDDA 0 pwl(0 0 1u {{vdd}})
vsd VDDD 0 pwl(0 0 1u {{vddd}})
vbr br 0 pwl(0 0 1u {{vdd}})
* bench currents with their source impedance: IBIAS, ISETX of both halves, and the fixture
* currents I_SETB of both halves (the amplitude loop opened)
iib br ibias dc 10u
rib ibias 0 100meg
cib ibias 0 1p
ix1 br isetx1 dc {isetx}
rx1 isetx1 0 100meg
cx1 isetx1 0 1p
ix2 br isetx2 dc {isetx}
rx2 isetx2 0 100meg
cx2 isetx2 0 1p
bsa br isba i = 1e-6 * v(iset)
rsa isba 0 100meg
csa isba 0 1p
bsb br isbb i = 1e-6 * v(iset)
rsb isbb 0 100meg
csb isbb 0 1p
* the fixture (bench only): E = |OUT_I + j OUT_Q| about VCMO; from the release (RUN) on,
* I_SETB = I_C + KP (AREF - E), 1 V = 1 uA; I_C integrates KI (AREF - E) until FRZ, then holds;
benv env 0 v = sqrt((v(out_i) - v(vcmo)) * (v(out_i) - v(vcmo)) + (v(out_q) - v(vcmo)) * (v(out_q) - v(vcmo)))
renv env 0 1meg
vrun run 0 pwl(0 0 {t_rel}u 0 {t_rel_e}u 1)
vfrz frz 0 pwl(0 0 {t_frz}u 0 {t_frz_e}u 1)
vaq aq 0 pwl({aref_pwl})
* the error, limited to +-100 mV (a gentle start), and I_SETB kept >= 0
ber er 0 v = v(run) * (v(aq) - v(env))
bel el 0 v = v(er) > 0.1 ? 0.1 : (v(er) < -0.1 ? -0.1 : v(er))
bint 0 icn i = {ki} * 1e-12 * (1 - v(frz)) * v(el)
cic icn 0 1p
ric icn 0 1e12
biset iset 0 v = uramp({ic} + v(icn) + {kp} * v(el))
riset iset 0 1meg
* logic levels through the real shifters: OSC_EN high with the rails, KICK released at t_rel
ven en_d 0 pwl(0 0 1u {{vddd}})
vkk kick_d 0 pwl(0 0 1u {{vddd}} {t_rel}u {{vddd}} {t_rel_e}u 0)
xls1 VDDA 0 VDDD en_d osc_en osc_enb jq_ls_up
xls2 VDDA 0 VDDD kick_d kick kickb jq_ls_up
xbias VDDA 0 ibias osc_en osc_enb ib_dca ib_dcb ib_vcm ib_pk ib_ota ib_vi ib_cmp jq_bias
* the amplitude loop's bias outputs into PMOS diodes of their own
xdummy_pk VDDA ib_pk VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_ota VDDA ib_ota VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_vi VDDA ib_vi VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_cmp VDDA ib_cmp VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xvcm VDDA 0 ib_vcm osc_en osc_enb vcm vcm vcmo vcmo vkick_vcm jq_vcm
* the kick holds N1 at VCM + A0, N2 at VCM (a fixture source for VKICK, at the product's level)
evk vkick vk0 vcm 0 1
vk0 vk0 0 dc {a0}
* the loop, wired as in jq_core
xa VDDA 0 vcm ib_dca isetx1 isba osc_en osc_enb tapq xa_x vcm n1 n2 n1 out_i iao_a jq_dcc_cfa
xb VDDA 0 vcm ib_dcb isetx2 isbb osc_en osc_enb tapi xb_x n2 vcm n1 n2 out_q iao_b jq_dcc_cfa
xnet VDDA 0 vcm kick kickb vkick n1 n2 tapi tapq xa_x xb_x jq_osc_net
* the replica copies I_A/4: A's into a 0 V hold at VCM (the detector's IDIS), B's read here
viaa vcm iao_a dc 0
viab vcm iao_b dc 0
* stated output loads
rli out_i vcmo 50k
cli out_i vcmo 5p
rlq out_q vcmo 50k
clq out_q vcmo 5p
"""


def step_ends(first_us, step_us, n):
    """End times (us) of the n steps of the reference, from the release."""
    return [T_REL_US + first_us + j * step_us for j in range(n)]


def aref_pwl(steps, ends):
    """PWL points of a reference that holds steps[j] until ends[j], with 10 ns edges."""
    pts = [(0.0, steps[0])]
    for j, v in enumerate(steps[1:], start=1):
        pts += [(ends[j - 1], steps[j - 1]), (ends[j - 1] + 0.01, v)]
    pts.append((1000.0, steps[-1]))
    return " ".join(f"{t:.4f}u {v:.4f}" for t, v in pts)


def run_one(name, isetx, i_c, steps, ends, t_stop_us):
    """One run from power-up; returns the waveforms from the release on (time, OUT_I, OUT_Q,
    VCMO, I_SETB in uA) and I_A (A)."""
    body = BODY.format(isetx=isetx, a0=A0_KICK, t_rel=T_REL_US, t_rel_e=T_REL_US + 0.01,
                       t_frz=ends[0], t_frz_e=ends[0] + 0.01, aref_pwl=aref_pwl(steps, ends),
                       kp=KP_UA_PER_V, ki=KI_UA_PER_V_US * 1e6, ic=i_c * 1e6)
    vecs = "v(out_i) v(out_q) v(vcmo) v(iset)"
    text = jqsim.deck_head(f"plant {name}: loop with I_SETB from the fixture, ISETX = {isetx * 1e6:.4g} uA") + body + f"""
.control
set num_threads=1
save v(out_i) v(out_q) v(vcmo) v(iset) viab#branch
tran 5n {t_stop_us}u {T_REL_US}u 5n uic
meas tran ia4 avg viab#branch from={T_REL_US + 0.5}u to={t_stop_us}u
let ia_ua = 4e6 * ia4
print ia_ua
linearize {vecs}
wrdata {name}.txt {vecs}
.endc
.end
"""
    log = jqsim.run(name, text)
    ia = jqsim.values(log, ["ia_ua"])["ia_ua"] * 1e-6
    d = jqsim.measure.read_wrdata(os.path.join(jqsim.run_dir(), name + ".txt"), ["out_i", "out_q", "vcmo", "iset"])
    return d["time"], d["out_i"], d["out_q"], d["vcmo"], d["iset"], ia


def whole_period_mean(t, x, th, t_end, periods):
    """Mean of x over the last `periods` whole periods (by the phase th) before t_end, and the
    difference of the means of its second and first halves (drift)."""
    c1 = float(np.interp(t_end, t, th))
    c0 = c1 - 2 * math.pi * periods
    cm = 0.5 * (c0 + c1)
    t0, tm = float(np.interp(c0, th, t)), float(np.interp(cm, th, t))
    k0 = (t >= t0) & (t <= tm)
    k1 = (t > tm) & (t <= t_end)
    if k0.sum() < 8 or k1.sum() < 8:
        raise PlantError("too few points for a whole-period mean")
    m0, m1 = float(x[k0].mean()), float(x[k1].mean())
    return 0.5 * (m0 + m1), m1 - m0


def phase(t, vi, vq, vc):
    """The oscillation's phase (rad, rising) from the quadrature pair."""
    th = np.unwrap(np.arctan2(vq - vc, vi - vc))
    if th[-1] < th[0]:
        th = -th
    return np.maximum.accumulate(th - th[0])


def holding(name, isetx, i_c, first_us, step_us, f_target):
    """The fixture's run: at the end of each step after the first, the pair (mean envelope V,
    mean I_SETB A) over the last whole periods (two, at least 2 us): a point of I_hold(A), since
    the envelope is steady there. Returns the points, I_A (A) and the frequency (Hz) of the
    second 400 mV step."""
    ends = step_ends(first_us, step_us, len(A_STEPS))
    t, vi, vq, vc, iset, ia = run_one(name, isetx, i_c, A_STEPS, ends, ends[-1])
    th = phase(t, vi, vq, vc)
    e = np.hypot(vi - vc, vq - vc)
    pts, f = [], None
    for j, a in enumerate(A_STEPS):
        if j == 0:
            continue                # the start
        t_end = ends[j] * 1e-6 - 20e-9
        k = (t > t_end - 4e-6) & (t <= t_end)
        f_step = (th[k][-1] - th[k][0]) / (2 * math.pi * (t[k][-1] - t[k][0]))
        if not f_step > 0.3 * f_target:
            raise PlantError(f"{name}: no oscillation at the end of the {a} V step (the phase "
                             f"advances {f_step / 1e6:.3g} MHz, mean E {e[k].mean():.3f} V)")
        periods = 2 * max(1, int(math.ceil(1e-6 * f_step)))     # even: whole-period halves
        ih, di = whole_period_mean(t, iset, th, t_end, periods)
        em, de = whole_period_mean(t, e, th, t_end, periods)
        print(f"# {name}: A_ref {a:.2f} V: mean E {em:.4f} V (drift {de * 1e3:+.2f} mV), "
              f"I_SETB {ih:.4f} uA (drift {di:+.4f} uA), f {f_step / 1e6:.4f} MHz", flush=True)
        if abs(de) > 0.002 or abs(di) > 0.02:
            raise PlantError(f"{name}: not steady at the end of the {a} V step "
                             f"(envelope drift {de * 1e3:.2f} mV, I_SETB drift {di:.4f} uA)")
        pts.append((em, ih * 1e-6))
        if j == 2:
            f = f_step
    return pts, ia, f


def hold_curve(pts):
    """I_hold and dI_hold/dA at A_REF from the steady points (A V, I A): the parabola through
    them (three points). Raises unless the points bracket A_REF and are distinct."""
    a = np.array([p[0] for p in pts])
    i = np.array([p[1] for p in pts])
    if not (a.min() < A_REF < a.max()) or np.min(np.diff(np.sort(a))) < 0.03:
        raise PlantError(f"the steady amplitudes {np.round(a, 3)} V do not bracket {A_REF} V with 30 mV between them")
    c2, c1, c0 = np.polyfit(a - A_REF, i, 2)
    return c0, c1


def main():
    table = jqsim.tuning_table([p[1] for p in POINTS])
    for tag, f_target, i_first_ua, first_us, step_us in POINTS:
        isetx = jqsim.isetx_for(f_target, table)
        pts, ia, f = holding(f"plant_{tag}", isetx, i_first_ua * 1e-6, first_us, step_us, f_target)
        ih, dida = hold_curve(pts)
        # growth rate per unit I_SETB: d sigma / d I_SETB = G/(k C I_A) = w0/I_A (doc/amplitude_loop.rst)
        kp = 2 * math.pi * f / ia                                   # 1/(s A)
        pole = -A_REF * kp * dida
        jqsim.emit(f"isetx_{tag}_ua", isetx * 1e6)
        jqsim.emit(f"f_{tag}_mhz", f / 1e6)
        jqsim.emit(f"ia_{tag}_ua", ia * 1e6)
        jqsim.emit(f"ihold_{tag}_ua", ih * 1e6)
        jqsim.emit(f"kp_{tag}", kp * 1e-6)                          # /s per uA
        jqsim.emit(f"dihold_da_{tag}_ua_per_v", dida * 1e6)
        jqsim.emit(f"pole_{tag}_per_s", pole)
    jqsim.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (jqsim.SimError, PlantError, jqsim.measure.MeasureError) as exc:
        print(f"plant: {exc}", file=sys.stderr)
        sys.exit(1)
