"""psrr: sidebands at 1 MHz +- 100 kHz from a 20 mV peak, 100 kHz tone on VDDA (row
supply_sideband). ISETX for 1 MHz from the DC/AC tuning table (DR-9); one run from EN with the
tone on throughout; the worse sideband of both outputs over a 200 us window once settled."""

import jqsim

F, FM = 1.0e6, 100e3
T_WIN_US = 200.0
T_SETTLE_US = 90.0


def worst_sideband(d, t0, fm=FM):
    """(f0, worst sideband in dBc) over both outputs in the window from t0 to the end."""
    m = jqsim.measure
    t = d["time"]
    worst, f0 = -1e9, None
    for out in ("out_i", "out_q"):
        tw, vw = m.window(t, d[out] - d["vcmo"], t0, t[-1])
        f0 = m.frequency(tw, vw)
        worst = max(worst, m.sideband_dbc(tw, vw, f0, fm))
    return f0, worst


def main():
    table = jqsim.tuning_table([F])
    isetx = jqsim.isetx_for(F, table)
    d = jqsim.oscillator("psrr", T_SETTLE_US + T_WIN_US, isetx, params="tone=0.02 ftone=100k")
    f0, worst = worst_sideband(d, d["time"][-1] - T_WIN_US * 1e-6)
    jqsim.emit("f_target_mhz", F / 1e6)
    jqsim.emit("f_mhz", f0 / 1e6)
    jqsim.emit("sideband_dbc", worst)

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
