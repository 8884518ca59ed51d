"""Tests of the mism bench's own arithmetic (benches/mism.py): the y_in = 0 solve on the
bilinear surface of its four (f, VC) points, and the reading of its printed figures."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import jqsim  # noqa: E402
import mism  # noqa: E402


def log_of(values):
    """A log as the deck prints it: 'name = value' lines."""
    return "\n".join(f"{k} = {v:.12g}" for k, v in values.items()) + "\n"


def surface(root_u, root_s, a=(1e-6 + 2e-6j), b=(-3e-6 + 0.5e-6j)):
    """y_in(u, s) = a (u - root_u) + b (s - root_s), a plane (bilinear with no cross term),
    printed at the four corners as the deck prints them."""
    vals = {}
    for jv in (0, 1):
        for k in (0, 1):
            y = a * (k - root_u) + b * (jv - root_s)
            vals[f"v{jv}f{k}_yin_re"] = y.real
            vals[f"v{jv}f{k}_yin_im"] = y.imag
    return vals


class Solve(unittest.TestCase):
    def test_root_inside(self):
        u, s = mism.solve(mism.Log(log_of(surface(0.3, 0.7))))
        self.assertAlmostEqual(u, 0.3, places=9)
        self.assertAlmostEqual(s, 0.7, places=9)

    def test_root_a_little_outside(self):
        # the amplitude loop's VC may lie a little outside the two sampled VC
        u, s = mism.solve(mism.Log(log_of(surface(1.2, -0.4))))
        self.assertAlmostEqual(u, 1.2, places=9)
        self.assertAlmostEqual(s, -0.4, places=9)

    def test_root_far_outside_fails(self):
        with self.assertRaises(jqsim.SimError):
            mism.solve(mism.Log(log_of(surface(4.0, 0.5))))

    def test_no_root_fails(self):
        # y_in depends on neither unknown: the Newton step is singular
        vals = surface(0.5, 0.5, a=0j, b=0j)
        vals = {k: (v + 1e-6 if k.endswith("_re") else v) for k, v in vals.items()}
        with self.assertRaises(jqsim.SimError):
            mism.solve(mism.Log(log_of(vals)))


class Readings(unittest.TestCase):
    def test_complex(self):
        L = mism.Log(log_of({"x_re": 1.5, "x_im": -2.0}))
        self.assertEqual(L.c("x"), complex(1.5, -2.0))

    def test_missing_fails(self):
        L = mism.Log(log_of({"x_re": 1.5}))
        with self.assertRaises(jqsim.SimError):
            L.c("x")

    def test_twice_fails(self):
        L = mism.Log("x = 1\nx = 2\n")
        with self.assertRaises(jqsim.SimError):
            L.r("x")

    def test_nodesets_need_nodes(self):
        with self.assertRaises(jqsim.SimError):
            mism.nodesets("a = 1\nb = 2\n")
        lines = "\n".join(f"n{i} = {i * 0.01}" for i in range(200)) + "\nvsa#branch = 1e-3\n"
        out = mism.nodesets(lines)
        self.assertIn(".nodeset v(n5)=0.05", out)
        self.assertNotIn("branch", out)


if __name__ == "__main__":
    unittest.main()
