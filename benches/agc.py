"""agc: overshoot of the amplitude step for a +10 % AREF step, at 0.5 and 2 MHz (row agc_stable).
Each point is one run from EN; AREF steps from 0.400 to 0.440 V once the amplitude has settled,
and the overshoot is taken from both outputs' envelopes (the worse one)."""

import jqsim

POINTS = ((0.5e6, 100e-6, 160.0), (2.0e6, 80e-6, 130.0))


def worst_overshoot(d, t_step):
    """The larger overshoot of the two outputs' envelopes for the step at t_step."""
    m = jqsim.measure
    worst = 0.0
    for out in ("out_i", "out_q"):
        et, ea = m.envelope(d["time"], d[out] - d["vcmo"])
        worst = max(worst, m.overshoot_pct(et, ea, t_step + 0.5e-6))
    return worst


def main():
    table = jqsim.tuning_table([f for f, _, _ in POINTS])
    for f, t_step, t_stop in POINTS:
        isetx = jqsim.isetx_for(f, table)
        d = jqsim.oscillator(f"agc_{f / 1e6:g}", t_stop, isetx, params=f"daref=0.04 t_aref={t_step}")
        jqsim.emit("overshoot_pct", worst_overshoot(d, t_step))

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
