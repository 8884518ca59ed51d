"""psrr_split: the supply tone's AM and FM at 1 MHz, split by the block whose supply carries it
(design review FC-5). A diagnostic, not a sign-off bench: `signoff sim benches/diag.toml psrr_split
--corner tt` (make psrr-split). Each run puts the 20 mV, 100 kHz tone on the VDDA pin of one group
of jq_core's blocks only (a source in series with that group's supply, in an edited copy of
jq_core made at run time), the rest on the clean VDDA; one more run puts it on every group. From
each run's two sidebands: the AM index M and the phase modulation P as complex numbers
(measure.am_pm), which add over the groups; the FM deviation is |P| x 100 kHz. Prints, per
group, m and b and their phases, the AM per volt and the FM per volt, the worse sideband alone;
then the sum of the groups against the all-groups run."""

import cmath
import math
import os

import jqsim

F, FM, TONE = 1.0e6, 100e3, 0.02
T_SETTLE_US, T_WIN_US = 90.0, 100.0
GROUPS = {
    "dcc": ["xa", "xb"],
    "vcm": ["xvcm"],
    "bias": ["xbias"],
    "kick": ["xnet"],
    "agc": ["xpk", "xota", "xvi", "xcmp"],
    "ls": ["xlsu_osc", "xlsu_kick", "xlsu_agc", "xlsd_lo", "xlsd_hi"],
}


def core_with_tone(core, instances):
    """jq_core's text with the VDDA pin of the named instances on vdda_t = VDDA + the tone."""
    out, hit = [], set()
    for line in core.splitlines():
        words = line.split()
        if words and words[0].lower() in instances:
            if len(words) < 2 or words[1] != "VDDA":
                raise jqsim.SimError(f"{words[0]}: its first pin is not VDDA")
            line = line.replace(" VDDA ", " vdda_t ", 1)
            hit.add(words[0].lower())
        elif line.lower().startswith(".ends jq_core"):
            out.append(f"vsplit_tone vdda_t VDDA dc 0 sin(0 {TONE} {FM:g} 0 0 0)")
        out.append(line)
    missing = set(instances) - hit
    if missing:
        raise jqsim.SimError(f"not in jq_core: {sorted(missing)}")
    return "\n".join(out) + "\n"


def main():
    with open(os.path.join(jqsim.ROOT, "spice", "jq_core.spice")) as fh:
        core = fh.read()
    isetx = jqsim.isetx_for(F, jqsim.tuning_table([F]))
    shares, failed = {}, []
    for group, insts in list(GROUPS.items()) + [("all", sum(GROUPS.values(), []))]:
        try:
            d = jqsim.oscillator(f"split_{group}", T_SETTLE_US + T_WIN_US, isetx, core=core_with_tone(core, insts))
        except jqsim.SimError as exc:
            # one stopped run leaves the others' shares readable; the bench still fails at the end
            print(f"* {group}: {exc}")
            failed.append(group)
            continue
        t = d["time"]
        t0 = t[-1] - T_WIN_US * 1e-6
        worst_m, worst_p, worst_sb = 0, 0, -1e9
        for out in ("out_i", "out_q"):
            tw, vw = jqsim.measure.window(t, d[out] - d["vcmo"], t0, t[-1])
            f0 = jqsim.measure.frequency(tw, vw)
            m, p = jqsim.measure.am_pm(tw, vw, f0, FM)
            sb = jqsim.measure.sideband_dbc(tw, vw, f0, FM)
            if sb > worst_sb:
                worst_m, worst_p, worst_sb = m, p, sb
        shares[group] = (worst_m, worst_p)
        jqsim.emit(f"{group}_am_pct", 100 * abs(worst_m))
        jqsim.emit(f"{group}_am_deg", math.degrees(cmath.phase(worst_m)))
        jqsim.emit(f"{group}_pm_mrad", 1e3 * abs(worst_p))
        jqsim.emit(f"{group}_pm_deg", math.degrees(cmath.phase(worst_p)))
        jqsim.emit(f"{group}_am_per_v", abs(worst_m) / TONE)
        jqsim.emit(f"{group}_fm_pct_per_v", 100 * abs(worst_p) * FM / f0 / TONE)
        jqsim.emit(f"{group}_sideband_dbc", worst_sb)
    if all(g in shares for g in GROUPS):
        m_sum = sum(shares[g][0] for g in GROUPS)
        p_sum = sum(shares[g][1] for g in GROUPS)
        jqsim.emit("sum_am_pct", 100 * abs(m_sum))
        jqsim.emit("sum_pm_mrad", 1e3 * abs(p_sum))
        jqsim.emit("sum_sideband_dbc", 20 * math.log10(max(abs(m_sum + p_sum), abs(m_sum - p_sum)) / 2))
    jqsim.emit_cpu()
    if failed:
        raise jqsim.SimError(f"runs that stopped: {', '.join(failed)}")


if __name__ == "__main__":
    main()
