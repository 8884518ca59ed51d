"""psrr: sidebands at 1 MHz +- 100 kHz from a 20 mV peak, 100 kHz tone on VDDA (row
supply_sideband). ISETX for 1 MHz from the DC/AC tuning table (DR-9); one run from EN with the
tone on throughout; the worse sideband of both outputs over a 200 us window once settled."""

import jqsim

F, FM = 1.0e6, 100e3
T_WIN_US = 200.0
T_SETTLE_US = 90.0

rp, cn = jqsim.tuning_table()
isetx = jqsim.isetx_for(F, rp, cn)
d = jqsim.oscillator("psrr", T_SETTLE_US + T_WIN_US, isetx, params="tone=0.02 ftone=100k")
t = d["time"]
m = jqsim.measure
t0 = t[-1] - T_WIN_US * 1e-6
worst = -1e9
for out in ("out_i", "out_q"):
    tw, vw = m.window(t, d[out] - d["vcmo"], t0, t[-1])
    f0 = m.frequency(tw, vw)
    worst = max(worst, m.sideband_dbc(tw, vw, f0, FM))
jqsim.emit("f_mhz", f0 / 1e6)
jqsim.emit("sideband_dbc", worst)
