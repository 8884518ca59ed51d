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
2026-12-24 (the last run before this table): every block as its schematic netlist (no block is
drawn yet), the logic as RTL under d_cosim. Verdict **SIGNOFF FAIL** before the open items went
into signoff/pending (16 of 47 rows met); with them listed, the expected verdict is SIGNOFF OPEN.
Nothing here is signed off. Worst corner in brackets where a row is judged at all three.

| Row (specification) | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| main_tt: steady quadrature at 1 MHz | osc_ok = 1 | 1 (0.996 MHz, 421/418 mV, 0.55 deg, THD 0.83 %, READY) | | | yes |
| main_every_corner | osc_ok = 1 | 1 | no value: the kick decays, start after the time-out | 1 (0.963 MHz, 398/394 mV) | no |
| tune_low (ISETX 1 uA) / tune_high (100 uA) | <= 0.5 / >= 2 MHz | no value: no settled oscillation at 1 uA in 100 us | same | same | no |
| phase_2mhz | <= 3 deg | 1.46 | 1.25 | 1.66 | yes |
| phase / match at 2 MHz, 10 mismatch samples | <= 3 deg / <= 5 % | 0.14 to 3.68 deg, 1.1 to 6.4 %; one sample stopped at the bias start | | | no |
| amp_i, amp_q (0.5, 1, 2 MHz) | 340 to 460 mV | 412/411, 418/415, 423/414 | 370/358, 602/602, 408/404 | 359/357, 397/393, 403/394 | no (ss_cold 1 MHz) |
| amp_flat | <= 10 % | 2.6 | 53.8 | 11.6 | no |
| amp_match | <= 5 % | 1.97 | 3.40 | 2.37 | yes |
| thd 0.5 / 1 / 2 MHz | <= 2 % | 3.82 / 0.82 / 1.78 | 3.01 / 13.2 / 4.10 | 1.67 / 0.70 / 1.70 | no |
| thd_stretch (stretch) | <= 1 % | 3.82 | | | no |
| supply_sideband (1 MHz, 20 mV at 100 kHz) | <= -40 dBc | -29.8 | -24.2 | -25.6 | no |
| startup_0p5mhz | <= 100 us | no value: the loop rings at 0.5 MHz | no value | 121 | no |
| agc_stable (+10 % AREF step) | <= 25 % | 427 (0.5 MHz), 71 (2 MHz) | 19.5, then no value | 207, 38 | no |
| feedback_stable (VCM, VCMO buffers) | >= 45 deg | 61.6 | 65.7 | 58.3 | yes |
| power_tt (2 MHz) | <= 3 mW | 1.99 | | | yes |
| model, ctrl, flow rows | | not built | | | no |

Project rows (block benches, same run): DCC-CFA R' at 1, 10, 100 uA, HD3 at 0.5 and 2 MHz and
the X stage's saturation margins are met at every corner; its X-to-Z phase at 2 MHz (0.79 deg at
tt, 3.05 at ff_hot against 1.5) and B accuracy (3.6 % at tt, 7.8 % at ff_hot against 5) are not.
The detector's mean/peak is 0.984 to 1.029 (two ff_hot points over 1.02). The comparator's
thresholds are 0.899 and 1.099 of AREF, the level shifters' largest device voltage 3.25 V. The
amplitude loop's phase margin with its linear stand-in is 42.1 deg at tt (39.5 to 44.5 over the
corners, against 45). The start at 0.5 MHz with CLK at 5 MHz gives no settled envelope; with CLK
at 20 MHz it takes 121 us and READY does not come.

What stands: the whole circuit oscillates in quadrature from EN through the logic at every corner
at 0.5, 1 and 2 MHz (sweep), and main's steady state with READY holds at 1 MHz at tt and ff_hot. What does not: the
amplitude loop rings at 0.5 MHz, the preset lies below the holding current at the low-frequency
and cold ends, and the supply tone shows through the amplitude loop (signoff/pending gives each
item's reason; doc/design_notes.rst the failures and what was tried).

CPU: the whole circuit takes about 3.0 CPU seconds per simulated microsecond at tt, 1 MHz (main,
302 s for 102 us, one thread). The sign-off run took 4662 s of wall time on 8 cores (532 CPU
minutes); per bench, summed over its runs: quad2m 8230 s (13 runs), sweep 5384 s, agc 4960 s,
psrr 3964 s, tune 3055 s, startup 2582 s, main 1553 s, startup_20 909 s, startup_5 851 s, the
block benches 1123 s together.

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
