"""jq_bias: source of xschem/jq_bias.sch and .sym.

Run python3 xschem/gen/jq_bias.py (or xschem/gen/all.py) after an edit; the device list below is the
schematic, with the reason for each size in its why= text.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell  # noqa: E402


OUTS = ['IB_DCA', 'IB_DCB', 'IB_VCM', 'IB_PK', 'IB_OTA', 'IB_VI', 'IB_CMP']


def build():
    c = Cell('jq_bias', [('VDDA', 'inout'), ('VSS', 'inout'), ('IBIAS', 'in'), ('EN', 'in'),
                         ('ENB', 'in')] + [(o, 'out') for o in OUTS],
             'jq_bias: 7 cascoded NMOS sinks of 10 uA, copies of IBIAS (1:1)')
    c.text('IBIAS flows into the cascode gate node; Rb drops IBIAS x Rb = 0.44 V to NG, the mirror gate,')
    c.text('so the mirrors run at Vds = 0.44 V + Vgs(M) - Vgs(C) and an output holds down to 0.8 V (self-biased')
    c.text('wide-swing cascode, one branch, no loop). EN (X) on MSW opens the common source node of the seven')
    c.text('output mirrors: outputs sink leakage only; the input branch keeps IBIAS, so nothing has to start.')
    c.text('VDDA and ENB are not used inside (all-NMOS cell); they stay in the port list for the lead.')
    c.rppd('RB', 'IBIAS', 'NG', 0.5, 86, why='RB 44 k rppd: 0.44 V at 10 uA, mirror Vds above Vdsat 0.4 V')
    c.n('MC0', 'NG', 'IBIAS', 'N0', 'VSS', 8, 2, why='MC* 8u/2u: cascodes, Vov 0.2 V, W as mirror')
    c.n('MM0', 'N0', 'NG', 'VSS', 'VSS', 8, 8, why='MM* 8u/8u: Vov 0.4 V, 64 um2: sigma(dI/I) 0.6 %')
    for i, o in enumerate(OUTS, 1):
        c.n('MC%d' % i, o, 'IBIAS', 'N%d' % i, 'VSS', 8, 2)
        c.n('MM%d' % i, 'N%d' % i, 'NG', 'SW', 'VSS', 8, 8)
    c.n('MSW', 'SW', 'EN', 'VSS', 'VSS', 100, 0.5, ng=10,
        why='MSW 100u/0.5u: 70 uA, 1.5 mV drop (0.7 % on the mean), leaks pA when off')
    c.wire('CW1', 'IBIAS', 'VSS', '20f')
    c.wire('CW2', 'NG', 'VSS', '20f')
    c.wire('CW3', 'SW', 'VSS', '20f')
    return c


if __name__ == '__main__':
    build().write(__file__)
