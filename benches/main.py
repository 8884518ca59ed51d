"""main: steady quadrature oscillation at 1 MHz, from EN through the logic (rows main_tt,
main_every_corner). ISETX for 1 MHz from the tuning search of one DCC-CFA and the f0 formula
(DR-9; the target and the measured frequency are both printed, FC-9); one run from power-up, EN at
2 us, 100 us from EN. osc_ok = 1 when, in the last 20 us: both outputs oscillate at one
frequency, each amplitude lies in 340 to 460 mV, they match within 5 %, the quadrature error is at
most 3 degrees, the envelope has settled (the two 10 us halves of the window differ by at most
2 %, the worse output counts), and at the end READY is high and FAULT low. A failed simulation or
measurement fails the bench."""

import jqsim

F = 1.0e6
T_STOP_US = 102.0
m = jqsim.measure


def judge(d, vddd, window=20e-6):
    """Figures of main's record d (out_i, out_q, vcmo, ready, fault) and osc_ok, in print order."""
    t = d["time"]
    t_end = t[-1]
    s = m.steady(t, d["out_i"], d["out_q"], d["vcmo"], t_end - window, t_end)
    a1 = m.steady(t, d["out_i"], d["out_q"], d["vcmo"], t_end - window, t_end - window / 2)
    a2 = m.steady(t, d["out_i"], d["out_q"], d["vcmo"], t_end - window / 2, t_end)
    drift = max(m.match_pct(a1["amp_i"], a2["amp_i"]), m.match_pct(a1["amp_q"], a2["amp_q"]))
    ready = float(d["ready"][-1]) > 0.5 * vddd
    fault = float(d["fault"][-1]) > 0.5 * vddd
    ok = (340e-3 <= s["amp_i"] <= 460e-3 and 340e-3 <= s["amp_q"] <= 460e-3 and s["match_pct"] <= 5
          and s["phase_err_deg"] <= 3 and drift <= 2 and ready and not fault)
    return {
        "f_mhz": s["f"] / 1e6,
        "amp_i_mv": s["amp_i"] * 1e3,
        "amp_q_mv": s["amp_q"] * 1e3,
        "amp_match_pct": s["match_pct"],
        "phase_err_deg": s["phase_err_deg"],
        "thd_pct": max(s["thd_i_pct"], s["thd_q_pct"]),
        "env_drift_pct": drift,
        "ready_end": 1.0 if ready else 0.0,
        "fault_end": 1.0 if fault else 0.0,
        "osc_ok": 1.0 if ok else 0.0,
    }


def main():
    isetx = jqsim.isetx_for(F, jqsim.tuning_table([F]))
    probes = {**jqsim.PROBES, "ready": "v(ready)", "fault": "v(fault)"}
    d = jqsim.oscillator("main", T_STOP_US, isetx, probes=probes, params="t_en=2u")
    jqsim.emit("isetx_ua", isetx * 1e6)
    jqsim.emit("f_target_mhz", F / 1e6)
    for name, value in judge(d, float(jqsim.env("SIGNOFF_VDDD"))).items():
        jqsim.emit(name, value)

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
