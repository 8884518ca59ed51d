"""jqsim: what the command benches of Juniper-quad share: writing a deck around the sign-off's
header and netlist, running ngspice on it, the tuning table of one DCC-CFA, and one oscillator run.

No bench searches by repeated oscillator runs (DR-9): the ISETX of a target frequency comes from a
DC and AC run of one DCC-CFA in its real surroundings (bias, common mode, the node's cmim array,
R3 divider, kick switch and wire load) and the f0 formula; the bench's one oscillator run then
checks it. A failed ngspice run, an error line or a missing figure raises: a command bench exits
non-zero when a simulation fails.
"""

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402

K = 8  # tap ratio of the R3 dividers (spice/jq_core.spice)

# Integration of the whole-circuit runs (design review FC-6): trap with a 10 ns maximum step took
# 0.62 times the CPU of gear at 5 ns on main at tt with the same figures (frequency 0.004 %,
# amplitude 0.02 %, THD 0.001 points). make integ-check compares both (JQ_INTEG=gear5) with the
# reference, gear with a 2.5 ns step (JQ_INTEG=ref), on every bench (doc/integration.rst).
INTEG = {"run": ("trap", "10n"), "gear5": ("gear", "5n"), "ref": ("gear", "2.5n")}


def integ():
    """(method, maximum step) of the whole-circuit runs: INTEG['run'] unless JQ_INTEG names another."""
    key = os.environ.get("JQ_INTEG", "run")
    if key not in INTEG:
        raise SimError(f"JQ_INTEG={key!r}: want one of {sorted(INTEG)}")
    return INTEG[key]


class SimError(RuntimeError):
    """An ngspice run failed or did not print what it had to."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def run_dir():
    """The bench's run folder, with ngspice's start-up file: the kit's, after one line that keeps
    every run on one thread. num_threads only acts when it is set before the circuit is read (in
    the start-up file, not in .control): without it the PSP models ran on two threads, 1.35 times
    faster for 1.85 times the CPU (design notes)."""
    d = env("SIGNOFF_DIR")
    os.makedirs(d, exist_ok=True)
    init = os.path.join(d, ".spiceinit")
    if not os.path.exists(init):
        with open(os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")) as fh:
            kit = fh.read()
        with open(init, "w") as fh:
            fh.write("set num_threads=1\n" + kit)
    return d


def deck_head(title, klu=False, core=None, method="gear"):
    """Title, the sign-off's header (models, corner, seed, parameters) and the cells' netlists,
    then the project's levels above the leaves. KLU is about 13 % faster in the whole circuit's
    transients but reported a singular matrix at a resistor's inner node (then 'timestep too
    small') at the bias start with ISETX = 100 uA and at hard clipping (design notes), and cannot
    take a .nodeset on a node it has no matrix element for: the default solver unless asked.
    method: gear for decks that solve operating points (their fallback, the transient operating
    point, failed at ff_hot with trap: design notes); the oscillator runs pass integ()'s."""
    # the project's levels are copied in, not .included, so that run() puts the project's root
    # in place of $ROOT in them too (jq_top's d_cosim names the logic's build by it)
    # core: a text to use in place of spice/jq_core.spice (a diagnostic deck's edited copy)
    levels = []
    for rel in ("spice/jq_core.spice", "spice/jq_top.spice", "benches/jq_bench.spice"):
        with open(os.path.join(ROOT, rel)) as fh:
            text = fh.read()
        if core is not None and rel == "spice/jq_core.spice":
            text = core
        levels.append(f"* --- {rel}\n" + text)
    return "\n".join([
        f"* {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        *levels,
        f".options method={method} reltol=1e-4" + (" klu" if klu else ""),
        "",
    ])


