"""The generated leaf cells in xschem/ are what their sources in xschem/gen/ give: a hand edit of a
generated .sch or .sym, or a source changed without regenerating, fails here."""

import filecmp
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "xschem", "gen")


class GeneratedCells(unittest.TestCase):
    def test_regenerated_cells_match(self):
        with tempfile.TemporaryDirectory() as out:
            subprocess.run([sys.executable, os.path.join(GEN, "all.py"), "--out", out], check=True,
                           capture_output=True, text=True)
            made = sorted(f for f in os.listdir(out) if f.endswith((".sch", ".sym")))
            # every source gives a .sch and a .sym
            cells = {os.path.splitext(f)[0] for f in os.listdir(GEN) if f.startswith("jq_") and f.endswith((".cir", ".py"))}
            self.assertEqual(sorted(c + e for c in cells for e in (".sch", ".sym")), made)
            differ = [f for f in made if not filecmp.cmp(os.path.join(out, f), os.path.join(ROOT, "xschem", f), shallow=False)]
            self.assertEqual([], differ, "regenerate with python3 xschem/gen/all.py")

    def test_a_changed_source_is_seen(self):
        """The comparison is not blind: the same source with one size changed, written to the same
        path, gives another .sch."""
        sys.dont_write_bytecode = True  # keep xschem/gen free of __pycache__
        sys.path.insert(0, GEN)
        import cir2sch  # noqa: E402
        with open(os.path.join(GEN, "jq_vi.cir")) as fh:
            src = fh.read()
        first = next(line for line in src.splitlines() if line.startswith("XM"))
        self.assertIn(" w=", first)
        changed_line = first.replace(" w=", " w=1", 1)  # e.g. w=48u -> w=148u
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "jq_vi.cir")
            outs = []
            for text in (src, src.replace(first, changed_line, 1)):
                out = tempfile.mkdtemp(dir=tmp)
                with open(path, "w") as fh:
                    fh.write(text)
                cir2sch.write(path, out)
                outs.append(os.path.join(out, "jq_vi.sch"))
            self.assertFalse(filecmp.cmp(outs[0], outs[1], shallow=False))

if __name__ == "__main__":
    unittest.main()
