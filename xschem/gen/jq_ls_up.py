"""jq_ls_up: source of xschem/jq_ls_up.sch and .sym.

Run python3 xschem/gen/jq_ls_up.py (or xschem/gen/all.py) after an edit; the device list below is the
schematic, with the reason for each size in its why= text.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell  # noqa: E402


XW, BW = 60, 100
LW, LPW, LNW = 2, 20, 20
XDW, XDL, BDW, BDL = 60, 0.5, 40, 0.5
CO = 1.9
LSX = dict(mlx_w=40, mlx_l=0.5)


def build():
    c = Cell('jq_ls_up', [('VDDA', 'inout'), ('VSS', 'inout'), ('VDDD', 'inout'), ('IN', 'in'),
                          ('OUT', 'out'), ('OUTB', 'out')],
             'jq_ls_up: 1.2 V logic to X / XB with limited swings, no static current, sg13_hv only')
    c.text('OUT (X): low = VSS through MXD; high = VDDA - d, d = 0.3..0.6 V. OUTB (XB): high = VDDA through MBU;')
    c.text('low = d, d = 0.3..0.6 V. The limited levels are pulled hard only for the pulse P (IN rising, ~30 ns) through')
    c.text('PMOS diodes (MXDI, MBDI) that stop them short of the rail; after P only weak diodes (MHD, MBH) hold them,')
    c.text('against off-device leakage (MLX; MBU off), so d is set by a leakage ratio of like devices (n Ut ln ratio).')
    c.text('Internal high nodes (latch HA/HB, GX) stay above VDDD through PMOS cascodes gated by VDDD; NMOS cascodes')
    c.text('gated by VDDD keep the input devices below 1.2 V. Gate-to-any and drain-source stay <= 3.3 V at VDDA 3.6 V;')
    c.text('drain-bulk junctions of the NMOS cascodes on high nodes see up to VDDA (reported).')
    # 1.2 V side: INB and the pulse P = IN and not(IN delayed)
    c.n('MI1N', 'INB', 'IN', 'VSS', 'VSS', 4, 0.5, why='MI1 4u, 8u/0.5u: INB inverter on VDDD, drives MXD and the latch')
    c.p('MI1P', 'INB', 'IN', 'VDDD', 'VDDD', 8, 0.5)
    c.n('MD1N', 'D1', 'IN', 'VSS', 'VSS', 0.5, 4, why='MD1..MD3 0.5u/4u, 1u/4u starved, CD1/CD2 54 fF: ~30 ns delay for P')
    c.p('MD1P', 'D1', 'IN', 'VDDD', 'VDDD', 1, 4)
    c.cmim('CD1', 'D1', 'VSS', 6, 6)
    c.n('MD2N', 'D2', 'D1', 'VSS', 'VSS', 0.5, 4)
    c.p('MD2P', 'D2', 'D1', 'VDDD', 'VDDD', 1, 4)
    c.cmim('CD2', 'D2', 'VSS', 6, 6)
    c.n('MD3N', 'D3', 'D2', 'VSS', 'VSS', 1, 0.5)
    c.p('MD3P', 'D3', 'D2', 'VDDD', 'VDDD', 2, 0.5)
    c.n('MGA', 'PB', 'IN', 'NG1', 'VSS', 2, 0.5, why='MGA/MGB/MGC/MGD: NAND(IN, D3); MGE/MGF: P = not PB')
    c.n('MGB', 'NG1', 'D3', 'VSS', 'VSS', 2, 0.5)
    c.p('MGC', 'PB', 'IN', 'VDDD', 'VDDD', 2, 0.5)
    c.p('MGD', 'PB', 'D3', 'VDDD', 'VDDD', 2, 0.5)
    c.n('MGE', 'P', 'PB', 'VSS', 'VSS', 4, 0.5)
    c.p('MGF', 'P', 'PB', 'VDDD', 'VDDD', 8, 0.5)
    # high-side latch HA (low when IN = 1) / HB (low when IN = 0)
    c.p('MLA', 'HA', 'HB', 'VDDA', 'VDDA', LW, 1, why='MLA/MLB %gu/1u: latch loads; MPCA/B %gu/0.5u cascodes at VDDD, MNCA/B, MNIA/B %gu/0.5u' % (LW, LPW, LNW))
    c.p('MLB', 'HB', 'HA', 'VDDA', 'VDDA', LW, 1)
    c.p('MPCA', 'MA', 'VDDD', 'HA', 'VDDA', LPW, 0.5)
    c.p('MPCB', 'MB', 'VDDD', 'HB', 'VDDA', LPW, 0.5)
    c.n('MNCA', 'MA', 'VDDD', 'NA', 'VSS', LNW, 0.5)
    c.n('MNCB', 'MB', 'VDDD', 'NB', 'VSS', LNW, 0.5)
    c.n('MNIA', 'NA', 'IN', 'VSS', 'VSS', LNW, 0.5)
    c.n('MNIB', 'NB', 'INB', 'VSS', 'VSS', LNW, 0.5)
    # GX: gate of the strong X pull-up, held at VDDA by a weak keeper, pulled to ~VDDD + Vt during P
    c.p('MKP', 'GX', 'VDDD', 'VDDA', 'VDDA', 0.3, 10, why='MKP 0.3u/10u: keeper of GX (< 1.5 uA, during P only)')
    c.n('MNCG', 'GX', 'VDDD', 'NGX', 'VSS', 4, 0.5, why='MNCG/MNPG 4u/0.5u pull GX down during P; MQ1-3 30u/0.5u diodes stop it at VDDA - 3 Vsg (> 0.3 V at 3.6 V)')
    c.n('MNPG', 'NGX', 'P', 'VSS', 'VSS', 4, 0.5)
    c.p('MQ1', 'Q1', 'Q1', 'VDDA', 'VDDA', 30, 0.5)
    c.p('MQ2', 'Q2', 'Q2', 'Q1', 'Q1', 30, 0.5)
    c.p('MQ3', 'GX', 'GX', 'Q2', 'Q2', 30, 0.5)
    # OUT (X)
    c.n('MXD', 'OUT', 'INB', 'VSS', 'VSS', 16, 0.5, why='MXD 16u/0.5u: X pull-down, gate at VDDD level')
    c.p('MXS', 'XM', 'GX', 'VDDA', 'VDDA', XW, 0.5, why='MXS/MXC %gu/0.5u, MXDI %gu/%gu: pulsed pull-up; the diode MXDI stops X short of VDDA' % (XW, XDW, XDL))
    c.p('MXC', 'XM2', 'VDDD', 'XM', 'XM', XW, 0.5)
    c.p('MXDI', 'OUT', 'OUT', 'XM2', 'XM2', XDW, XDL)
    c.p('MHS', 'XH', 'HA', 'VDDA', 'VDDA', 1, 0.5, why='MHS/MHC 1u/0.5u, MHD 0.6u/10u: X holder (on while IN = 1)')
    c.p('MHD', 'XH2', 'XH2', 'XH', 'XH', 0.6, 10)
    c.p('MHC', 'OUT', 'VDDD', 'XH2', 'XH2', 1, 0.5)
    c.p('MLX', 'VSS', 'OUT', 'OUT', 'OUT', LSX['mlx_w'], LSX['mlx_l'], why='MLX: off PMOS leaker, sets d of X with MHD')
    # OUTB (XB)
    c.p('MBU', 'OUTB', 'HB', 'VDDA', 'VDDA', 60, 0.5, why='MBU 60u/0.5u: XB pull-up; off, its leakage sets d of XB with MBH')
    c.p('MBDI', 'BK', 'BK', 'OUTB', 'OUTB', BDW, BDL, why='MBDI %gu/%gu diode + MNCK/MNPK %gu/0.5u: pulsed XB pull-down' % (BDW, BDL, BW))
    c.n('MNCK', 'BK', 'VDDD', 'BK2', 'VSS', BW, 0.5)
    c.n('MNPK', 'BK2', 'P', 'VSS', 'VSS', BW, 0.5)
    c.p('MBH', 'BH', 'BH', 'OUTB', 'OUTB', 0.3, 10, why='MBH 0.3u/10u + MNCH/MNIH 1u/0.5u: XB holder (on while IN = 1)')
    c.n('MNCH', 'BH', 'VDDD', 'BH2', 'VSS', 1, 0.5)
    c.n('MNIH', 'BH2', 'IN', 'VSS', 'VSS', 1, 0.5)
    c.cmim('CBH', 'OUTB', 'BH', 4, 4, why='CBH 24 fF: BH follows OUTB edges, so MBH never sees the full swing')
    if CO:
        cw = int(round((CO * 1e3 / 1.5) ** 0.5))
        c.cmim('COX', 'OUT', 'VSS', cw, cw, why='COX/COB %g pF: minimum load, so a light external load cannot let the pulse lift X (lower XB) past 3.3 V' % CO)
        c.cmim('COB', 'OUTB', 'VSS', cw, cw)
    for nn in ['HA', 'HB', 'GX', 'XM2', 'BK', 'P', 'INB', 'BH']:
        c.wire('CW' + nn, nn, 'VSS', '5f')
    return c


if __name__ == '__main__':
    build().write(__file__)
