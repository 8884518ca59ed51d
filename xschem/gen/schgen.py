"""Write a label-connected xschem leaf (.sch + .sym) from a device list described in Python.

A cell's source (xschem/gen/<cell>.py) defines build(), which returns a Cell; Cell.write() writes
xschem/<cell>.sch and .sym. Devices are placed on a grid and connected by lab_pin labels on their
pins; MOS junction areas and perimeters follow the kit's formula (sg13g2_moshv_mod.lib).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import banner  # noqa: E402
import kit  # noqa: E402



def um(v):
    """format a length in um"""
    s = ('%.4f' % v).rstrip('0').rstrip('.')
    return s + 'u'


def junctions(w, ng):
    """as, ad, ps, pd in um2 and um (w in um)"""
    return kit.junction(w, ng, kit.Z_UM)


class Cell:
    def __init__(self, name, ports, title=''):
        self.name = name
        self.ports = ports  # list of (name, dir) dir in in/out/inout
        self.title = title
        self.items = []  # (kind, dict)
        self.texts = []

    def mos(self, kind, name, d, g, s, b, w, l, ng=None, why=None):
        if ng is None:
            ng = max(1, int(math.ceil(w / 10.0 - 1e-9)))
        self.items.append(('mos', dict(kind=kind, name=name, d=d, g=g, s=s, b=b,
                                        w=w, l=l, ng=ng, why=why)))

    def n(self, *a, **k):
        self.mos('n', *a, **k)

    def p(self, *a, **k):
        self.mos('p', *a, **k)

    def rppd(self, name, pp, mm, w, l, body='VSS', b=0, model='rppd', why=None):
        self.items.append(('res', dict(name=name, p=pp, m=mm, w=w, l=l, body=body, b=b,
                                        model=model, why=why)))

    def cmim(self, name, c0, c1, w, l, why=None):
        self.items.append(('cmim', dict(name=name, c0=c0, c1=c1, w=w, l=l, why=why)))

    def wire(self, name, pp, mm, value, why='wire load'):
        self.items.append(('capa', dict(name=name, p=pp, m=mm, value=value, why=why)))

    def text(self, t):
        self.texts.append(t)

    # ------------------------------------------------------------------
    def sch(self, source):
        out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
               banner.sch(__file__, source, -600, -260)]
        ty = -200
        if self.title:
            for line in self.title.split('\n'):
                out.append('T {%s} -400 %d 0 0 0.3 0.3 {}' % (line, ty))
                ty += 30
        for t in self.texts:
            out.append('T {%s} -400 %d 0 0 0.2 0.2 {}' % (t, ty))
            ty += 25
        # ports
        for i, (pn, pd) in enumerate(self.ports):
            sym = {'in': 'ipin.sym', 'out': 'opin.sym'}.get(pd, 'iopin.sym')
            out.append('C {%s} -600 %d 0 0 {name=p%d lab=%s}' % (sym, i * 40, i, pn))
        lab = [0]

        def lp(x, y, net, right=True):
            lab[0] += 1
            out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0,
                                                                        lab[0], net))
        cols = 8
        for i, (kind, d) in enumerate(self.items):
            x = 200 + 320 * (i % cols)
            y = 200 + 320 * (i // cols)
            if kind == 'mos':
                sym = 'sg13_hv_nmos.sym' if d['kind'] == 'n' else 'sg13_hv_pmos.sym'
                model = 'sg13_hv_nmos' if d['kind'] == 'n' else 'sg13_hv_pmos'
                as_, ad, ps, pd = junctions(d['w'], d['ng'])
                out.append('C {sg13g2_pr/%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s '
                           'spiceprefix=X\nformat="@spiceprefix@name @pinlist @model w=@w l=@l '
                           'ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\nas=%.4gp ad=%.4gp ps=%s pd=%s}'
                           % (sym, x, y, d['name'], um(d['l']), um(d['w']), d['ng'], model,
                              as_, ad, um(ps), um(pd)))
                if d['kind'] == 'n':
                    lp(x + 20, y - 30, d['d']); lp(x + 20, y + 30, d['s'])
                else:
                    lp(x + 20, y - 30, d['s']); lp(x + 20, y + 30, d['d'])
                lp(x - 20, y, d['g'], right=False)
                lp(x + 20, y, d['b'])
            elif kind == 'res':
                out.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=%s '
                           'spiceprefix=X b=%d m=1}' % (x, y, d['name'], um(d['w']), um(d['l']),
                                                       d['model'], d['body'], d['b']))
                lp(x, y - 30, d['p']); lp(x, y + 30, d['m'])
            elif kind == 'cmim':
                out.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s '
                           'm=1 spiceprefix=X}' % (x, y, d['name'], um(d['w']), um(d['l'])))
                lp(x, y - 30, d['c0']); lp(x, y + 30, d['c1'])
            elif kind == 'capa':
                out.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=polarized_capacitor}'
                           % (x, y, d['name'], d['value']))
                lp(x, y - 30, d['p']); lp(x, y + 30, d['m'])
            if d.get('why'):
                out.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (d['why'], x - 60, y + 45))
        return '\n'.join(out) + '\n'

    def sym(self, source):
        n = len(self.ports)
        h = 20 * n + 20
        out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
               'V {}', 'S {}', 'E {}', banner.sym(__file__, source, -60, -60),
               'L 4 -60 -20 60 -20 {}', 'L 4 -60 %d 60 %d {}' % (h - 20, h - 20),
               'L 4 -60 -20 -60 %d {}' % (h - 20), 'L 4 60 -20 60 %d {}' % (h - 20),
               'T {@symname} -50 -40 0 0 0.25 0.25 {}', 'T {@name} -50 %d 0 0 0.25 0.25 {}' % h]
        for i, (pn, pd) in enumerate(self.ports):
            y = 20 * i
            out.append('B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, pn,
                                                                     'inout' if pd == 'inout' else pd))
            out.append('L 4 -80 %d -60 %d {}' % (y, y))
            out.append('T {%s} -55 %d 0 0 0.15 0.15 {}' % (pn, y - 6))
        return '\n'.join(out) + '\n'

    def write(self, source, outdir=banner.XSCHEM):
        """write <outdir>/<cell>.sch and .sym; source: the file that describes the cell"""
        with open(os.path.join(outdir, self.name + '.sch'), 'w') as f:
            f.write(self.sch(source))
        with open(os.path.join(outdir, self.name + '.sym'), 'w') as f:
            f.write(self.sym(source))
