"""quad2m: quadrature phase error and amplitude match at 2 MHz (rows phase_2mhz,
phase_2mhz_mismatch, match_2mhz_mismatch; the sign-off runs it once a mismatch sample too).
ISETX from the DC/AC tuning table of one DCC-CFA (DR-9); one run from EN, judged on its last 20
cycles; the steady B = I_SETB/I_A printed as b, with b_in_range = 1 when it lies in 0.2 to 2.5 (DR-4)."""

import jqsim

F = 2.0e6


def main():
    table = jqsim.tuning_table([F])
    isetx = jqsim.isetx_for(F, table)
    d = jqsim.oscillator("quad2m", 100.0, isetx, probes={**jqsim.PROBES, **jqsim.B_PROBES})
    t = d["time"]
    s = jqsim.measure.steady(t, d["out_i"], d["out_q"], d["vcmo"], t[-1] - 20.0 / F, t[-1])
    jqsim.emit("isetx_ua", isetx * 1e6)
    jqsim.emit("f_target_mhz", F / 1e6)
    jqsim.emit("f_mhz", s["f"] / 1e6)
    jqsim.emit("phase_err_deg", s["phase_err_deg"])
    jqsim.emit("amp_match_pct", s["match_pct"])
    jqsim.emit("amp_i_mv", s["amp_i"] * 1e3)
    jqsim.emit("amp_q_mv", s["amp_q"] * 1e3)
    b, b_ok = jqsim.steady_b(d, t[-1] - 20.0 / F)
    jqsim.emit("b", b)
    jqsim.emit("b_in_range", b_ok)

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
