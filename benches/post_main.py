"""post_main: osc_ok of the main bench from main.txt (written by benches/main.sp).
osc_ok = 1 when, in the last 20 us of the record: both outputs oscillate at one frequency, each
amplitude lies in 340 to 460 mV, they match within 5 %, the quadrature error is at most 3 degrees,
the envelope has settled (the two 10 us halves of the window differ by at most 2 %), and at the
end READY is high and FAULT low. Every figure is printed; a failed measurement fails the run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "main.txt"),
                  ["out_i", "out_q", "vcmo", "ready", "fault"])
t = d["time"]
t_end = t[-1]
s = m.steady(t, d["out_i"], d["out_q"], d["vcmo"], t_end - 20e-6, t_end)
a1 = m.steady(t, d["out_i"], d["out_q"], d["vcmo"], t_end - 20e-6, t_end - 10e-6)
a2 = m.steady(t, d["out_i"], d["out_q"], d["vcmo"], t_end - 10e-6, t_end)
drift = max(m.match_pct(a1["amp_i"], a2["amp_i"]), m.match_pct(a1["amp_q"], a2["amp_q"]))
vddd = float(os.environ["SIGNOFF_VDDD"])
ready = float(d["ready"][-1]) > 0.5 * vddd
fault = float(d["fault"][-1]) > 0.5 * vddd

ok = (340e-3 <= s["amp_i"] <= 460e-3 and 340e-3 <= s["amp_q"] <= 460e-3 and s["match_pct"] <= 5
      and s["phase_err_deg"] <= 3 and drift <= 2 and ready and not fault)
m.emit("f_mhz", s["f"] / 1e6)
m.emit("amp_i_mv", s["amp_i"] * 1e3)
m.emit("amp_q_mv", s["amp_q"] * 1e3)
m.emit("amp_match_pct", s["match_pct"])
m.emit("phase_err_deg", s["phase_err_deg"])
m.emit("thd_pct", max(s["thd_i_pct"], s["thd_q_pct"]))
m.emit("env_drift_pct", drift)
m.emit("ready_end", 1.0 if ready else 0.0)
m.emit("fault_end", 1.0 if fault else 0.0)
m.emit("osc_ok", 1.0 if ok else 0.0)
