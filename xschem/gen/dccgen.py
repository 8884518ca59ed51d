"""Writer of jq_dcc_cfa: the cell described in xschem/gen/jq_dcc_cfa.py -> xschem/jq_dcc_cfa.sch and .sym
(label-connected leaf; devices in groups, each group's texts above its rows), or a SPICE subckt (spice(),
for quick iteration outside xschem). MOS junction areas and perimeters follow the kit's formula."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import banner  # noqa: E402
import kit  # noqa: E402

PORTS = "VDDA VSS VCM IB ISETX ISETB EN ENB Y X ZP ZN ZB W O IAO".split()


junction = kit.junction


def eng(x):
    for s, f in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(x) >= f * 0.999:
            v = x / f
            return ("%.4f" % v).rstrip("0").rstrip(".") + s
    return "%g" % x


class Cell:
    def __init__(self):
        self.devs = []   # (name, kind, pins(list), params(dict), group)
        self.texts = []  # (group, text)
        self.group = None

    def grp(self, name, text):
        self.group = name
        self.texts.append((name, text))

    def mos(self, name, kind, d, g, s, b, wf, nf, l):
        self.devs.append((name, kind, [d, g, s, b], dict(wf=wf, nf=nf, l=l), self.group))

    def res(self, name, p, m, w, l, body="VSS"):
        self.devs.append((name, "rppd", [p, m], dict(w=w, l=l, body=body), self.group))

    def cap(self, name, p, m, c):
        self.devs.append((name, "capa", [p, m], dict(c=c), self.group))

    def check(self):
        seen = {}
        for name, kind, pins, p, g in self.devs:
            for n in pins:
                k = n.lower()
                if k in seen and seen[k] != n:
                    raise ValueError("net %s and %s differ only in case" % (n, seen[k]))
                seen[k] = n
        names = [d[0].lower() for d in self.devs]
        dup = set(x for x in names if names.count(x) > 1)
        if dup:
            raise ValueError("duplicate devices %s" % dup)
        return seen

    def spice(self, subname="jq_dcc_cfa"):
        self.check()
        out = [".subckt %s %s" % (subname, " ".join(PORTS))]
        for name, kind, pins, p, g in self.devs:
            if kind in ("n", "p"):
                w = p["wf"] * p["nf"]
                a_s, a_d, p_s, p_d = junction(w, p["nf"])
                model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
                out.append("X%s %s %s w=%s l=%s ng=%d m=1 as=%s ad=%s ps=%s pd=%s" % (
                    name, " ".join(pins), model, eng(w), eng(p["l"]), p["nf"],
                    "%.4gp" % (a_s * 1e12), "%.4gp" % (a_d * 1e12), eng(p_s), eng(p_d)))
            elif kind == "rppd":
                out.append("X%s %s %s rppd w=%s l=%s m=1 b=0" % (name, " ".join(pins), p["body"], eng(p["w"]), eng(p["l"])))
            elif kind == "capa":
                out.append("%s %s %s" % (name, " ".join(pins), eng(p["c"])))
        out.append(".ends %s" % subname)
        return "\n".join(out) + "\n"

    def write(self, source, outdir=banner.XSCHEM):
        write(self, source, outdir)


DIRS = dict(VDDA="inout", VSS="inout", VCM="inout", IB="inout", ISETX="in", ISETB="in", EN="in", ENB="in",
            Y="in", X="inout", ZP="out", ZN="out", ZB="out", W="in", O="out", IAO="inout")
PINSYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def sym(source):
    n = len(PORTS)
    h = 20 * n + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           banner.sym(__file__, source, -60, -60),
           "L 4 -60 -20 60 -20 {}", "L 4 -60 %d 60 %d {}" % (h - 20, h - 20),
           "L 4 -60 -20 -60 %d {}" % (h - 20), "L 4 60 -20 60 %d {}" % (h - 20),
           "T {@symname} -50 -40 0 0 0.25 0.25 {}", "T {@name} -50 %d 0 0 0.25 0.25 {}" % h]
    for i, p in enumerate(PORTS):
        y = 20 * i
        out.append("B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}" % (y - 2.5, y + 2.5, p, DIRS[p]))
        out.append("L 4 -80 %d -60 %d {}" % (y, y))
        out.append("T {%s} -55 %d 0 0 0.15 0.15 {}" % (p, y - 6))
    return "\n".join(out) + "\n"


def sch(c, title_lines, source):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           banner.sch(__file__, source, -600, -460)]
    y0 = -400
    for i, t in enumerate(title_lines):
        out.append("T {%s} -600 %d 0 0 %s %s {}" % (t, y0 + 28 * i, "0.3" if i == 0 else "0.2", "0.3" if i == 0 else "0.2"))
    for i, p in enumerate(PORTS):
        out.append("C {%s} -600 %d 0 0 {name=p%d lab=%s}" % (PINSYM[DIRS[p]], 40 * i, i, p))
    # devices, grouped: each group a row block
    groups = []
    for d in c.devs:
        if d[4] not in groups:
            groups.append(d[4])
    texts = dict(c.texts)
    notes = getattr(c, "notes", {})
    lab = [0]

    def L(x, y, net, right):
        lab[0] += 1
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, lab[0], net))

    ybase = 0
    for g in groups:
        devs = [d for d in c.devs if d[4] == g]
        out.append("T {%s} 0 %d 0 0 0.25 0.25 {}" % (texts.get(g, g), ybase - 60))
        for k, line in enumerate(notes.get(g, [])):
            out.append("T {%s} 0 %d 0 0 0.15 0.15 {}" % (line, ybase - 35 + 16 * k))
        nnote = len(notes.get(g, []))
        ytop = ybase + 16 * nnote
        per_row = 10
        for i, (name, kind, pins, p, _) in enumerate(devs):
            x = 100 + 260 * (i % per_row)
            y = ytop + 60 + 170 * (i // per_row)
            if kind in ("n", "p"):
                w = p["wf"] * p["nf"]
                a_s, a_d, p_s, p_d = junction(w, p["nf"])
                model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
                out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X\n"
                           'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
                           "as=%s ad=%s ps=%s pd=%s}" % (
                               model, x, y, name, eng(p["l"]), eng(w), p["nf"], model,
                               "%.4gp" % (a_s * 1e12), "%.4gp" % (a_d * 1e12), eng(p_s), eng(p_d)))
                d, gg, s, b = pins
                if kind == "n":
                    L(x + 20, y - 30, d, True); L(x - 20, y, gg, False); L(x + 20, y + 30, s, True); L(x + 20, y, b, True)
                else:
                    L(x + 20, y - 30, s, True); L(x - 20, y, gg, False); L(x + 20, y + 30, d, True); L(x + 20, y, b, True)
            elif kind == "rppd":
                out.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1}" % (
                    x, y, name, eng(p["w"]), eng(p["l"]), p["body"]))
                L(x, y - 30, pins[0], True); L(x, y + 30, pins[1], True)
            elif kind == "capa":
                out.append("C {capa.sym} %d %d 0 0 {name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice=\"ceramic capacitor\"}" % (
                    x, y, name, eng(p["c"])))
                L(x, y - 30, pins[0], True); L(x, y + 30, pins[1], True)
                out.append("T {wire load} %d %d 0 0 0.15 0.15 {}" % (x + 15, y + 35))
        nrows = (len(devs) + per_row - 1) // per_row
        ybase = ytop + 60 + 170 * nrows + 120
    return "\n".join(out) + "\n"


def write(c, source, outdir=banner.XSCHEM):
    """write <outdir>/jq_dcc_cfa.sch and .sym from the Cell c (its title lines in c.title)"""
    open(os.path.join(outdir, "jq_dcc_cfa.sch"), "w").write(sch(c, c.title, source))
    open(os.path.join(outdir, "jq_dcc_cfa.sym"), "w").write(sym(source))
