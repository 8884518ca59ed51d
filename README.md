# Juniper-quad

Juniper-quad is transistor-level analog IP on IHP SG13G2: an electronically tuned quadrature sine
source, 0.5 to 2 MHz at 400 mV peak, that excites and demodulates a sensor chip's impedance front
end. Two double current controlled CFAs (DCC-CFA) form a lossless-integrator loop; an amplitude
loop (full-wave MOS peak detector, folded-cascode OTA) steers their current gain B. Supply 3.0 to
3.6 V, -20 to 85 C, sg13_hv MOS only, the kit's rppd and rhigh resistors (rhigh in jq_pkdet and
jq_agc_ota) and cmim capacitors.

## Block diagram

```
 VCM ──R1──X_A                                         VCM ──R1──X_B
        ┌──────────────┐                                      ┌──────────────┐
 tapQ ──┤Y_A  DCC-CFA A │ ZN_A (-Ix_A) ──► N1 ◄── ZB_B (+B Ix_B)┤Y_B  DCC-CFA B │◄── tapI
        │              │ ZB_A (+B Ix_A) ──► N2 ◄── ZP_B (+Ix_B) │              │
        │ W_A=N1   O_A ├──► OUT_I                     OUT_Q ◄──┤ O_B   W_B=N2 │
        └──────────────┘                                      └──────────────┘
 N1 ── C1 (5 pF cmim) to VSS;  N1 ── R3a ── tapI ── R3b ── VCM   (R3 = 47 kohm, R3a:R3b = 7:1)
 N2 ── C2 (5 pF cmim) to VSS;  N2 ── R3a ── tapQ ── R3b ── VCM
 KICK: N1 held at VCM + 50 mV, N2 at VCM, released together

 OUT_I, OUT_Q ─► jq_pkdet (one hold, four half-waves, discharge ∝ f0) ─► VPK
 VPK, AREF ─► jq_agc_ota (folded cascode, C_AGC + R_Z) ─► VC ─► jq_vi ─► I_SETB of A and B
 I_A/4 of B (its replica copy) ─► jq_vi: the preset 1.167 IB - 0.175 I_A while AGC_RUN is low
 VPK, AREF ─► jq_cmp ─► AMP_LO (0.9 AREF), AMP_HI (1.1 AREF) ─► jq_ls_dn ─► jq_ctrl
 EN, CLK, RST_N ─► jq_ctrl (1.2 V RTL) ─► jq_ls_up ─► OSC_EN, KICK, AGC_RUN ;  READY, FAULT
 IBIAS ─► jq_bias ;  ISETX1 ─► R_X of A ;  ISETX2 ─► R_X of B ;  jq_vcm ─► VCM, VCMO, VKICK

 f0 = 1 / (2 pi k C R'),  R' = R1 + R_X (set by ISETX),  oscillation at B = k R'/R3 - tan(Phi/2)
```

## Results

Run: `signoff run signoff/juniper_quad.toml` from `.ci/run` on a clean clone with an empty HOME,
of commit e5659b8 (2026-12-24), repeated on clean clones of 385245e (2026-12-24) and 60cf704
(2026-12-25). The circuit is the same in all three. In the run of 60cf704, every row's worst
figure and every sweep figure at tt and ff_hot came out as below. Every block runs as its
schematic netlist (no block is drawn yet), the logic as RTL under d_cosim. Verdict of the runs
of 385245e and 60cf704: **SIGNOFF OPEN**, 16 of 55 rows met, every row that failed standing in
signoff/pending. Nothing here is signed off. The run of 60cf704 took 3184 s of wall time and
411.6 CPU minutes on 8 cores. Worst corner in brackets where a row is judged at all three.

Load: every row is measured with each output, OUT_I and OUT_Q, loaded by 5 pF parallel 50 kohm
to VCMO (READY and FAULT 10 fF each), the stated load of the benches' common fixture
(benches/jq_bench.spice); the figures hold for that load. A heavier load is outside the rows:
with 10 pF parallel 10 kohm on each output, THD at 2 MHz fails its 2 % row at tt and at ff_hot.

