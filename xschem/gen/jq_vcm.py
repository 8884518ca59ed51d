"""jq_vcm: source of xschem/jq_vcm.sch and .sym.

Run python3 xschem/gen/jq_vcm.py (or xschem/gen/all.py) after an edit; the device list below is the
schematic, with the reason for each size in its why= text.
vbuf() is the class-AB buffer used twice (VCM, VCMO); the constants below it are its options.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell  # noqa: E402


def vbuf(c, p, inp, inn, out, it, ibr, iab, iq, mon_w, mop_w, cc, first):
    """class-AB two-stage buffer: PMOS pair, folded cascode, Monticelli floating control,
    current-buffer compensation (Cc from the output into the cascode sources).
    it: tail, ibr: folded branch current (sinks carry it/2 + ibr), iab: class-AB stack current,
    iq: output quiescent current (uA)."""
    w = lambda x: round(x, 2)
    isk = it / 2.0 + ibr
    c.p(p + 'MT', p + 'TS', 'IB', 'VDDA', 'VDDA', w(2 * it), 2,
        why=p + ': tail %g uA (1u/2u = 0.5 uA units of the IB diode); pair %gu/1u deep weak inversion: gm1 sets Zout' % (it, PW) if first else None)
    c.p(p + 'M1', p + 'FL', inn, p + 'TS', p + 'TS', PW, 1)
    c.p(p + 'M2', p + 'FR', inp, p + 'TS', p + 'TS', PW, 1)
    c.n(p + 'MSL', p + 'FL', 'VBN', 'VSS', 'VSS', w(isk), 2,
        why='sinks %g uA (1u/2u = 1 uA); branches %g uA: cascodes 6u/1u, PMOS loads 12u/2u + cascodes 6u/1u'
        % (isk, ibr) if first else None)
    c.n(p + 'MSR', p + 'FR', 'VBN', 'VSS', 'VSS', w(isk), 2)
    c.n(p + 'MCL', p + 'XL', 'VBNC', p + 'FL', 'VSS', 6, 1)
    c.n(p + 'MCR', p + 'B', 'VBNC', p + 'FR', 'VSS', 6, 1)
    c.p(p + 'MLL', p + 'YL', p + 'XL', 'VDDA', 'VDDA', 12, 2)
    c.p(p + 'MLR', p + 'YR', p + 'XL', 'VDDA', 'VDDA', 12, 2)
    c.p(p + 'MKL', p + 'XL', 'VBPC', p + 'YL', 'VDDA', 6, 1)
    c.p(p + 'MKR', p + 'A', 'VBPC', p + 'YR', 'VDDA', 6, 1)
    # floating class-AB control (each device carries ibr/2) and its bias stacks (iab)
    c.p(p + 'MFP', p + 'B', p + 'VBPAB', p + 'A', 'VDDA', 4, 1,
        why='MFP/MFN 4u/1u, 2u/1u: floating control; stacks of %g uA repeat them over output replicas' % iab if first else None)
    c.n(p + 'MFN', p + 'A', p + 'VBNAB', p + 'B', 'VSS', 2, 1)
    c.p(p + 'MQP', p + 'VBNAB', 'IB', 'VDDA', 'VDDA', w(2 * iab), 2)
    c.n(p + 'MRN1', p + 'VBNAB', p + 'VBNAB', p + 'RN', 'VSS', w(2 * iab / (ibr / 2)), 1)
    c.n(p + 'MRN2', p + 'RN', p + 'RN', 'VSS', 'VSS', w(mon_w * iab / iq), 0.5)
    c.p(p + 'MRP2', p + 'RP', p + 'RP', 'VDDA', 'VDDA', w(mop_w * iab / iq), 0.5)
    c.p(p + 'MRP1', p + 'VBPAB', p + 'VBPAB', p + 'RP', 'VDDA', w(4 * iab / (ibr / 2)), 1)
    c.n(p + 'MQN', p + 'VBPAB', 'VBN', 'VSS', 'VSS', w(iab), 2)
    # output stage, cut by EN/ENB at its sources
    c.p(p + 'MOP', out, p + 'A', p + 'SP', 'VDDA', mop_w, 0.5,
        why='MOP/MON %gu/0.5u, %gu/0.5u: class AB, %g uA quiescent; EN/ENB switches at their sources' % (mop_w, mon_w, iq))
    c.n(p + 'MON', out, p + 'B', p + 'SN', 'VSS', mon_w, 0.5)
    c.p(p + 'MWP', p + 'SP', 'ENB', 'VDDA', 'VDDA', 60, 0.5)
    c.n(p + 'MWN', p + 'SN', 'EN', 'VSS', 'VSS', 40, 0.5)
    cw = int(round((cc * 1e3 / 1.5) ** 0.5))
    if RZ.get(p):
        rl = round(RZ[p] / 260.0 * 0.5, 1)
        c.rppd(p + 'RZP', p + 'YR', p + 'ZP', 0.5, rl, why='RZ %g k rppd in series with each Cc: damps the current-buffer loop' % (RZ[p] / 1e3))
        c.rppd(p + 'RZN', p + 'FR', p + 'ZN', 0.5, rl)
        yp, yn = p + 'ZP', p + 'ZN'
    else:
        yp, yn = p + 'YR', p + 'FR'
    if MILLER_N.get(p):
        yn = p + 'B'
    if MILLER_P.get(p):
        yp = p + 'A'
    cwp = int(round((cc * CPS.get(p, 1.0) * 1e3 / 1.5) ** 0.5))
    c.cmim(p + 'CCP', yp, out, cwp, cwp,
           why='CCP %g pF output to %s, CCN %g pF output to %s (%s)' % (
               cc * CPS.get(p, 1.0), yp[len(p):], cc, yn[len(p):],
               'Miller on the PMOS side, current buffer (cascode source) on the NMOS side' if MILLER_P.get(p)
               else 'current-buffer compensation into both cascode sources: Zout ~ 1/gm1'))
    c.cmim(p + 'CCN', yn, out, cw, cw)
    if CDEC.get(p):
        dw = int(round((CDEC[p] * 1e3 / 1.5) ** 0.5))
        c.cmim(p + 'CDEC', out, 'VSS', dw, dw, why='%g pF decoupling on the output' % CDEC[p])
    for nn in ['A', 'B', 'XL', 'FL', 'FR']:
        c.wire('CW' + p + nn, p + nn, 'VSS', '5f')


# buffer options, by buffer prefix ('A' drives VCM, 'O' drives VCMO)
PW = 60                 # input pair W (um), both buffers
RZ = {}                 # series rppd (ohm) with each Cc
MILLER_N = {}           # NMOS-side Cc to node B (Miller) instead of the cascode source
MILLER_P = {"A": 1}     # PMOS-side Cc to node A (Miller) instead of the cascode source
CPS = {}                # PMOS-side Cc scale
CDEC = {}               # output decoupling cmim (pF)
MOPW = 36               # buffer A output PMOS W (um)
RDL = 58.2              # divider unit length (um, 0.5 um wide rppd)
KI, KR, KFW, KFL = 2.0, 25e3, 160, 1   # VKICK follower: bias (uA), RKR (ohm), MKD/MKF W, L (um)
VA, VA_CC = (14, 2, 1, 10), 1.0        # buffer A: tail, branch, class-AB stack, quiescent (uA); Cc (pF)
VO, VO_CC = (12, 4, 1, 8), 1.0         # buffer O


def build():
    c = Cell('jq_vcm', [('VDDA', 'inout'), ('VSS', 'inout'), ('IB', 'in'), ('EN', 'in'), ('ENB', 'in'),
                        ('VCM', 'out'), ('VCMS', 'in'), ('VCMO', 'out'), ('VCMOS', 'in'), ('VKICK', 'out')],
             'jq_vcm: VCM = r VDDA (r = 20/40 units), buffered twice (VCM, VCMO), and VKICK = VCM + 50 mV (follower)')
    c.text('Divider: 40 equal rppd units of 30 k from VDDA (PMOS switch, ENB) to VSS (NMOS switch, EN); VREF at unit')
    c.text('20 from the bottom (r = 0.500); taps T1..T39: the lead moves r by 0.025 a unit. 2.75 uA at 3.3 V (30 k: VREF settles in 1 us at EN).')
    c.text('Buffers: inverting inputs are the sense pins VCMS, VCMOS.')
    c.text('EN low: IB is zero (jq_bias off), the divider and both output stages are switched off; MDC1-4 hold the')
    c.text('floating string near 1-2 V. Buffer A (VCM): 14 uA tail, 10 uA class AB, Cc 1 pF into the NMOS cascode source')
    c.text('and Miller on the PMOS side; 10 uA and 1 pF for 56 deg or more into the core (about 16 pF at 1 MHz on VCM).')
    c.text('Buffer O (VCMO): 12 uA tail, 4 uA branches, 8 uA class AB, Cc into both cascode sources (2 uA branches')
    c.text('oscillated at ss_cold under the quadrature load).')
    # bias from IB
    c.p('MPB', 'IB', 'IB', 'VDDA', 'VDDA', 20, 2, ng=2, why='MPB 20u/2u: IB diode (10 uA); 1u/2u PMOS = 0.5 uA')
    c.wire('CWIB', 'IB', 'VSS', '10f')
    c.p('MPN', 'VBN', 'IB', 'VDDA', 'VDDA', 2, 2, why='VBN, VBNC, VBPC branches of 1 uA each')
    c.n('MNB', 'VBN', 'VBN', 'VSS', 'VSS', 1, 2)
    c.p('MPC', 'VBNC', 'IB', 'VDDA', 'VDDA', 2, 2)
    c.n('MNBC', 'VBNC', 'VBNC', 'VSS', 'VSS', 0.5, 4, why='MNBC 0.5u/4u: cascode gate Vgs + 0.2 V')
    c.n('MNC', 'VBPC', 'VBN', 'VSS', 'VSS', 1, 2)
    c.p('MPBC', 'VBPC', 'VBPC', 'VDDA', 'VDDA', 1, 3, why='MPBC 1u/3u: PMOS cascode gate VDDA - 1.1 V')
    # divider
    c.p('MSD', 'DT', 'ENB', 'VDDA', 'VDDA', 10, 0.5, why='MSD/MSB 10u/0.5u, 3u/0.5u: string switches, equal Ron (0.4 mV)')
    c.n('MSB', 'DB', 'EN', 'VSS', 'VSS', 3, 0.5)
    c.p('MDC1', 'DC1', 'DC1', 'DB', 'DB', 1, 1, why='MDC1-4 1u/1u: off, the string floats; these diodes hold DB (and so DT) near 1-2 V, not VDDA')
    c.p('MDC2', 'DC2', 'DC2', 'DC1', 'DC1', 1, 1)
    c.p('MDC3', 'DC3', 'DC3', 'DC2', 'DC2', 1, 1)
    c.p('MDC4', 'VSS', 'VSS', 'DC3', 'DC3', 1, 1)
    for k in range(40):
        lo = 'DB' if k == 0 else ('VREF' if k == 20 else 'T%d' % k)
        hi = 'DT' if k == 39 else ('VREF' if k + 1 == 20 else 'T%d' % (k + 1))
        c.rppd('RD%d' % k, hi, lo, 0.5, RDL, why='RD* %g k rppd units' % round(RDL * 0.52, 1) if k == 0 else None)
    c.cmim('CREF', 'VREF', 'VSS', 26, 26, why='CREF 1 pF: 300 k x 1 pF, 0.5 MHz filter on VREF')
    rl = round(KR / 260.0 * 0.5, 1)
    c.p('MPK', 'KD', 'IB', 'VDDA', 'VDDA', round(KI * 2, 2), 2,
        why='MPK %gu/2u: %g uA from the IB diode into MKD and RKR: KR = VCM + %g uA x %g k = VCM + 50 mV' % (KI * 2, KI, KI, KR / 1e3))
    c.n('MKD', 'KD', 'KD', 'KR', 'VSS', KFW, KFL,
        why='MKD/MKF %gu/%gu: matched pair at %g uA (weak inversion); MKF sources ~100 uA at the bias start with < 0.1 V more Vgs' % (KFW, KFL, KI))
    c.text('VKICK: an NMOS follower MKF (drain at VDDA) repeats KR = VCM + IK x RKR at VKICK; its bias is RKF from VKICK')
    c.text('into VCM (equal to RKR: same current as MKD, so Vgs cancels). It sources whatever the kick draws from N1 at')
    c.text('the bias start (about 100 uA) with a Vgs rise only; the old resistive tap (14.5 k) let N1 pull VKICK down by 1.2 V.')
    c.rppd('RKR', 'KR', 'VCM', 0.5, rl, why='RKR/RKF %g k rppd, equal: 50 mV at %g uA' % (KR / 1e3, KI))
    c.n('MKF', 'VDDA', 'KD', 'VKICK', 'VSS', KFW, KFL)
    c.rppd('RKF', 'VKICK', 'VCM', 0.5, rl)
    c.wire('CWKD', 'KD', 'VSS', '5f')
    vbuf(c, 'A', 'VREF', 'VCMS', 'VCM', *VA, 20, MOPW, VA_CC, True)
    vbuf(c, 'O', 'VREF', 'VCMOS', 'VCMO', *VO, 10, 16, VO_CC, False)
    return c


if __name__ == '__main__':
    build().write(__file__)
