#!/usr/bin/env python3
"""Regenerate the generated xschem leaf cells: xschem/<cell>.sch and .sym from the sources in xschem/gen/.

  python3 xschem/gen/all.py [--out DIR] [cell ...]     (default: every cell, into xschem/)

Sources: <cell>.cir (written by cir2sch.py) and <cell>.py (a build() that returns a cell which writes
itself: schgen.py, or dccgen.py for jq_dcc_cfa). jq_kick is hand-written and has no source here.
"""
import argparse
import glob
import importlib.util
import os
import sys

sys.dont_write_bytecode = True  # keep xschem/gen free of __pycache__
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import banner  # noqa: E402
import cir2sch  # noqa: E402


def sources():
    """cell name -> source file"""
    out = {}
    for f in sorted(glob.glob(os.path.join(HERE, 'jq_*.cir')) + glob.glob(os.path.join(HERE, 'jq_*.py'))):
        cell = os.path.splitext(os.path.basename(f))[0]
        if cell in out:
            raise SystemExit('two sources for %s' % cell)
        out[cell] = f
    return out


def generate(src, outdir):
    if src.endswith('.cir'):
        cir2sch.write(src, outdir)
        return
    spec = importlib.util.spec_from_file_location(os.path.splitext(os.path.basename(src))[0], src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.build().write(src, outdir)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--out', default=banner.XSCHEM, help='output folder (default xschem/)')
    ap.add_argument('cells', nargs='*', help='cells to write (default: all)')
    a = ap.parse_args()
    src = sources()
    for cell in a.cells or src:
        if cell not in src:
            raise SystemExit('no source for %s in xschem/gen/' % cell)
        generate(src[cell], a.out)
        print('%s <- %s' % (os.path.join(banner.rel(a.out), cell + '.sch'), banner.rel(src[cell])))


if __name__ == '__main__':
    main()