| Row (specification) | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| main_tt: steady quadrature at 1 MHz | osc_ok = 1 | 1 (0.959 MHz for 1 MHz, 0.53 deg, match 0.83 %, THD 0.81 %, READY) | | | yes |
| main_every_corner | osc_ok = 1 | 1 | no value: OUT_I and OUT_Q at different frequencies in the last 20 us (not settled) | 1 (0.955 MHz, THD 0.70 %) | no |
| tune_low / tune_high (ISETX 1 / 100 uA, -20 and 85 C) | <= 0.5 / >= 2 MHz | no value at either end of temperature: no settled oscillation at 1 uA in 100 us | same | same | no |
| phase_2mhz | <= 3 deg | 1.47 | 1.25 | 1.66 | yes |
| phase / match at 2 MHz, 10 mismatch samples | <= 3 deg / <= 5 % | two samples stopped (timestep too small); see signoff/pending | | | no |
| amp_i, amp_q (0.5, 1, 2 MHz) | 340 to 460 mV | failing at 0.5 MHz: the amplitude does not settle there; 418/415, 422/414 at 1 and 2 MHz | no value (0.5 MHz not settled) | 392/390, 397/393, 403/394 (a) | no |
| amp_flat | <= 10 % | failing: the amplitude does not settle at 0.5 MHz | no value | 2.9 (a) | no |
| amp_match | <= 5 % | failing at 0.5 MHz: the amplitude does not settle there; 0.81, 1.96 at 1 and 2 MHz | no value | 2.36 (a) | no |
| thd 0.5 / 1 / 2 MHz | <= 2 % | 4.07 / 0.82 / 1.76 | no value | 2.14 / 0.70 / 1.69 | no |
| thd_stretch (stretch) | <= 1 % | 4.07 | | | no |
| supply_sideband (1 MHz, 20 mV at 100 kHz) | <= -40 dBc | -29.8 | -24.2 | -25.6 | no |
| startup_0p5mhz | <= 100 us | no value: the loop rings at 0.5 MHz | no value | no value | no |
| agc_stable (+10 % AREF step) | <= 25 % | 470 (0.5 MHz), 71 (2 MHz) | 68, then no value | 673, 38 | no |
| feedback_stable (VCM, VCMO buffers) | >= 45 deg | 61.6 | 65.7 | 58.3 | yes |
| power_tt (2 MHz) | <= 3 mW | 1.99 | | | yes |
| model, ctrl, flow rows | | not built | | | no |

(a) The sweep bench runs with CLK 10 MHz, and these ff_hot figures, which include the 0.5 MHz
point, were read at that clock. With CLK 20 MHz the 0.5 MHz point fails at ff_hot too: READY
never rises.

Project rows, same run: DCC-CFA R' at 1, 10, 100 uA, HD3 and saturation margins met at every
corner; X-to-Z phase (3.05 deg at ff_hot against 1.5) and B accuracy (7.8 % at ff_hot against 5)
not. Detector mean/peak at 0.4 V 0.984 to 1.029 (two ff_hot points over 1.02); at 1.0 V peak
0.52 to 0.62 (the first cut saturates; the rows added for the range are unmet). Comparator
thresholds and the level shifters' largest device voltage (3.25 V) met; the planted circuit fault
(ls_stop_diode_gate) caught. Device voltages over power-up and start (stress): 3.40 V at tt, 3.05
at ss_cold, 3.76 at ff_hot against 3.3, at the bias start. The amplitude loop's plant (plant,
I_SETB held): envelope pole +7.2e5 /s at 0.5 MHz, +2.4e5 at 1 MHz and -1.2e5 at 2 MHz at tt
(+6.9e5, +2.7e5, -1.5e5 at ss_cold; no value at ff_hot) against +2e4 at 0.5 MHz; holding current
7.55, 6.97, 5.91 uA at tt. Block mismatch (mism, 30 samples at tt): outside +-5 % and +-3 deg
(doc/mismatch.rst). The linear stand-in of the amplitude loop gives 39.5 to 44.5 deg against 45.

What stands: the whole circuit oscillates from EN through the logic at the three sign-off
corners (tt, ss_cold, ff_hot), steady and in quadrature at 1 MHz at tt and ff_hot (main met),
not settled at ss_cold. At two crossings of the specification's ranges, ss_cold_rc_low and
ff_hot_3v0 (benches/diag.toml), it fails at 2 MHz: no steady oscillation, and READY never rises
(signoff/pending: range_crossings). What does not: the core's expansion makes the envelope
unstable on its own at 0.5 and 1 MHz (plant), the amplitude loop rings there, VCM's divider of
VDDA lets the supply tone in (doc/supply_split.rst), and the halves' B and ZN/ZP gains are not
matched well enough (doc/mismatch.rst). A candidate DCC-CFA with an X-stage linearizer
(the cell xschem/jq_xlin, to be placed in jq_dcc_cfa; not yet in jq_core) makes the plant stable (envelope pole -1.2e5 /s at
0.5 MHz at tt and ss_cold, plant bench runs of commit 87d0b54, doc/amplitude_loop.rst); with it
in the core the start overshot to the clipping level and main_tt was missed, so the loop is to be
redesigned for it first. signoff/pending gives each open item's reason; doc/design_notes.rst the
failures and what was tried.

