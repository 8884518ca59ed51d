"""jq_ls_dn: source of xschem/jq_ls_dn.sch and .sym.

Run python3 xschem/gen/jq_ls_dn.py (or xschem/gen/all.py) after an edit; the device list below is the
schematic, with the reason for each size in its why= text.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell  # noqa: E402


def build():
    c = Cell('jq_ls_dn', [('VDDA', 'inout'), ('VSS', 'inout'), ('VDDD', 'inout'), ('IN', 'in'),
                          ('OUT', 'out')],
             'jq_ls_dn: X (VDDA logic) to 1.2 V logic, two sg13_hv inverters on VDDD')
    c.text('IN (0 / 2.4..3.3 V) drives the first inverter directly: its PMOS source is VDDD, so IN high')
    c.text('turns it off with Vgs = +1.2..2.1 V; no device sees more than IN = 3.3 V. Static current: leakage.')
    c.text('VDDA is not used inside; it stays in the port list for the lead.')
    c.n('MN1', 'NB', 'IN', 'VSS', 'VSS', 1, 0.5, why='MN1/MP1 1u/0.5u, 2u/0.5u: first inverter, threshold ~0.6 V')
    c.p('MP1', 'NB', 'IN', 'VDDD', 'VDDD', 2, 0.5)
    c.n('MN2', 'OUT', 'NB', 'VSS', 'VSS', 2, 0.5, why='MN2/MP2 2u/0.5u, 4u/0.5u: drive 10 fF + a std-cell input, < 5 ns')
    c.p('MP2', 'OUT', 'NB', 'VDDD', 'VDDD', 4, 0.5)
    c.wire('CW1', 'NB', 'VSS', '5f')
    c.wire('CW2', 'OUT', 'VSS', '10f')
    return c


if __name__ == '__main__':
    build().write(__file__)
