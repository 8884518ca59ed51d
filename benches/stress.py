"""stress: the largest voltage across two terminals of every MOS device of the whole circuit (design
review DR-7, FC-7; architecture 5.9: no device over 3.3 V at VDDA = 3.6 V), over the power-up (the
rails ramp from 0 to the corner's supply in 1 us), the bias start, the kick and the start of the
oscillation at 1 MHz: 40 us from power-up. The device list and each device's d, g, s, b nets come
from ngspice's own expanded listing of the same deck; the run saves those nets. Prints the
largest |Vgs|, |Vgd|, |Vds|, |Vbs| over all devices (vmax_v, the project row, at ff_hot), each
kind's largest with its device, and the largest |Vgb| and |Vdb| for information."""

import os
import re

import numpy as np

import jqsim

F = 1.0e6
T_STOP_US = 40.0
ROW_PAIRS = ("gs", "gd", "ds", "bs")
INFO_PAIRS = ("gb", "db")

# an OSDI MOS instance in the expanded listing: 'NNN : n.<path>.nsg13_hv_?mos d g s b <model> ...'
DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_(?:hv|lv)_[np]mos\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+", re.M)


def read_raw(path):
    """ngspice's binary raw file of one real transient: (names, data[npoints, nvars])."""
    with open(path, "rb") as fh:
        blob = fh.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise jqsim.SimError(f"{path}: no binary section")
    head = blob[:marker].decode("latin-1")
    found = re.search(r"No\. Variables:\s*(\d+)", head), re.search(r"No\. Points:\s*(\d+)", head)
    if not all(found):
        raise jqsim.SimError(f"{path}: no variable or point count")
    nvars, npts = int(found[0].group(1)), int(found[1].group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1], re.M)
    if len(names) != nvars:
        raise jqsim.SimError(f"{path}: {len(names)} variable names for {nvars} variables")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size < nvars * npts:
        raise jqsim.SimError(f"{path}: shorter than its header says")
    return [n.lower() for n in names], data[:nvars * npts].reshape(npts, nvars)


def devices(listing):
    """{device path: (d, g, s, b)} from an expanded listing; raises when it holds no MOS."""
    found = {m.group(1): tuple(x.lower() for x in m.group(2, 3, 4, 5)) for m in DEVICE.finditer(listing)}
    if len(found) < 50:
        raise jqsim.SimError(f"the expanded listing names {len(found)} MOS devices; the whole circuit has hundreds")
    return found


def largest(devs, names, data):
    """{pair: (largest |V| over time and devices, device, time)} for every terminal pair (the
    first column of data is time)."""
    col = {n: i for i, n in enumerate(names)}
    gnd = np.zeros(data.shape[0])

    def v(node):
        if node in ("0", "gnd"):
            return gnd
        key = f"v({node})" if f"v({node})" in col else node
        if key not in col:
            raise jqsim.SimError(f"node {node} is not in the saved waveforms")
        return data[:, col[key]]

    best = {p: (0.0, "", 0.0) for p in ROW_PAIRS + INFO_PAIRS}
    for dev, (d, g, s, b) in devs.items():
        term = {"d": v(d), "g": v(g), "s": v(s), "b": v(b)}
        for p in best:
            mag = np.abs(term[p[0]] - term[p[1]])
            k = int(np.argmax(mag))
            if mag[k] > best[p][0]:
                best[p] = (float(mag[k]), dev, float(data[k, 0]))
    return best


def main():
    isetx = jqsim.isetx_for(F, jqsim.tuning_table([F]))
    head = jqsim.deck_head(f"stress: whole circuit from power-up, ISETX = {isetx * 1e6:.4g} uA",
                           method=jqsim.integ()[0])
    inst = f"xb out_i out_q vcmo ready fault vdda jq_bench isetx={isetx} t_en=2u\n"
    # step 1: the expanded listing alone (no analysis) names every device and its nets
    jqsim.run("stress_listing", head + inst + """.control
set num_threads=1
listing expand > stress_listing.txt
quit 0
.endc
.end
""")
    d = jqsim.run_dir()
    with open(os.path.join(d, "stress_listing.txt")) as fh:
        devs = devices(fh.read())
    nets = sorted({n for terms in devs.values() for n in terms if n not in ("0", "gnd")})
    # step 2: the run, saving only those nets (the devices' inner nodes and currents stay out)
    saves = "\n".join("save " + " ".join(nets[i:i + 40]) for i in range(0, len(nets), 40))
    jqsim.run("stress", head + inst + f""".control
set num_threads=1
{saves}
tran 10n {T_STOP_US}u 0 {jqsim.integ()[1]} uic
write stress.raw
.endc
.end
""")
    raw = os.path.join(d, "stress.raw")
    names, data = read_raw(raw)
    os.remove(raw)  # hundreds of MB; the figures below are what the bench keeps
    best = largest(devs, names, data)
    jqsim.emit("devices", len(devs))
    for p in ROW_PAIRS + INFO_PAIRS:
        jqsim.emit(f"v{p}_max_v", best[p][0])
        print(f"* largest |V{p}|: {best[p][0]:.3f} V at {best[p][1]}, {1e6 * best[p][2]:.3f} us")
    jqsim.emit("vmax_v", max(best[p][0] for p in ROW_PAIRS))

    jqsim.emit_cpu()


if __name__ == "__main__":
    main()