def run(name, text, timeout_s=7200):
    """Write DIR/name.sp and run ngspice on it in DIR; return its log. Raises on a non-zero exit
    or an error line."""
    d = run_dir()
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(text.replace("$ROOT", ROOT))
    # the start-up file is the run folder's own (run_dir), whatever the caller's environment says
    envv = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=d)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=d, env=envv, capture_output=True, text=True,
                          timeout=timeout_s)
    log = proc.stdout + proc.stderr
    with open(os.path.join(d, name + ".log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice {name}.sp exited {proc.returncode}; see {name}.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal error" in low or "timestep too small" in low:
            raise SimError(f"ngspice {name}.sp: {line.strip()}")
        # d_cosim warns, and runs on, when the logic did not load (its port counts read 0)
        if "co-simulator" in low or ("cosim" in low and "warning" in low):
            raise SimError(f"ngspice {name}.sp, the logic under d_cosim: {line.strip()}")
    return log


def values(log, names):
    """Figures printed by a deck as 'name = value'; each must be present once and finite."""
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if len(hits) != 1:
            raise SimError(f"figure {name}: {len(hits)} lines in the log, want 1")
        v = float(hits[0])
        if not math.isfinite(v):
            raise SimError(f"figure {name} is not finite")
        out[name] = v
    return out


def nodesets(name, body, t_us=15.0):
    """The whole core, and decks built on it, have no DC solution that ngspice finds from scratch
    (design notes). So run `body` from power-up (its {supply}, {supply_d} and {logic} fields become
    rails ramping from 0 over 1 us, with uic) for t_us, and return every circuit node's last
    value as .nodeset lines for a second deck that solves the operating point (with the fields as
    plain dc sources) and goes on from there."""
    ramp = body.format(supply="pwl(0 0 1u {vdd})", supply_d="pwl(0 0 1u {vddd})",
                       logic="pwl(0 0 1u {vddd})")
    deck = deck_head(f"{name}, step 1: from power-up to {t_us:g} us") + ramp + f"""
.control
set num_threads=1
set filetype=ascii
tran 5n {t_us}u {t_us - 0.01}u 5n uic
write {name}_state.raw
.endc
.end
"""
    run(name + "_state", deck)
    raw = open(os.path.join(run_dir(), name + "_state.raw")).read()
    head, _, data = raw.partition("Values:")
    found = re.search(r"No\. Points:\s*(\d+)", head), re.search(r"No\. Variables:\s*(\d+)", head)
    if not all(found):
        raise SimError(f"{name}_state.raw has no point or variable count")
    npts, nvars = int(found[0].group(1)), int(found[1].group(1))
    nums = data.split()
    if len(nums) < npts * (nvars + 1):
        raise SimError(f"{name}_state.raw is shorter than its header says")
    last = nums[(npts - 1) * (nvars + 1):npts * (nvars + 1)]
    vnames = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)", head.split("\nVariables:")[1], re.M)
    lines = []
    for (vname, kind), val in zip(vnames[1:], last[2:]):
        if kind != "voltage" or "#" in vname:
            continue  # currents, and devices' internal nodes
        node = vname if vname.startswith("v(") else f"v({vname})"
        lines.append(f".nodeset {node}={float(val):.6g}")
    if len(lines) < 20:
        raise SimError(f"only {len(lines)} node voltages read from {name}_state.raw")
    return "\n".join(lines) + "\n"


# ISETX points of the tuning table (uA), about log-spaced over the stated range, solved in rising
# order (each an operating point and two AC runs). A search that stepped ISETX from a guess
# towards each target, with fewer points, failed its operating point at ff_hot at points the
# rising table passes (design notes): the table stays whole.
TABLE_UA = [1, 2, 3, 5, 10, 20, 50, 100]


def tuning_table(targets):
    """R' (ohm) and the node capacitance C_N (F) of one DCC-CFA at each ISETX of TABLE_UA, checked
    to hold every target frequency by the f0 formula. Returns (isetx_ua, rp, cn).
    R' = 1 / (AC current out of X per volt on Y); C_N = Im(Y)/w of node N (its eight cmim units,
    R3 divider, kick switch (off), wire load, and the cell's ZN, ZB and W pins), at 1 MHz."""
    if not targets:
        raise SimError("tuning_table needs at least one target frequency")
    body = """
vsa VDDA 0 {supply}
vsd VDDD 0 {supply_d}
vbr br 0 {supply}
iib br ibias dc 10u
rib ibias 0 100meg
ix br isetx dc 10u
rix isetx 0 100meg
isb br isetb dc 8.5u
risb isetb 0 100meg
* logic levels: OSC_EN high, KICK low (the shifters' real outputs)
xls1 VDDA 0 VDDD VDDD osc_en osc_enb jq_ls_up
xls2 VDDA 0 VDDD 0 kick kickb jq_ls_up
xbias VDDA 0 ibias osc_en osc_enb ib_dca ib_dcb ib_vcm ib_pk ib_ota ib_vi ib_cmp jq_bias
* the unused bias outputs into PMOS diodes of their own
xdummy_pk VDDA ib_pk VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_ota VDDA ib_ota VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_vi VDDA ib_vi VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_cmp VDDA ib_cmp VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xdummy_dcb VDDA ib_dcb VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
xvcm VDDA 0 ib_vcm osc_en osc_enb vcm vcm vcmo vcmo vkick jq_vcm
* Y at VCM with the AC drive; node N at VCM with its own AC drive
vy y vcm dc 0 ac 0
vn nn vcm dc 0 ac 0
xdut VDDA 0 vcm ib_dca isetx isetb osc_en osc_enb y x vcm nn nn nn out iao jq_dcc_cfa
vx x xr dc 0
xr1 xr vcm 0 rppd w={{jq_r1_w}} l={{jq_r1_l}} b=0
rlo out vcmo 50k
clo out vcmo 5p
viao vcm iao dc 0
xkick VDDA 0 kick kickb vkick vcm nn nn jq_kick
cw nn 0 60f
"""
    parts = []
    for i in range(1, 9):
        parts.append(f"xc{i} nn 0 cap_cmim w={{{{jq_cu_w}}}} l={{{{jq_cu_l}}}}")
    nodes = ["nn"] + [f"r{i}" for i in range(1, 8)] + ["vcm"]
    for i in range(8):
        parts.append(f"xr3_{i} {nodes[i]} {nodes[i + 1]} 0 rppd w={{{{jq_r3u_w}}}} l={{{{jq_r3u_l}}}} b=0")
    body += "\n".join(parts) + "\n"
    sets = nodesets("trim", body, t_us=10.0)
    dc = body.format(supply="dc {vdd}", supply_d="dc {vddd}", logic="dc {vddd}")
    # a 1e12 ohm shunt from every node to ground (1 pA/V) and no plain Newton start: at ff_hot
    # the operating points from the nodesets otherwise failed ('Transient op failed') or took
    # minutes each through failed gmin stepping (design notes)
    lines = [deck_head("trim: R' and node capacitance of one DCC-CFA against ISETX", klu=False),
             dc, sets, ".options rshunt=1e12 noopiter"]
    ctl = [".control", "set num_threads=1", "op"]
    for j, ua in enumerate(TABLE_UA):
        ctl += [
            f"alter ix dc = {ua}u",
            "alter vy acmag = 1", "alter vn acmag = 0",
            "ac lin 1 10k 10k",
            f"let rp_{j} = real(1 / i(vx))",
            f"print rp_{j}",
            "alter vy acmag = 0", "alter vn acmag = 1",
            "ac lin 1 1meg 1meg",
            f"let cn_{j} = imag(-i(vn)) / (2 * pi * 1e6)",
            f"print cn_{j}",
        ]
    ctl += [".endc", ".end"]
    log = run("trim", "\n".join(lines + ctl))
    v = values(log, [f"rp_{j}" for j in range(len(TABLE_UA))] + [f"cn_{j}" for j in range(len(TABLE_UA))])
    rp = [abs(v[f"rp_{j}"]) for j in range(len(TABLE_UA))]
    cn = [v[f"cn_{j}"] for j in range(len(TABLE_UA))]
    for j in range(1, len(rp)):
        if not rp[j] < rp[j - 1]:
            raise SimError(f"R' does not fall with ISETX at {TABLE_UA[j]} uA: {rp}")
    table = (list(map(float, TABLE_UA)), rp, cn)
    for f in targets:
        isetx_for(f, table)  # raises when a target lies outside the table
    return table


def f0_of(rp, cn):
    """The plan's f0 = 1 / (2 pi k C R') for matched halves."""
    return 1.0 / (2 * math.pi * K * cn * rp)


def isetx_for(f_target, table):
    """ISETX (A) for f_target from a table (isetx_ua, rp, cn), interpolated in log ISETX against
    log f0 between the two points that bracket it."""
    table_ua, rp, cn = table
    if not len(table_ua) == len(rp) == len(cn) >= 2:
        raise SimError("the table needs two or more points of equal length")
    f = [f0_of(r, c) for r, c in zip(rp, cn)]
    if any(not b > a for a, b in zip(f, f[1:])):
        raise SimError(f"the table's f0 does not rise with ISETX: {[round(x / 1e6, 4) for x in f]} MHz")
    if not f[0] <= f_target <= f[-1]:
        raise SimError(f"{f_target / 1e6:.3g} MHz lies outside the table's {f[0] / 1e6:.3g} to {f[-1] / 1e6:.3g} MHz")
    for j in range(1, len(f)):
        if f[j] >= f_target:
            a = (math.log(f_target) - math.log(f[j - 1])) / (math.log(f[j]) - math.log(f[j - 1]))
            lo, hi = math.log(table_ua[j - 1]), math.log(table_ua[j])
            return 1e-6 * math.exp(lo + a * (hi - lo))
    raise SimError("no table interval holds the target")


# What a whole-circuit run writes: name -> ngspice vector. The supply currents are the branch
# currents of jq_bench's ideal rails (positive into the rail's + terminal, so negated).
PROBES = {"out_i": "v(out_i)", "out_q": "v(out_q)", "vcmo": "v(vcmo)"}
SUPPLY = {"ia_vdda": "v.xb.vsa#branch", "ia_vddd": "v.xb.vsd#branch"}
# The gain cell's two currents, read from the devices that carry them (schematic names):
# I_SETB of half A is the drain current of jq_vi's output MA1; I_A/4 of half A is the drain
# current of the DCC-CFA's IAO cascode MNCA1 (the replica copy into the detector).
B_PROBES = {"isetb_a": "@n.xb.xtop.xcore.xvi.xma1.nsg13_hv_pmos[ids]",
            "ia4_a": "@n.xb.xtop.xcore.xa.xmnca1.nsg13_hv_nmos[ids]"}
B_RANGE = (0.2, 2.5)  # the gain cell's range in the plan (architecture 5.4)


def steady_b(d, t0):
    """B = I_SETB / I_A of half A, from the means after t0 of a run with the B_PROBES; returns
    (B, 1.0 if B lies inside B_RANGE else 0.0)."""
    keep = d["time"] >= t0
    if keep.sum() < 16:
        raise SimError("too few points for the steady B")
    isetb = float(d["isetb_a"][keep].mean())
    ia = 4.0 * float(d["ia4_a"][keep].mean())
    if not (isetb > 0 and ia > 0):
        raise SimError(f"I_SETB {isetb:.3g} A and I_A {ia:.3g} A must both be positive")
    b = isetb / ia
    return b, 1.0 if B_RANGE[0] <= b <= B_RANGE[1] else 0.0


def oscillator(name, t_stop_us, isetx, probes=PROBES, params="", extra="", core=None):
    """One whole-circuit run from power-up (jq_bench around jq_top: rails ramp over 1 us, EN at
    2 us unless params say otherwise) with ISETX = isetx; returns the probes' waveforms on a
    10 ns grid as a dict (measure.read_wrdata). core: see deck_head."""
    vecs = " ".join(probes.values())
    text = deck_head(f"{name}: whole circuit from EN, ISETX = {isetx * 1e6:.4g} uA", core=core,
                     method=integ()[0]) + f"""
xb out_i out_q vcmo ready fault vdda jq_bench isetx={isetx} {params}
{extra}
.control
set num_threads=1
save {vecs}
tran 10n {t_stop_us}u 0 {integ()[1]} uic
linearize {vecs}
wrdata {name}.txt {vecs}
.endc
.end
"""
    run(name, text)
    return measure.read_wrdata(os.path.join(run_dir(), name + ".txt"), list(probes))


def power_w(d, t0):
    """Mean power from VDDA and VDDD after t0, from a run with the SUPPLY probes."""
    t = d["time"]
    keep = t >= t0
    if keep.sum() < 16:
        raise SimError("too few points for the power window")
    vdd = float(env("SIGNOFF_VDD"))
    vddd = float(env("SIGNOFF_VDDD"))
    p = -(vdd * d["ia_vdda"][keep] + vddd * d["ia_vddd"][keep])
    return float(p.mean())


def emit(name, value):
    measure.emit(name, value)


def emit_cpu():
    """Print the CPU seconds (user + sys) of this bench's ngspice runs so far, as cpu_s: the
    per-bench split of CI's CPU time (design review FC-6)."""
    t = os.times()
    emit("cpu_s", t.children_user + t.children_system)
