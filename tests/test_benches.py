"""Tests of the worst-picks in the bench scripts (main, sweep, startup, psrr, jqsim.s
isetx_for): records with known answers where the worse figure sits once in OUT_I and once in
OUT_Q (both orders), and inputs that must fail. No simulator and no kit is needed."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import jqsim  # noqa: E402
import measure as m  # noqa: E402
import main as main_bench  # noqa: E402
import plant  # noqa: E402
import psrr  # noqa: E402
import startup  # noqa: E402
import stress  # noqa: E402
import sweep  # noqa: E402

VCM = 1.65


def record(t, amp_i, amp_q, f=1e6, phase_q_deg=-90.0, extra_i=None, extra_q=None):
    """A quadrature record about VCM: amp_* are arrays (envelopes) or numbers."""
    vi = VCM + amp_i * np.cos(2 * math.pi * f * t)
    vq = VCM + amp_q * np.cos(2 * math.pi * f * t + math.radians(phase_q_deg))
    if extra_i is not None:
        vi = vi + extra_i
    if extra_q is not None:
        vq = vq + extra_q
    return {"time": t, "out_i": vi, "out_q": vq, "vcmo": np.full(t.size, VCM)}


class Main(unittest.TestCase):
    t = np.arange(0, 100e-6, 5e-9)

    def judge(self, amp_i, amp_q, ready=1.2, fault=0.0, **kw):
        d = record(self.t, amp_i, amp_q, **kw)
        d["ready"] = np.full(self.t.size, ready)
        d["fault"] = np.full(self.t.size, fault)
        return main_bench.judge(d, 1.2)

    def test_steady_ok(self):
        r = self.judge(0.40, 0.41)
        self.assertEqual(r["osc_ok"], 1.0)
        self.assertAlmostEqual(r["amp_match_pct"], 100 * 0.01 / 0.405, places=2)

    def test_drift_in_either_output(self):
        # one output drifts 4 % over the window, the other is steady: both orders fail osc_ok
        drift = 0.40 * (1 + 0.04 * np.clip((self.t - 80e-6) / 20e-6, 0, 1))
        for amp_i, amp_q in ((drift, 0.40), (0.40, drift)):
            r = self.judge(amp_i, amp_q)
            self.assertGreater(r["env_drift_pct"], 1.5)
            self.assertEqual(r["osc_ok"], 0.0)

    def test_thd_of_the_worse_output(self):
        h3 = 0.012 * np.cos(2 * math.pi * 3e6 * self.t)
        a = self.judge(0.40, 0.40, extra_i=h3)
        b = self.judge(0.40, 0.40, extra_q=h3)
        self.assertAlmostEqual(a["thd_pct"], 3.0, delta=0.05)
        self.assertAlmostEqual(b["thd_pct"], 3.0, delta=0.05)

    def test_ready_low_or_fault_fails(self):
        self.assertEqual(self.judge(0.40, 0.40, ready=0.0)["osc_ok"], 0.0)
        self.assertEqual(self.judge(0.40, 0.40, fault=1.2)["osc_ok"], 0.0)

    def test_amplitude_out_of_band_in_either_output(self):
        self.assertEqual(self.judge(0.47, 0.45)["osc_ok"], 0.0)
        self.assertEqual(self.judge(0.45, 0.47)["osc_ok"], 0.0)


class Sweep(unittest.TestCase):
    def test_flatness_of_the_worse_output(self):
        steady = [0.40, 0.40, 0.40]
        spread = [0.38, 0.40, 0.42]
        a = sweep.across(spread, steady, [0.5, 0.6, 0.7])
        b = sweep.across(steady, spread, [0.5, 0.6, 0.7])
        self.assertAlmostEqual(a["amp_flat_pct"], 10.0, places=6)
        self.assertAlmostEqual(b["amp_flat_pct"], 10.0, places=6)

    def test_worst_thd_anywhere(self):
        self.assertEqual(sweep.across([0.4, 0.4], [0.4, 0.4], [2.5, 0.8])["thd_max_pct"], 2.5)
        self.assertEqual(sweep.across([0.4, 0.4], [0.4, 0.4], [0.8, 2.5])["thd_max_pct"], 2.5)

    def test_one_point_fails(self):
        with self.assertRaises(m.MeasureError):
            sweep.across([0.4], [0.4], [1.0])


class Startup(unittest.TestCase):
    f = 0.5e6
    t = np.arange(0, 132e-6, 10e-9)

    def grown(self, t_on):
        """Envelope from 50 mV growing with a 3 us e-fold from t_on, held at 400 mV."""
        return np.where(self.t < t_on, 0.05, np.minimum(0.40, 0.05 * np.exp((self.t - t_on) / 3e-6)))

    def test_later_output_counts(self):
        early, late = self.grown(10e-6), self.grown(30e-6)
        a = startup.t90(record(self.t, early, late, f=self.f), 2e-6)
        b = startup.t90(record(self.t, late, early, f=self.f), 2e-6)
        # 50 -> 360 mV at a 3 us e-fold takes 3 ln(7.2) = 5.9 us; the later output starts at 30 us
        for v in (a, b):
            self.assertAlmostEqual(v, 30e-6 + 5.9e-6 - 2e-6, delta=2.5e-6)

    def test_unsettled_fails(self):
        with self.assertRaises(m.MeasureError):
            startup.t90(record(self.t, self.grown(128e-6), self.grown(10e-6), f=self.f), 2e-6)

    def test_ready_before_settled_fails(self):
        d = record(self.t, 0.4, 0.4, f=self.f)
        d["fault"] = np.zeros(self.t.size)
        d["ready"] = np.where(self.t > 20e-6, 1.2, 0.0)
        t_ready, ok = startup.ready_check(d, 2e-6, 40e-6, 1.2)
        self.assertAlmostEqual(t_ready, 18e-6, delta=0.05e-6)
        self.assertFalse(ok)
        t_ready, ok = startup.ready_check(d, 2e-6, 10e-6, 1.2)
        self.assertTrue(ok)

    def test_ready_never_or_fault(self):
        d = record(self.t, 0.4, 0.4, f=self.f)
        d["ready"] = np.zeros(self.t.size)
        d["fault"] = np.zeros(self.t.size)
        self.assertEqual(startup.ready_check(d, 2e-6, 10e-6, 1.2), (float("inf"), False))
        d["ready"] = np.where(self.t > 20e-6, 1.2, 0.0)
        d["fault"] = np.full(self.t.size, 1.2)
        self.assertFalse(startup.ready_check(d, 2e-6, 10e-6, 1.2)[1])


class Psrr(unittest.TestCase):
    t = np.arange(0, 200e-6, 10e-9)

    def am(self, m_i, m_q):
        mod = lambda k: 1 + k * np.sin(2 * math.pi * 100e3 * self.t)
        return record(self.t, 0.4 * mod(m_i), 0.4 * mod(m_q))

    def test_worse_output_counts(self):
        # AM index 0.02 gives two sidebands of 0.01: -40 dBc
        for d in (self.am(0.02, 0.002), self.am(0.002, 0.02)):
            f0, worst = psrr.worst_sideband(d, 0.0)
            self.assertAlmostEqual(f0 / 1e6, 1.0, places=3)
            self.assertAlmostEqual(worst, -40.0, delta=0.3)


class IsetxFor(unittest.TestCase):
    # a table where f0 = 1 MHz x (ISETX / 10 uA)^0.7 exactly: R' from f0 with C_N = 5.4 pF
    cn = 5.4e-12
    ua = [1.0, 2.0, 3.0, 5.0, 10.0, 20.0, 50.0, 100.0]

    def table(self):
        f = [1e6 * (u / 10) ** 0.7 for u in self.ua]
        rp = [1 / (2 * math.pi * jqsim.K * self.cn * fi) for fi in f]
        return list(self.ua), rp, [self.cn] * len(rp)

    def test_known(self):
        table = self.table()
        for target, want_ua in ((1e6, 10.0), (0.5e6, 10 * 0.5 ** (1 / 0.7)), (2e6, 10 * 2 ** (1 / 0.7))):
            self.assertAlmostEqual(jqsim.isetx_for(target, table) * 1e6 / want_ua, 1.0, places=6)

    def test_two_points_either_side(self):
        # any two points that bracket the target, whichever side it lies nearer
        ua, rp, cn = self.table()
        for pair in ((3, 4), (4, 5)):
            sub = [ua[i] for i in pair], [rp[i] for i in pair], [cn[i] for i in pair]
            target = jqsim.f0_of(rp[pair[0]], cn[0]) * 1.1
            got = jqsim.isetx_for(target, sub) * 1e6
            self.assertAlmostEqual(got / (ua[pair[0]] * 1.1 ** (1 / 0.7)), 1.0, places=6)

    def test_outside_fails_at_both_ends(self):
        table = self.table()
        f_lo = jqsim.f0_of(table[1][0], self.cn)
        f_hi = jqsim.f0_of(table[1][-1], self.cn)
        for target in (0.9 * f_lo, 1.1 * f_hi):
            with self.assertRaises(jqsim.SimError):
                jqsim.isetx_for(target, table)

    def test_nonmonotonic_table_fails(self):
        ua, rp, cn = self.table()
        rp[3], rp[4] = rp[4], rp[3]
        with self.assertRaises(jqsim.SimError):
            jqsim.isetx_for(1e6, (ua, rp, cn))

    def test_short_or_ragged_table_fails(self):
        ua, rp, cn = self.table()
        with self.assertRaises(jqsim.SimError):
            jqsim.isetx_for(1e6, (ua[:1], rp[:1], cn[:1]))
        with self.assertRaises(jqsim.SimError):
            jqsim.isetx_for(1e6, (ua, rp[:-1], cn))


class Stress(unittest.TestCase):
    LISTING = "\n".join(
        [f"   {100 + i} : n.xb.xtop.xcore.xa.xm{i}.nsg13_hv_nmos d{i} g{i} 0 0 xb.m:sg13g2_hv_nmos_psp w=1e-06"
         for i in range(60)]
        + ["   999 : .model xb.m:sg13g2_hv_nmos_psp psp103va type=+1",
           "   1000 : n.xb.xtop.xp.nsg13_hv_pmos dp gp sp bp xb.p:sg13g2_hv_pmos_psp w=1e-06"])

    def test_devices(self):
        devs = stress.devices(self.LISTING)
        self.assertEqual(len(devs), 61)
        self.assertEqual(devs["xb.xtop.xcore.xa.xm7"], ("d7", "g7", "0", "0"))
        self.assertEqual(devs["xb.xtop.xp"], ("dp", "gp", "sp", "bp"))

    def test_too_few_devices_fails(self):
        with self.assertRaises(jqsim.SimError):
            stress.devices("\n".join(self.LISTING.splitlines()[:10]))

    def test_largest_in_either_device(self):
        # device A has the larger Vds, device B the larger Vgs; then the roles swap
        names = ["time", "da", "ga", "db", "gb"]
        t = np.linspace(0, 1e-6, 11)
        devs = {"a": ("da", "ga", "0", "0"), "b": ("db", "gb", "0", "0")}
        for (da, ga, db, gb), want in (((3.5, 1.0, 2.0, 3.4), ("a", "b")), ((2.0, 3.4, 3.5, 1.0), ("b", "a"))):
            data = np.column_stack([t, np.full(11, da), np.full(11, ga), np.full(11, db), np.full(11, gb)])
            data[5, 1] = -da  # a negative excursion counts by its magnitude
            best = stress.largest(devs, names, data)
            self.assertEqual(best["ds"][:2], (3.5, want[0]))
            self.assertEqual(best["gs"][:2], (3.4, want[1]))
        # the time of the largest excursion: device a's negative drain at 0.5 us in the last case
        data = np.column_stack([t, np.full(11, 1.0), np.zeros(11), np.zeros(11), np.zeros(11)])
        data[5, 1] = -3.6
        self.assertAlmostEqual(stress.largest(devs, names, data)["ds"][2], 0.5e-6)

    def test_missing_node_fails(self):
        data = np.zeros((4, 2))
        with self.assertRaises(jqsim.SimError):
            stress.largest({"a": ("d", "g", "0", "0")}, ["time", "d"], data)

    def write_raw(self, names, data, npoints=None, binary=True):
        head = ["Title: t", "Plotname: Transient Analysis", "Flags: real",
                f"No. Variables: {len(names)}", f"No. Points: {npoints or data.shape[0]}", "Variables:"]
        head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
        fd, path = tempfile.mkstemp(suffix=".raw")
        with os.fdopen(fd, "wb") as fh:
            fh.write(("\n".join(head) + "\n").encode())
            if binary:
                fh.write(b"Binary:\n" + data.astype("<f8").tobytes())
        self.addCleanup(os.remove, path)
        return path

    def test_read_raw(self):
        data = np.arange(12, dtype=float).reshape(4, 3)
        names, got = stress.read_raw(self.write_raw(["time", "V(A)", "b"], data))
        self.assertEqual(names, ["time", "v(a)", "b"])
        np.testing.assert_array_equal(got, data)

    def test_read_raw_short_or_garbled_fails(self):
        data = np.zeros((4, 3))
        with self.assertRaises(jqsim.SimError):
            stress.read_raw(self.write_raw(["time", "a", "b"], data, npoints=9))
        with self.assertRaises(jqsim.SimError):
            stress.read_raw(self.write_raw(["time", "a", "b"], data, binary=False))


class Plant(unittest.TestCase):
    f = 0.5e6
    t = np.arange(0, 20e-6, 5e-9)

    def quad(self, a=0.4, f=None):
        f = f or self.f
        w = 2 * math.pi * f * self.t
        return VCM + a * np.cos(w), VCM + a * np.sin(w), np.full(self.t.size, VCM)

    def test_phase_rises_either_way(self):
        vi, vq, vc = self.quad()
        th = plant.phase(self.t, vi, vq, vc)
        self.assertAlmostEqual(th[-1] / (2 * math.pi * self.f * self.t[-1]), 1.0, places=3)
        # OUT_Q leading instead of lagging: the phase still rises
        th2 = plant.phase(self.t, vi, 2 * VCM - vq, vc)
        self.assertAlmostEqual(th2[-1], th[-1], delta=0.01)
        self.assertTrue(np.all(np.diff(th2) >= 0))

    def test_whole_period_mean_and_drift(self):
        vi, vq, vc = self.quad()
        th = plant.phase(self.t, vi, vq, vc)
        # a ramp plus a ripple at f: whole periods cancel the ripple, the drift is the ramp's
        x = 1.0 + 0.1 * np.sin(2 * math.pi * self.f * self.t) + 1e4 * self.t
        mean, drift = plant.whole_period_mean(self.t, x, th, 18e-6, 4)
        self.assertAlmostEqual(mean, 1.0 + 1e4 * 14e-6, delta=1e-4)
        self.assertAlmostEqual(drift, 1e4 * 4e-6, delta=1e-4)

    def test_whole_period_mean_too_short_fails(self):
        vi, vq, vc = self.quad()
        th = plant.phase(self.t, vi, vq, vc)
        with self.assertRaises(plant.PlantError):
            plant.whole_period_mean(self.t[:20], np.ones(20), th[:20], self.t[19], 2)

    def test_hold_curve_known_slope_both_signs(self):
        for slope in (-3.9e-6, 0.6e-6):
            pts = [(a, 7.5e-6 + slope * (a - 0.4) + 2e-6 * (a - 0.4) ** 2) for a in (0.47, 0.33, 0.40)]
            ih, dida = plant.hold_curve(pts)
            self.assertAlmostEqual(ih * 1e6, 7.5, places=6)
            self.assertAlmostEqual(dida * 1e6, slope * 1e6, places=6)

    def test_hold_curve_not_bracketing_fails(self):
        with self.assertRaises(plant.PlantError):
            plant.hold_curve([(0.41, 7e-6), (0.45, 6.9e-6), (0.5, 6.8e-6)])
        with self.assertRaises(plant.PlantError):
            plant.hold_curve([(0.33, 7e-6), (0.34, 6.9e-6), (0.47, 6.8e-6)])


if __name__ == "__main__":
    unittest.main()
