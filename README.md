# Juniper-quad

Juniper-quad is transistor-level analog IP on IHP SG13G2: an electronically tuned quadrature sine
source, 0.5 to 2 MHz at 400 mV peak, that excites and demodulates a sensor chip's impedance front
end. Two double current controlled CFAs (DCC-CFA) form a lossless-integrator loop; an amplitude
loop (full-wave MOS peak detector, folded-cascode OTA) steers their current gain B. Supply 3.0 to
3.6 V, -20 to 85 C, sg13_hv MOS only, the kit's rppd resistors and cmim capacitors.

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
 VPK, AREF ─► jq_cmp ─► AMP_LO (0.9 AREF), AMP_HI (1.1 AREF) ─► jq_ls_dn ─► jq_ctrl
 EN, CLK, RST_N ─► jq_ctrl (1.2 V RTL) ─► jq_ls_up ─► OSC_EN, KICK, AGC_RUN ;  READY, FAULT
 IBIAS ─► jq_bias ;  ISETX1 ─► R_X of A ;  ISETX2 ─► R_X of B ;  jq_vcm ─► VCM, VCMO, VKICK

 f0 = 1 / (2 pi k C R'),  R' = R1 + R_X (set by ISETX),  oscillation at B = k R'/R3 - tan(Phi/2)
```

## Results

RESULTS_TABLE

## Set-up

Needed on the machine: ngspice 45 (with d_cosim and Icarus's libvvp), xschem, Icarus Verilog,
Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the project's
sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

    make          # the main job: netlists, then the main bench at tt, printing its figures
    make test     # the project's tests

Other targets: `make sim BENCH=sweep CORNER=ss_cold` (one bench at one corner),
`make signoff` (`signoff run` on every configuration in signoff/), `make netlist`, `make gen`
(rewrites the generated leaf cells, all but jq_kick, from their sources in xschem/gen/; a test
checks that the committed cells are what their sources give).
CI is `.ci/run`: it installs what it uses, builds from source, runs `make test`, then
`signoff run` on each configuration and prints `signoff/pending`.

## Layout of the repository

    xschem/     leaf cells (.sch and .sym), the project's xschemrc; gen/ their generators and sources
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
