"""Tests of benches/measure.py: signals with known answers, tight enough to catch a factor of 2,
a swapped sign or edge; unequal values in both orders where a worst is picked; missing or
garbled input that must fail."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402


def grid(f, cycles, per_cycle=400, jitter=True):
    """A non-uniform time grid, as ngspice writes: steps vary by +-30 %."""
    n = cycles * per_cycle
    rng = np.random.default_rng(7)
    steps = np.full(n, 1.0 / (f * per_cycle))
    if jitter:
        steps *= 1 + 0.3 * (rng.random(n) - 0.5) * 2
    return np.concatenate([[0.0], np.cumsum(steps)])


class Frequency(unittest.TestCase):
    def test_known(self):
        t = grid(1.25e6, 30)
        v = 1.6 + 0.4 * np.sin(2 * math.pi * 1.25e6 * t + 0.3)
        self.assertAlmostEqual(m.frequency(t, v) / 1.25e6, 1.0, places=4)

    def test_half_and_double_differ(self):
        t = grid(1e6, 40)
        f2 = m.frequency(t, np.sin(2 * math.pi * 2e6 * t))
        f05 = m.frequency(t, np.sin(2 * math.pi * 0.5e6 * t))
        self.assertAlmostEqual(f2 / 2e6, 1.0, places=3)
        self.assertAlmostEqual(f05 / 0.5e6, 1.0, places=3)

    def test_flat_fails(self):
        t = grid(1e6, 10)
        with self.assertRaises(m.MeasureError):
            m.frequency(t, np.full(t.size, 1.65))

    def test_too_few_cycles_fails(self):
        t = grid(1e6, 2)
        with self.assertRaises(m.MeasureError):
            m.frequency(t, np.sin(2 * math.pi * 1e6 * t))

    def test_nonmonotonic_time_fails(self):
        t = grid(1e6, 10)
        t[50] = t[49]
        with self.assertRaises(m.MeasureError):
            m.frequency(t, np.sin(2 * math.pi * 1e6 * t))

    def test_nan_fails(self):
        t = grid(1e6, 10)
        v = np.sin(2 * math.pi * 1e6 * t)
        v[10] = float("nan")
        with self.assertRaises(m.MeasureError):
            m.frequency(t, v)


class Amplitude(unittest.TestCase):
    def test_known(self):
        f = 1e6
        t = grid(f, 20)
        v = 1.65 + 0.4 * np.cos(2 * math.pi * f * t) + 0.02 * np.cos(2 * math.pi * 3 * f * t)
        self.assertAlmostEqual(m.amplitude(t, v, f), 0.4, places=4)

    def test_factor_two(self):
        f = 2e6
        t = grid(f, 20)
        self.assertAlmostEqual(m.amplitude(t, 0.2 * np.sin(2 * math.pi * f * t), f), 0.2, places=4)

    def test_short_fails(self):
        with self.assertRaises(m.MeasureError):
            m.amplitude(np.arange(5.0), np.arange(5.0), 1.0)


class Quadrature(unittest.TestCase):
    f = 2e6

    def sig(self, lag_deg):
        t = grid(self.f, 20)
        vi = np.cos(2 * math.pi * self.f * t)
        vq = 0.9 * np.cos(2 * math.pi * self.f * t - math.radians(lag_deg))
        return t, vi, vq

    def test_exact(self):
        self.assertAlmostEqual(m.quadrature_error_deg(*self.sig(90.0), self.f), 0.0, places=2)

    def test_error_both_signs(self):
        self.assertAlmostEqual(m.quadrature_error_deg(*self.sig(93.0), self.f), 3.0, places=2)
        self.assertAlmostEqual(m.quadrature_error_deg(*self.sig(87.5), self.f), 2.5, places=2)

    def test_swapped_sign(self):
        # Q leading I by 90 degrees is the wrong rotation: error 180, not 0.
        self.assertAlmostEqual(m.quadrature_error_deg(*self.sig(-90.0), self.f), 180.0, places=2)

    def test_swapped_outputs(self):
        t, vi, vq = self.sig(90.0)
        self.assertAlmostEqual(m.quadrature_error_deg(t, vq, vi, self.f), 180.0, places=2)


class Thd(unittest.TestCase):
    def test_known(self):
        f = 0.5e6
        t = grid(f, 20)
        v = np.sin(2 * math.pi * f * t) + 0.03 * np.sin(2 * math.pi * 2 * f * t) + 0.04 * np.sin(
            2 * math.pi * 3 * f * t + 1.0)
        self.assertAlmostEqual(m.thd_pct(t, v, f), 5.0, places=2)

    def test_pure(self):
        f = 1e6
        t = grid(f, 20)
        self.assertLess(m.thd_pct(t, np.sin(2 * math.pi * f * t), f), 0.02)

    def test_no_fundamental_fails(self):
        f = 1e6
        t = grid(f, 20)
        with self.assertRaises(m.MeasureError):
            m.thd_pct(t, np.zeros(t.size), f)


class Worst(unittest.TestCase):
    def test_match_known(self):
        self.assertAlmostEqual(m.match_pct(0.40, 0.38), 100 * 0.02 / 0.39)
        self.assertAlmostEqual(m.match_pct(0.40, 0.36), 100 * 0.04 / 0.38)

    def test_flatness_orders(self):
        a = m.flatness_pct([0.40, 0.44, 0.38])
        b = m.flatness_pct([0.38, 0.40, 0.44])
        self.assertAlmostEqual(a, b)
        self.assertAlmostEqual(a, 100 * 0.06 / (1.22 / 3))

    def test_flatness_needs_two(self):
        with self.assertRaises(m.MeasureError):
            m.flatness_pct([0.4])

    def test_match_refuses_zero(self):
        with self.assertRaises(m.MeasureError):
            m.match_pct(0.4, 0.0)


class Sidebands(unittest.TestCase):
    def record(self, m_lo, m_hi):
        f0, fm = 1.003e6, 100e3
        t = np.arange(0, 200e-6, 1 / 40e6)
        v = (np.sin(2 * math.pi * f0 * t) + m_lo * np.sin(2 * math.pi * (f0 - fm) * t)
             + m_hi * np.sin(2 * math.pi * (f0 + fm) * t + 0.7))
        return t, v, f0, fm

    def test_known_lower_worse(self):
        t, v, f0, fm = self.record(0.01, 0.003)
        self.assertAlmostEqual(m.sideband_dbc(t, v, f0, fm), -40.0, delta=0.2)

    def test_known_upper_worse(self):
        t, v, f0, fm = self.record(0.003, 0.01)
        self.assertAlmostEqual(m.sideband_dbc(t, v, f0, fm), -40.0, delta=0.2)

    def test_factor_two(self):
        t, v, f0, fm = self.record(0.02, 0.0)
        self.assertAlmostEqual(m.sideband_dbc(t, v, f0, fm), -33.98, delta=0.2)

    def test_short_fails(self):
        t = np.arange(0, 5e-6, 1e-8)
        with self.assertRaises(m.MeasureError):
            m.sideband_dbc(t, np.sin(2 * math.pi * 1e6 * t), 1e6, 100e3)


class Envelope(unittest.TestCase):
    f = 0.5e6

    def grow(self, t_on, tau, a_end):
        t = grid(self.f, 60, per_cycle=200, jitter=False)
        a = np.where(t < t_on, 0.05, a_end - (a_end - 0.05) * np.exp(-(t - t_on) / tau))
        return t, 1.65 + a * np.sin(2 * math.pi * self.f * t)

    def test_settle_known(self):
        t, v = self.grow(10e-6, 10e-6, 0.4)
        et, ea = m.envelope(t, v)
        # 0.05 -> 0.4 with tau 10 us enters 10 % at ln(0.35/0.04) tau = 21.7 us after t_on
        ts = m.settle_time(et, ea, 0.4, t_start=0.0)
        self.assertAlmostEqual(ts, 10e-6 + 10e-6 * math.log(0.35 / 0.04), delta=2.2e-6)

    def test_settle_not_settled_fails(self):
        t, v = self.grow(100e-6, 100e-6, 0.4)
        et, ea = m.envelope(t, v)
        with self.assertRaises(m.MeasureError):
            m.settle_time(et, ea, 0.4)

    def step_record(self, a0, a1, zeta, wn=2 * math.pi * 25e3, ts=40e-6):
        t = grid(self.f, 80, per_cycle=200, jitter=False)
        x = np.clip(t - ts, 0, None)
        wd = wn * math.sqrt(1 - zeta ** 2)
        y = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
        a = a0 + (a1 - a0) * np.where(t < ts, 0.0, y)
        return t, 1.65 + a * np.sin(2 * math.pi * self.f * t), ts

    def test_overshoot_known(self):
        # zeta 0.456: a second-order step overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 20 %
        t, v, ts = self.step_record(0.40, 0.44, 0.456)
        et, ea = m.envelope(t, v)
        self.assertAlmostEqual(m.overshoot_pct(et, ea, ts), 20.0, delta=2.0)

    def test_overshoot_down_step(self):
        # a falling step undershoots by the same 20 %; the sign of the step must not hide it
        t, v, ts = self.step_record(0.44, 0.40, 0.456)
        et, ea = m.envelope(t, v)
        self.assertAlmostEqual(m.overshoot_pct(et, ea, ts), 20.0, delta=2.0)

    def test_overshoot_none(self):
        t, v, ts = self.step_record(0.40, 0.44, 0.95)
        et, ea = m.envelope(t, v)
        self.assertLess(m.overshoot_pct(et, ea, ts), 1.0)

    def test_no_step_fails(self):
        t = grid(self.f, 80, per_cycle=200, jitter=False)
        v = 1.65 + 0.4 * np.sin(2 * math.pi * self.f * t)
        et, ea = m.envelope(t, v)
        with self.assertRaises(m.MeasureError):
            m.overshoot_pct(et, ea, 40e-6)


class ReadWrdata(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_reads(self):
        lines = "".join(f" {i*1e-9:.6e} {i*0.1:.6e} {i*1e-9:.6e} {-i*0.1:.6e}\n" for i in range(20))
        d = m.read_wrdata(self.write(lines), ["a", "b"])
        self.assertAlmostEqual(d["a"][3], 0.3)
        self.assertAlmostEqual(d["b"][3], -0.3)

    def test_missing_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_wrdata("/nonexistent/run.txt", ["a"])

    def test_garbled_fails(self):
        lines = "".join(f" {i*1e-9:.6e} {i*0.1:.6e}\n" for i in range(20)) + " 2e-8 abc\n"
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(self.write(lines), ["a"])

    def test_short_line_fails(self):
        lines = "".join(f" {i*1e-9:.6e} {i*0.1:.6e} {i*1e-9:.6e} {-i*0.1:.6e}\n" for i in range(20)) + " 1 2 3\n"
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(self.write(lines), ["a", "b"])

    def test_emit_refuses_nan(self):
        with self.assertRaises(m.MeasureError):
            m.emit("x", float("nan"))


class Steady(unittest.TestCase):
    def test_known(self):
        f = 1.02e6
        t = grid(f, 40)
        vcm = 1.65 + 0.001 * np.sin(2 * math.pi * 3e3 * t)
        vi = vcm + 0.41 * np.cos(2 * math.pi * f * t)
        vq = vcm + 0.39 * np.cos(2 * math.pi * f * t - math.radians(91.5))
        s = m.steady(t, vi, vq, vcm, 5e-6, 35e-6)
        self.assertAlmostEqual(s["f"] / f, 1.0, places=4)
        self.assertAlmostEqual(s["amp_i"], 0.41, places=3)
        self.assertAlmostEqual(s["amp_q"], 0.39, places=3)
        self.assertAlmostEqual(s["phase_err_deg"], 1.5, places=1)
        self.assertAlmostEqual(s["match_pct"], 5.0, places=1)

    def test_two_frequencies_fail(self):
        t = grid(1e6, 40)
        vi = 1.65 + 0.4 * np.cos(2 * math.pi * 1e6 * t)
        vq = 1.65 + 0.4 * np.cos(2 * math.pi * 1.1e6 * t)
        with self.assertRaises(m.MeasureError):
            m.steady(t, vi, vq, np.full(t.size, 1.65), 5e-6, 35e-6)

    def test_window_outside_fails(self):
        t = grid(1e6, 10)
        v = np.cos(2 * math.pi * 1e6 * t)
        with self.assertRaises(m.MeasureError):
            m.steady(t, v, v, np.zeros(t.size), 5e-6, 35e-6)


class AmPm(unittest.TestCase):
    f0, fm = 1.003e6, 100e3
    t = np.arange(0, 200e-6, 1 / 40e6)

    def record(self, m_am, a, b_pm, c):
        ph = 2 * math.pi * self.fm * self.t
        return 0.4 * (1 + m_am * np.cos(ph + a)) * np.cos(2 * math.pi * self.f0 * self.t + 0.3
                                                          + b_pm * np.sin(ph + c))

    def test_am_only(self):
        M, P = m.am_pm(self.t, self.record(0.02, 0.7, 0.0, 0.0), self.f0, self.fm)
        self.assertAlmostEqual(abs(M), 0.02, delta=2e-4)
        self.assertAlmostEqual(np.angle(M), 0.7, delta=0.02)
        self.assertLess(abs(P), 2e-4)

    def test_pm_only(self):
        M, P = m.am_pm(self.t, self.record(0.0, 0.0, 0.01, -1.1), self.f0, self.fm)
        self.assertAlmostEqual(abs(P), 0.01, delta=2e-4)
        self.assertAlmostEqual(np.angle(P), -1.1, delta=0.03)
        self.assertLess(abs(M), 2e-4)

    def test_both_and_sidebands(self):
        M, P = m.am_pm(self.t, self.record(0.02, 0.2, 0.01, 2.0), self.f0, self.fm)
        self.assertAlmostEqual(abs(M), 0.02, delta=3e-4)
        self.assertAlmostEqual(abs(P), 0.01, delta=3e-4)
        # the worse sideband is |M + P| / 2 or |M - P*| / 2 of the carrier
        v = self.record(0.02, 0.2, 0.01, 2.0)
        worst = 20 * math.log10(max(abs(M + P), abs(M.conjugate() - P.conjugate())) / 2)
        self.assertAlmostEqual(m.sideband_dbc(self.t, v, self.f0, self.fm), worst, delta=0.3)

    def test_short_fails(self):
        t = np.arange(0, 3e-6, 1e-8)
        with self.assertRaises(m.MeasureError):
            m.am_pm(t, np.cos(2 * math.pi * 1e6 * t), 1e6, 100e3)


if __name__ == "__main__":
    unittest.main()
