#!/usr/bin/env python3
"""Text-written xschem leaf: a SPICE-like subckt source (.cir) -> xschem/<cell>.sch and .sym.

Source lines:
  .subckt NAME P1 P2 ...        ports, in the binding order
  *T text                       a group text (reason for sizes), starts a new row of devices
  XM.. d g s b sg13_hv_nmos|sg13_hv_pmos w= l= ng=
  XR.. p m body rppd|rhigh w= l= b=
  XC.. c0 c1 cap_cmim w= l=
  CW.. p m value                ideal wire-load capacitor (devices/capa.sym), with a 'wire load' text
  .ends
Other lines starting with '*' are comments; '$' starts an end-of-line comment.
Devices are connected by lab_pin labels placed on the symbol pins; MOS junction areas and
perimeters follow the kit's formula (sg13g2_moshv_mod.lib).

Usage: python3 xschem/gen/cir2sch.py xschem/gen/<cell>.cir [outdir]   (outdir: xschem/)
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import banner  # noqa: E402
import kit  # noqa: E402



def num(s):
    m = re.fullmatch(r'([0-9.eE+-]+)([a-zA-Z]*)', s)
    v = float(m.group(1)); u = m.group(2).lower()
    mult = {'': 1, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}
    return v * mult[u]


junction = kit.junction


def eng(x, unit):
    """area in pm2 ('p') or length in um"""
    if unit == 'p':
        return '%.4gp' % (x / 1e-12)
    return '%.4gu' % (x / 1e-6)


def write(src, outdir=banner.XSCHEM):
    lines = open(src).read().splitlines()
    cell, ports = None, []
    rows = []          # list of (text, [devices])
    cur = None
    for ln in lines:
        ln = ln.strip()
        if not ln:
            continue
        if ln.lower().startswith('.subckt'):
            f = ln.split(); cell = f[1]; ports = f[2:]
            continue
        if ln.lower().startswith('.ends'):
            break
        if ln.startswith('*T'):
            cur = (ln[2:].strip(), []); rows.append(cur); continue
        if ln.startswith('*'):
            continue
        if cur is None:
            cur = ('', []); rows.append(cur)
        cur[1].append(ln.split('$')[0].split())
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           banner.sch(__file__, src, -100, -480)]
    pid = [0]

    def lab(x, y, net, flip=0):
        pid[0] += 1
        out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, pid[0], net))

    # pins, in port order, along the top
    for i, p in enumerate(ports):
        pid[0] += 1
        out.append('C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}' % (i * 160, -400, pid[0], p))
    y = 0
    for text, devs in rows:
        if text:
            out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (text.replace('{', '(').replace('}', ')'), -100, y - 90))
        x = 0
        for d in devs:
            name = d[0]
            kv = dict(a.split('=') for a in d if '=' in a)
            pos = [a for a in d[1:] if '=' not in a]
            if pos[-1] in ('sg13_hv_nmos', 'sg13_hv_pmos'):
                dn, g, s, b, model = pos
                w = num(kv['w']); ng = int(kv.get('ng', 1))
                as_, ad, ps, pd = junction(w, ng)
                out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X\n'
                           'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
                           'as=%s ad=%s ps=%s pd=%s}' % (model, x, y, name[1:], kv['l'], kv['w'], ng, model,
                                                         eng(as_, 'p'), eng(ad, 'p'), eng(ps, 'u'), eng(pd, 'u')))
                if model == 'sg13_hv_nmos':
                    lab(x + 20, y - 30, dn, 1); lab(x + 20, y + 30, s, 1)
                else:
                    lab(x + 20, y - 30, s, 1); lab(x + 20, y + 30, dn, 1)
                lab(x - 20, y, g, 0); lab(x + 20, y, b, 1)
            elif pos[-1] in ('rppd', 'rhigh'):
                p, m, body, model = pos
                out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=%s spiceprefix=X b=%s m=1}'
                           % (model, x, y, name[1:], kv['w'], kv['l'], model, body, kv.get('b', '0')))
                lab(x, y - 30, p, 1); lab(x, y + 30, m, 1)
            elif pos[-1] == 'cap_cmim':
                c0, c1, model = pos
                out.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
                           % (x, y, name[1:], kv['w'], kv['l']))
                lab(x, y - 30, c0, 1); lab(x, y + 30, c1, 1)
            elif name.startswith('CW'):
                p, m, val = pos
                out.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}'
                           % (x, y, name, val))
                out.append('T {wire load} %d %d 0 0 0.2 0.2 {}' % (x + 15, y - 10))
                lab(x, y - 30, p, 1); lab(x, y + 30, m, 1)
            else:
                raise SystemExit('unknown device line: %s' % ' '.join(d))
            x += 200
        y += 260
    open(os.path.join(outdir, '%s.sch' % cell), 'w').write('\n'.join(out) + '\n')
    # symbol: one pin box per port, in port order
    n = len(ports); h = 20 * n + 20
    sym = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
           banner.sym(__file__, src, -80, -(h // 2 + 40))]
    sym.append('L 4 -80 -%d 80 -%d {}' % (h // 2, h // 2))
    sym.append('L 4 -80 %d 80 %d {}' % (h // 2, h // 2))
    sym.append('L 4 -80 -%d -80 %d {}' % (h // 2, h // 2))
    sym.append('L 4 80 -%d 80 %d {}' % (h // 2, h // 2))
    for i, p in enumerate(ports):
        yy = -h // 2 + 20 + 20 * i
        sym.append('B 5 -102.5 %g -97.5 %g {name=%s dir=inout}' % (yy - 2.5, yy + 2.5, p))
        sym.append('L 4 -100 %d -80 %d {}' % (yy, yy))
        sym.append('T {%s} -75 %d 0 0 0.2 0.2 {}' % (p, yy - 6))
    sym.append('T {@symname} -40 -%d 0 0 0.25 0.25 {}' % (h // 2 + 20))
    sym.append('T {@name} -40 %d 0 0 0.25 0.25 {}' % (h // 2 + 5))
    open(os.path.join(outdir, '%s.sym' % cell), 'w').write('\n'.join(sym) + '\n')
    return cell


if __name__ == '__main__':
    write(sys.argv[1], *sys.argv[2:3])
