"""jq_cmp: source of xschem/jq_cmp.sch and .sym.

Run python3 xschem/gen/jq_cmp.py (or xschem/gen/all.py) after an edit; the device list below is the
schematic, with the reason for each size in its why= text.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell  # noqa: E402


def build():
    c = Cell('jq_cmp', [('VDDA', 'inout'), ('VSS', 'inout'), ('IB', 'in'), ('VPK', 'in'),
                        ('AREF', 'in'), ('AMP_LO', 'out'), ('AMP_HI', 'out')],
             'jq_cmp: window comparator, AMP_LO at VPK > 0.9 AREF, AMP_HI at VPK > 1.1 AREF')
    c.text('The whole cell runs from VH = VDDA - RH x 12.5 uA = VDDA - 0.45 V: outputs are X (0 / VH), and no')
    c.text('device spans more than VH <= 3.3 V. AREF feeds a 70-unit rppd string (10 k each, 0.57 uA, 0.57 mV shift')
    c.text('in the 1 k source); taps T62/T63/T64 = 0.886/0.900/0.914 AREF. LO compares VPK with T63 (T62 once high).')
    c.text('HI is a differential-difference pair: (VPK - AREF) + (T - AREF) = 0 gives VPK = 2 AREF - T = 1.1 AREF')
    c.text('exactly for matched pairs, whatever their gm; T63 -> T64 once high. Hysteresis 1.43 % of AREF, ratiometric.')
    # supply drop and bias
    c.rppd('RH', 'VDDA', 'VH', 0.5, 70, why='RH 36 k rppd: 12.5 uA -> 0.45 V below VDDA (X high 2.55..3.15 V)')
    c.cmim('CH', 'VH', 'VSS', 26, 26, why='CH 1 pF: holds VH through output edges (90 fC, < 0.1 V)')
    c.p('MPB', 'IB', 'IB', 'VH', 'VH', 20, 2, ng=2, why='MPB 20u/2u: IB diode, 10 uA, Vsg 0.9 V')
    c.cmim('CB', 'VH', 'IB', 14, 14, why='CB 0.3 pF VH to IB: mirror gates follow VH dips at output edges')
    c.p('MTL', 'TL', 'IB', 'VH', 'VH', 4, 8, why='MT* 4u/8u: 0.5 uA tails, 32 um2 so the HI tails match to 0.8 %')
    c.p('MTA', 'TA', 'IB', 'VH', 'VH', 4, 8)
    c.p('MTB', 'TB', 'IB', 'VH', 'VH', 4, 8)
    c.p('MSL', 'O2L', 'IB', 'VH', 'VH', 4, 8, why='MS* 4u/8u: 0.5 uA second-stage loads')
    c.p('MSH', 'O2H', 'IB', 'VH', 'VH', 4, 8)
    # divider
    for k in range(70):
        lo = 'VSS' if k == 0 else 'T%d' % k
        hi = 'AREF' if k == 69 else 'T%d' % (k + 1)
        c.rppd('RD%d' % k, hi, lo, 0.5, 19.4,
               why='RD* 10 k rppd units, 70 in series: unit ratios set the thresholds' if k == 0 else None)
    # LO comparator
    c.p('M1L', 'DL', 'VPK', 'TL', 'TL', 4, 4, why='M1*/M2*, MA*, MB* 4u/4u: weak inversion, 16 um2 (offset) with VPK at ~33 fF')
    c.p('M2L', 'OL', 'INL', 'TL', 'TL', 4, 4)
    c.n('M3L', 'DL', 'DL', 'VSS', 'VSS', 4, 8, why='M3L/M4L 4u/8u: mirror load, 32 um2 (offset)')
    c.n('M4L', 'OL', 'DL', 'VSS', 'VSS', 4, 8)
    c.n('M5L', 'O2L', 'OL', 'VSS', 'VSS', 2, 2, why='M5* 2u/2u: second stage at the mirror current density, 12 fF on OL/OH for speed')
    c.n('SL1', 'INL', 'QBL', 'T63', 'VSS', 1, 0.5, why='S* 1u/0.5u: tap switches, gates from the output logic')
    c.n('SL2', 'INL', 'QL', 'T62', 'VSS', 1, 0.5)
    c.n('SL3', 'INL', 'VH', 'T63', 'VSS', 0.3, 10, why='SL3/SH3 0.3u/10u: 160 k keeps INL/INH on T63 at DC (no floating node); 0.07 mV error')
    # HI comparator (differential difference)
    c.p('MA1', 'DH', 'VPK', 'TA', 'TA', 4, 4)
    c.p('MA2', 'OH', 'AREF', 'TA', 'TA', 4, 4)
    c.p('MB1', 'DH', 'INH', 'TB', 'TB', 4, 4)
    c.p('MB2', 'OH', 'AREF', 'TB', 'TB', 4, 4)
    c.n('M3H', 'DH', 'DH', 'VSS', 'VSS', 8, 8, why='M3H/M4H 8u/8u: mirror load of both pairs (1 uA)')
    c.n('M4H', 'OH', 'DH', 'VSS', 'VSS', 8, 8)
    c.n('M5H', 'O2H', 'OH', 'VSS', 'VSS', 2, 2)
    c.n('SH1', 'INH', 'QBH', 'T63', 'VSS', 1, 0.5)
    c.n('SH2', 'INH', 'QH', 'T64', 'VSS', 1, 0.5)
    c.n('SH3', 'INH', 'VH', 'T63', 'VSS', 0.3, 10)
    # output logic in the VH domain
    for ch in 'LH':
        out = 'AMP_LO' if ch == 'L' else 'AMP_HI'
        c.n('MIA' + ch, 'Q' + ch, 'O2' + ch, 'VSS', 'VSS', 0.5, 4,
            why='MIA/MJA 0.5u/4u, 1u/4u: first inverter starved, crowbar < 3 uA as O2 crosses slowly' if ch == 'L' else None)
        c.p('MJA' + ch, 'Q' + ch, 'O2' + ch, 'VH', 'VH', 1, 4,
            why='MIB/MJB 0.5u/2u, 1u/2u; MIC/MJC 1u/1u, 2u/1u (20 fF in 10 ns): all starved, VH sees < 3 uA' if ch == 'L' else None)
        c.n('MIB' + ch, 'QB' + ch, 'Q' + ch, 'VSS', 'VSS', 0.5, 2)
        c.p('MJB' + ch, 'QB' + ch, 'Q' + ch, 'VH', 'VH', 1, 2)
        c.n('MIC' + ch, out, 'QB' + ch, 'VSS', 'VSS', 1, 1)
        c.p('MJC' + ch, out, 'QB' + ch, 'VH', 'VH', 2, 1)
    c.cmim('CIL', 'INL', 'VSS', 8, 8, why='CIL/CIH 0.1 pF: the switched tap nodes ride through switch edges')
    c.cmim('CIH', 'INH', 'VSS', 8, 8)
    for k, nn in enumerate(['OL', 'OH', 'O2L', 'O2H']):
        c.wire('CW%d' % k, nn, 'VSS', '5f')
    return c


if __name__ == '__main__':
    build().write(__file__)
