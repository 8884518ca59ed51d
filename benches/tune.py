"""tune: oscillation frequency at the two ends of the stated tuning-current range, ISETX = 1 uA and
100 uA (rows tune_low, tune_high; run at both ends of temperature at each corner). One run from
power-up per current, with CLK at 20 MHz (the fastest allowed clock: the kick lasts 6.4 us and the
start time-out 32 us); the frequency is taken over the last 20 us (it needs no settled amplitude).
At 1 uA the preset I_SETB may lie below the current that holds the oscillation (design notes);
the oscillation then grows only after the time-out hands I_SETB to the amplitude loop, so that run
lasts 100 us. The smaller output amplitude in the window is printed too."""

import jqsim

WINDOW_US = 20.0

for name, isetx, t_stop_us in (("f_lo_mhz", 1e-6, 100.0), ("f_hi_mhz", 100e-6, 40.0)):
    d = jqsim.oscillator(name, t_stop_us, isetx, params="fclk=20Meg")
    t = d["time"]
    s = jqsim.measure.steady(t, d["out_i"], d["out_q"], d["vcmo"], t[-1] - WINDOW_US * 1e-6, t[-1])
    jqsim.emit(name, s["f"] / 1e6)
    jqsim.emit(name.replace("f_", "amp_").replace("_mhz", "_mv"), 1e3 * min(s["amp_i"], s["amp_q"]))
jqsim.emit_cpu()
