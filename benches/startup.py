"""startup: enable to the last entry of both output envelopes into +-10 % of their final amplitude,
at 0.5 MHz (row startup_0p5mhz), with READY checked against the envelope: READY must rise, and
only once both envelopes have entered the band (project row startup_ready).
Run with an argument CLK in MHz (default 10) for the clock cases of the second review (case 3):
'python3 benches/startup.py 5' prints t90_5_us and ready_5_ok instead."""

import sys

import jqsim

F = 0.5e6
T_EN = 2e-6
T_STOP_US = 132.0


def t90(d, t_en):
    """Enable to the last entry into +-10 % of the final amplitude, the later of the two outputs."""
    m = jqsim.measure
    t = d["time"]
    worst = 0.0
    for out in ("out_i", "out_q"):
        et, ea = m.envelope(t, d[out] - d["vcmo"])
        final = float(ea[et >= t[-1] - 10e-6].mean())
        worst = max(worst, m.settle_time(et, ea, final, band=0.10, t_start=t_en))
    return worst


def ready_check(d, t_en, t_settled, vddd):
    """(t_ready from EN or inf, ok): READY rises, stays high, not before both envelopes settled,
    and FAULT is low at the end."""
    high = d["ready"] > 0.5 * vddd
    if not high.any():
        return float("inf"), False
    first = int(high.argmax())
    t_ready = float(d["time"][first]) - t_en
    ok = t_ready >= t_settled and bool(high[first:].all()) and not (d["fault"][-1] > 0.5 * vddd)
    return t_ready, ok


def main():
    clk = float(sys.argv[1]) if len(sys.argv) > 1 else 10.0
    tag = "" if clk == 10.0 else f"_{clk:g}"
    table = jqsim.tuning_table([F])
    isetx = jqsim.isetx_for(F, table)
    probes = {**jqsim.PROBES, "ready": "v(ready)", "fault": "v(fault)"}
    d = jqsim.oscillator(f"startup{tag}", T_STOP_US, isetx, probes=probes, params=f"fclk={clk}Meg t_en={T_EN}")
    worst = t90(d, T_EN)
    t_ready, ready_ok = ready_check(d, T_EN, worst, float(jqsim.env("SIGNOFF_VDDD")))
    jqsim.emit(f"t90{tag}_us", worst * 1e6)
    if t_ready != float("inf"):
        jqsim.emit(f"t_ready{tag}_us", t_ready * 1e6)
    jqsim.emit(f"ready{tag}_ok", 1.0 if ready_ok else 0.0)

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
