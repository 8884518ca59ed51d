"""loops: AC loop gain of every local feedback amplifier with its real load (row feedback_stable):
the VCM buffer (its load: the whole core) and the VCMO buffer (the two outputs' 5 pF || 50 kohm).

The whole core has no DC solution that ngspice finds from scratch (design notes), so the bench
first runs it from power-up (rails ramping over 1 us, uic) with OSC_EN high and KICK high, which
holds N1 and N2 and so the oscillator still, until 15 us; every node's last value becomes a
.nodeset of the second run, which solves the operating point and opens each loop for AC at its
sense pin by a series voltage source (Middlebrook's voltage injection, exact here because the
sense pin is a gate): T = -v(output) / v(sense), one loop at a time."""

import jqsim

CORE = """
vsa VDDA 0 {supply}
vsd VDDD 0 {supply_d}
vbr br 0 {supply}
iib br ibias dc 10u
rib ibias 0 100meg
cib ibias 0 1p
ix1 br isetx1 dc 10u
rx1 isetx1 0 100meg
ix2 br isetx2 dc 10u
rx2 isetx2 0 100meg
var ar 0 dc 0.4
rar ar aref 1k
* logic levels at the shifters' 1.2 V inputs: OSC_EN and KICK high, AGC_RUN low
vosc osc_en_d 0 {logic}
vkick kick_d 0 {logic}
vagc agc_run_d 0 dc 0
xcore VDDA 0 VDDD ibias isetx1 isetx2 aref osc_en_d kick_d agc_run_d amp_lo_d amp_hi_d
+ out_i out_q vcmo vcmos vcm vcms jq_core
clo amp_lo_d 0 5f
chi amp_hi_d 0 5f
rli out_i vcmo 50k
cli out_i vcmo 5p
rlq out_q vcmo 50k
clq out_q vcmo 5p
"""

# 1. the core from power-up, held by the kick; its last state as nodesets
nodeset = jqsim.nodesets("loops", CORE + """
vinj1 vcms vcm dc 0
vinj2 vcmos vcmo dc 0
""")

# 2. operating point from the nodesets, then the two loop gains
dc = CORE.format(supply="dc {vdd}", supply_d="dc {vddd}", logic="dc {vddd}")
deck2 = jqsim.deck_head("loops, step 2: loop gains of the VCM and VCMO buffers", klu=False) + dc + """
vinj1 vcms vcm dc 0 ac 0
vinj2 vcmos vcmo dc 0 ac 0
""" + nodeset + """
* a 1e12 ohm shunt from every node to ground (1 pA/V, far below any bias current here): without
* it the operating point from the nodesets does not converge at ss_cold (design notes)
.options rshunt=1e12
.control
set num_threads=1
op
print v(vcm) v(vcmo) v(vcms)
alter vinj1 acmag = 1
ac dec 40 1k 1g
let t1 = -v(vcm) / v(vcms)
let lg1 = db(t1)
let ph1 = 180 + 180 / pi * cph(t1)
meas ac fc_vcm_hz when lg1=0 fall=1
meas ac pm_vcm_deg find ph1 when lg1=0 fall=1
alter vinj1 acmag = 0
alter vinj2 acmag = 1
ac dec 40 1k 1g
let t2 = -v(vcmo) / v(vcmos)
let lg2 = db(t2)
let ph2 = 180 + 180 / pi * cph(t2)
meas ac fc_vcmo_hz when lg2=0 fall=1
meas ac pm_vcmo_deg find ph2 when lg2=0 fall=1
.endc
.end
"""
log = jqsim.run("loops_ac", deck2)
v = jqsim.values(log, ["fc_vcm_hz", "pm_vcm_deg", "fc_vcmo_hz", "pm_vcmo_deg"])
op = jqsim.values(log, ["v(vcm)", "v(vcmo)"])
vdd = float(jqsim.env("SIGNOFF_VDD"))
if not 0.3 * vdd < op["v(vcm)"] < 0.7 * vdd:
    raise jqsim.SimError(f"the operating point is not the core's: VCM = {op['v(vcm)']:.3f} V")
jqsim.emit("vcm_v", op["v(vcm)"])
jqsim.emit("fc_vcm_mhz", v["fc_vcm_hz"] / 1e6)
jqsim.emit("pm_vcm_deg", v["pm_vcm_deg"])
jqsim.emit("fc_vcmo_mhz", v["fc_vcmo_hz"] / 1e6)
jqsim.emit("pm_vcmo_deg", v["pm_vcmo_deg"])
jqsim.emit("pm_min_deg", min(v["pm_vcm_deg"], v["pm_vcmo_deg"]))
jqsim.emit_cpu()
