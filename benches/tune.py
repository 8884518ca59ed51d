"""tune: oscillation frequency at the two ends of the stated tuning-current range, ISETX = 1 uA and
100 uA (rows tune_low, tune_high; run at both ends of temperature at each corner). One run from
power-up per current, with CLK at 20 MHz (the fastest allowed clock: the kick lasts 6.4 us); the
frequency is taken over the last 20 us, from the kick's release on (it needs no settled
amplitude). The smaller output amplitude in that window is printed too."""

import jqsim

T_STOP_US = 32.0
WINDOW_US = 20.0

for name, isetx in (("f_lo_mhz", 1e-6), ("f_hi_mhz", 100e-6)):
    d = jqsim.oscillator(name, T_STOP_US, isetx, params="fclk=20Meg")
    t = d["time"]
    s = jqsim.measure.steady(t, d["out_i"], d["out_q"], d["vcmo"], t[-1] - WINDOW_US * 1e-6, t[-1])
    jqsim.emit(name, s["f"] / 1e6)
    jqsim.emit(name.replace("f_", "amp_").replace("_mhz", "_mv"), 1e3 * min(s["amp_i"], s["amp_q"]))