CPU (run of 60cf704, from each command bench's cpu_s, seconds a run, over the runs that printed
it; a run that stopped with an error prints none): sweep 1167 to 1193, agc 1130 to 1195, psrr 715
to 797, quad2m 381 to 599 (11 runs), plant 434 to 485, main 392 to 538, stress 251 to 446, loops
68 to 76. The total of 411.6 CPU minutes is over the 130 set for the schematic's benches
(signoff/pending: ci_cpu_budget).

## Enable, reset and power-on order

EN, RST_N and CLK are 1.2 V logic inputs on VDDD (CLK 10 MHz, 5 to 20 MHz). RST_N low resets the
logic, jq_ctrl. With RST_N high, EN high starts its sequence: OSC_EN (bias on) and KICK, then the
grow phase on the preset, then AGC_RUN hands I_SETB to the amplitude loop; READY rises once the
detected amplitude has stayed within 0.9 to 1.1 AREF for 256 CLK cycles. FAULT rises when READY
has not come 2048 cycles after AGC_RUN, or the amplitude leaves that window for 64 cycles after
READY (the logic then kicks again), and when the amplitude has not reached 0.9 AREF 640 cycles
into the grow phase (AGC_RUN rises all the same). EN low stops the oscillator.

Raise EN (or release RST_N) only once VDDA is within 3.0 to 3.6 V. The logic runs on VDDD and
does not wait for VDDA: with EN and RST_N tied to VDDD and VDDA still ramping, the sequence runs
while the analog part is not yet up, the amplitude overshoots when VDDA arrives, READY does not
come and FAULT rises. The project's benches raise EN after the supplies are up.

## Set-up

Already installed on this machine, and what CI uses as it is (versions read on 2026-12-24):
ngspice 45 (with XSPICE's d_cosim and Icarus's libvvp), xschem 3.4.7, Icarus Verilog 13.0,
Python 3.11 with NumPy (2.4.6; `.ci/run` installs NumPy with pip when it is missing), the IHP
SG13G2 kit 0.3.0 under `$PDK_ROOT` (`PDK=ihp-sg13g2`), GNU make, and **signoff** 1.6c, the
project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

    make          # the main job: netlists, then the main bench at tt, printing its figures
    make test     # the project's tests (no kit or simulator needed)

Other targets: `make sim BENCH=sweep CORNER=ss_cold` (one bench at one corner),
`make signoff` (`signoff run` on every configuration in signoff/), `make netlist`. Records kept
outside CI, each writing its file in doc/: `make integ-check` (the whole-circuit benches'
integration against gear with a 2.5 ns step), `make crossings` (each block bench at the
crossings of the specification's ranges), `make psrr-split` (the supply tone's AM and FM by
block, a diagnostic). The leaf schematics in xschem/ are the sources, edited in xschem.
CI is `.ci/run`: it installs what it uses, builds from source, runs `make test`, then
`signoff run` on each configuration, prints `signoff/pending`, and prints its wall and CPU
time.

## Layout of the repository

    xschem/     leaf cells (.sch and .sym), the project's xschemrc
    spice/      jq_core.spice (the loop) and jq_top.spice (the pins and the logic under d_cosim)
    benches/    one deck or command per bench of the sign-off; measure.py; jqsim.py
    rtl/ tb/    jq_ctrl.sv and its sequence bench
    signoff/    juniper_quad.toml, the locked limits it includes, pending
    doc/        design_review.rst, design_notes.rst, architecture_changes.rst
    tests/      tests of the measurement code

## Documents

The specification, the plan of record and the review of the plan are the project's inputs
(*Juniper-quad: specification*, *Juniper-quad architecture*, *Juniper-quad: design review of the
plan*). The changes made to the plan while building are in doc/architecture_changes.rst; the
review table is doc/design_review.rst; each design failure met, with its cause and fix, is in
doc/design_notes.rst.
