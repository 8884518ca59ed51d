"""sweep: amplitudes, match, flatness, THD and power at 0.5, 1 and 2 MHz at the corner (rows amp_i,
amp_q, amp_flat, amp_match, thd_0p5mhz, thd_1mhz, thd_2mhz, thd_stretch, power_tt).
ISETX for each frequency comes from the DC/AC tuning table of one DCC-CFA and the f0 formula
(no search by oscillator runs, DR-9); each point is then one run from EN, judged on its last 20
cycles. THD counts harmonics 2 to 10 of both outputs. Power is from both supplies (VDDA, VDDD),
averaged over the window, at the 2 MHz point (architecture 5.8). The steady B = I_SETB/I_A is
printed as b_<point>, with b_<point>_in_range = 1 when it lies in 0.2 to 2.5 (DR-4)."""

import jqsim

POINTS = ((0.5e6, "05", 130.0), (1.0e6, "1", 110.0), (2.0e6, "2", 100.0))


def across(amps_i, amps_q, thds):
    """The figures across the points: the flatter output does not hide the other's spread, and
    the worst THD of all points counts."""
    flat = max(jqsim.measure.flatness_pct(amps_i), jqsim.measure.flatness_pct(amps_q))
    return {"amp_flat_pct": flat, "thd_max_pct": max(thds)}


def main():
    table = jqsim.tuning_table([f for f, _, _ in POINTS])
    amps_i, amps_q, thds = [], [], []
    for f, tag, t_stop in POINTS:
        isetx = jqsim.isetx_for(f, table)
        d = jqsim.oscillator(f"sweep_{tag}", t_stop, isetx,
                             probes={**jqsim.PROBES, **jqsim.SUPPLY, **jqsim.B_PROBES})
        t = d["time"]
        t0 = t[-1] - 20.0 / f
        s = jqsim.measure.steady(t, d["out_i"], d["out_q"], d["vcmo"], t0, t[-1])
        jqsim.emit("isetx_ua", isetx * 1e6)
        jqsim.emit(f"f_target_{tag}_mhz", f / 1e6)
        jqsim.emit("f_mhz", s["f"] / 1e6)
        jqsim.emit("amp_i_mv", s["amp_i"] * 1e3)
        jqsim.emit("amp_q_mv", s["amp_q"] * 1e3)
        jqsim.emit("amp_match_pct", s["match_pct"])
        b, b_ok = jqsim.steady_b(d, t0)
        jqsim.emit(f"b_{tag}", b)
        jqsim.emit(f"b_{tag}_in_range", b_ok)
        thd = max(s["thd_i_pct"], s["thd_q_pct"])
        jqsim.emit(f"thd_{tag}_pct", thd)
        amps_i.append(s["amp_i"])
        amps_q.append(s["amp_q"])
        thds.append(thd)
        if tag == "2":
            jqsim.emit("p_mw", 1e3 * jqsim.power_w(d, t0))
    for name, value in across(amps_i, amps_q, thds).items():
        jqsim.emit(name, value)

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
