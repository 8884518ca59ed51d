Design notes
============

Each design failure met while building the first cut, with its cause and its fix. Block by
block; the whole circuit last. "Seen in" names the run that showed it.

jq_pkdet
--------
- *DDA thresholds latched at VDDA.* The DDA's output shared a node with the drains of the pair
  that sees VPK, whose sources sit near 1.2 V while the upper threshold is about 2 V. Fix: a
  current-mode hold; the thresholds are matched I_H x R drops on a low-impedance copy of each
  input's mean.
- *Flipped-voltage-follower charging current oscillated (about 30 MHz), then latched.* Its input
  range did not reach the lower threshold (about 1.25 V). Fix: plain NMOS pairs with tails.
- *mean VPK/peak came out 0.80.* The charge current needed (about 0.54 IDIS) exceeded the IDIS/2
  tails. Fix: discharge at IDIS/16 and a hold capacitor four times smaller.
- *mean VPK/peak rose 3 % from 0.5 to 2 MHz.* The reference devices entered moderate inversion
  at 2 MHz. Fix: wider devices and IDIS/4 tails (1.6 % spread now).
- *VPK lagged a growing envelope by about 4 us* (hold slew-limited). Fix: hold capacitor from
  5.6 pF to 0.15 pF (about 1.5 us).
- *NMOS drains at VDDA* would see 3.6 V drain to bulk at ff. Fix: a shared PMOS diode above them.

jq_agc_ota and jq_vi
--------------------
- *OTA output offset of 67 nA* with a current-splitting resistor between the fold nodes: the
  cascodes' DIBL left 0.3 mV across it, more than the signal. Fix: a weak-inversion pair at a
  9 nA tail (about 1 mV offset) plus a boost pair for large errors.
- *Block bench operating point failed* (singular matrix, then a solution with kV on a gate).
  Fix in the bench: a leaky 1 uF envelope integrator, clamp diodes, one nodeset, rshunt=1e12.
- *A parameter in a B-source expression was substituted without parentheses*
  ({1-vpksel}), so the bump run drove VPK to 1.0 V. Fix: parenthesised parameters.
- *Overshoot of 36 % at ff_hot with an rhigh R_Z:* rhigh's spread and -2300 ppm/K moved the zero
  up by half. Fix: rppd R_Z, zero at 8 kHz.
- *jq_vi topped out at 15.6 uA at ss_cold* (body effect, slow rhigh). Fix: 120 kohm rppd
  degeneration and 24u/4u NMOS.
- *A 0.86 % bump in I_SETB at the hand-over:* the main NMOS went from triode to saturation when
  RUN rose. Fix: its current is steered into a dummy diode while RUN is low; the preset switch
  moved to the C_AGC node (through R_Z C it took 18 us).
- *A x5 boost mirror made a relay limit cycle at start-up.* Fix: x1.
- *Preset 1.3 % high* from channel-length modulation at L = 2 um. Fix: L = 4 um (+0.8 %).
- *The loop crawled after the preset: main_tt not met* (whole circuit, tt, 1 MHz, 100 us from
  EN: amplitude 490 mV and drifting 4.8 % over the last 20 us, READY never high). Cause, from
  whole-circuit runs with fixed ideal I_SETB sources in place of jq_vi (scratch): the oscillation
  holds at about 8.1 uA and grows with an e-fold of 1 us at the 10.3 uA preset, so the preset
  was 27 % high, not 20 %; the loop had to move VC by about 150 mV, and the 9 nA weak-inversion
  pair saturated at 70 mV of error (0.3 mV/us into C_AGC). The detector also tops out near
  570 mV of VPK, so a large overshoot is seen as a bounded error. Fix: the preset replica from 7
  to 6 units (0.875 x IB, 1.08 x the holding current at tt, 1 MHz) and the OTA's pair at a 44 nA
  tail, 1u/10u (0.27 uS, linear to about 100 mV); R_Z kept.
- *A limit cycle of about 30 us with R_Z halved* (333 kohm, zero 16 kHz) and the 0.22 to
  0.27 uS pair: the amplitude swung 330 to 610 mV. The peak detector decays slowly when the
  envelope falls, a lag the stand-in plant of the block bench does not have. Fix: R_Z kept at
  667 kohm.
- *A fixed preset cannot serve the tuning range* (scratch whole-circuit runs at tt with fixed
  ideal I_SETB): the current that holds the oscillation is 9.2 to 9.8 uA at 0.47 MHz, about
  8.0 uA at 0.9 MHz and about 6.7 uA at 2 MHz. With 6 replica units (8.75 uA) the kick decayed
  at 0.5 MHz and the start waited for the 64 us time-out; with 7 (10.3 uA) the 1 and 2 MHz starts
  overshot into clipping. Fix (the review's R3-1): jq_vi takes the replica copy I_A/4 of DCC-CFA
  B and sets the preset to 1.167 IB - 0.175 I_A: 9.3 uA at 1 MHz (1.16 times the holding
  current), 10.4 uA at 0.47 MHz and 7.4 uA at 2 MHz (about 1.1 times).
- *The loop still rings at 0.5 MHz* (tt, ISETX 2.77 uA, 132 us): after the start the amplitude
  swings between about 350 and 870 mV with a period near 20 us and never settles; READY does not
  come. Tried, each a whole-circuit run at 0.5 and 1 MHz: the first cut's 9 nA pair (1 MHz then
  crawls: drift 4.9 %), C_AGC doubled with R_Z halved (1 MHz crawls: drift 14.6 %), the boost
  at a quarter (0.5 MHz rings wider, down to 200 mV) and no boost (both crawl). Cause as read
  from the runs: the amplitude clips near 1 V after the hand-over and the detector's output tops
  out near 0.57 V, so a 2.5 times error is seen as 170 mV; when the amplitude falls, the hold
  decays at a current proportional to f0 (DR-5), half as fast at 0.5 MHz as at 1 MHz, and lags, so the loop cuts I_SETB too
  far. Open: a detector with range to the clipping level and a loop that acts on its
  large-signal discharge (review R3-5); the startup, agc and sweep rows at 0.5 MHz stay unmet.
- *'Timestep too small' at 2.373 us, the bias start,* in one variant (the 0.5u/10u pair, ISETX
  2.77 uA, tt), with and without KLU and with a 1e12 ohm shunt; the same run went on with
  reltol 2e-4, abstol 1e-11, a 1 ns step limit or the trap method. The transient at the bias
  start sits at the edge of what the solver takes: a run that fails there voids its bench
  (listed when it happens in the sign-off; not worked round).

jq_bias, jq_vcm, jq_cmp, jq_ls_up, jq_ls_dn
-------------------------------------------
- *jq_cmp's operating point did not converge:* both tap switches off left the inputs floating
  during Newton iterations. Fix: 0.3u/10u keepers (and nodesets in its bench).
- *jq_cmp timestep failures at its IB node:* the first inverters' crowbar current dipped the
  cell's limited rail VH through 36 kohm. Fix: current-starved inverters, 0.3 pF from VH to IB,
  1 pF on VH.
- *jq_cmp's falling threshold 8 mV late:* a large mirror device slowed the output. Fix: 2u/2u.
- *jq_cmp's HI output chattered* on VH dips and input glitches. Fix: starved inverters and
  0.1 pF on the internal inputs.
- *jq_vcm's buffer had positive feedback:* the pair inputs were swapped. Fix: swapped back.
- *jq_vcm's Miller-compensated output impedance was 326 and 1836 ohm.* Fix: current-buffer
  compensation with a wide input pair.
- *jq_vcm oscillated rail to rail at ss_cold* under 50 uA or more of sink and the quadrature
  load, which the small-signal checks did not warn of. Fix: the VCM buffer's PMOS side back to
  Miller compensation, the VCMO branches raised to 4 uA; transient checks at three corners and
  four loads. Seen in the whole circuit too, before the fix: VCM swinging 1.06 to 1.78 V and the
  solver's step falling to 0.3 ns.
- *jq_vcm's string floated to VDDA when off* (3.58 V on a switch). Fix: four PMOS diodes hold it.
- *VKICK collapsed to 0.37 to 0.42 V for 1 to 3 us after OSC_EN* (whole core from power-up, tt):
  VKICK was a resistive tap with a 14.5 kohm source, and the core draws about 100 uA from N1
  through the kick switch while the bias starts. Fix: an NMOS follower (160u/1u) from a reference
  node VCM + 2 uA x 25 kohm, with a matched diode at its gate and an equal 25 kohm from VKICK to
  VCM as its bias, so that Vgs cancels; VKICK - VCM is now set by IB x rppd.
- *The VCM buffer had 43 degrees of margin in the core* (73 in its block bench; loops bench, tt):
  the core loads VCM like about 16 pF at 1 MHz, and a plain 16 pF in the block bench costs only
  4 degrees, so the core's load is not a capacitance alone. Fix: Cc 0.4 to 1.0 pF and the output
  stage 6 to 10 uA, paid for by 30 kohm divider units and a 12 uA VCMO tail (59 degrees at tt,
  64 at ss_cold in the loops bench).
- *VCM undershot to 1.25 V after OSC_EN with 45 kohm divider units:* the reference settled
  slowly. Fix: 30 kohm units.
- *The loops bench found no operating point at ss_cold:* gmin and source stepping failed from
  the nodesets and the run hung. Fix in the bench: a 1e12 ohm shunt on every node.
- *jq_ls_up's static levels were simulator artefacts:* the default gmin (1e-12 S) swamped the
  pA leakages that set them. Fix in its bench: gmin=1e-15.
- *jq_ls_up slow at ss_cold* (X rise 95 ns, OUTB stuck at 1.5 V): a VDDD cascode limited the
  pull-up's gate. Fix: a three-diode clamp, reordered devices, a wider latch.
- *jq_ls_up overstress:* 3.5 V on the hold diodes in transients, and 3.43 V on OUT at ff_hot with
  light loads. Fix: reordered holder, a 24 fF bootstrap capacitor, larger clamp diodes, and a
  1.9 pF minimum load inside the cell.

Whole circuit
-------------
- *No operating point:* gmin and source stepping failed and the transient operating point
  stopped with 'timestep too small', every node NaN (tt, all blocks). Fix: every whole-circuit
  bench starts at power-up, the rails ramping from 0 over 1 us with uic, as a real start does;
  no bench needs a DC solution of the whole circuit but loops, which breaks the loops first.
- *'Timestep too small' at the logic's first output edge* (2.35 us, node osc_en_d), with the
  bridge into the output buffer cells ramping in 1 ns. Fix: the bridge ramps in 10 ns into the
  buffer cell, which makes the real edge.
- *'Time reversal in Icarus Shim VPI'* at the kick's release: d_cosim cannot undo a step, and the
  solver's step after the logic's output edge was cut back before the edge. A CLK brought in as
  an analog pin with 1 ns edges cured it but made five times the time points (21 s a simulated
  us). Fix: CLK stays in the event domain and the logic's outputs leave 20 ns after the edge
  (d_cosim delay), with a 5 ns maximum step, so that the step after an edge holds no analog
  change.
- *The kick held N1 80 mV off VKICK:* 2u/0.5u transmission gates against the Z outputs' offset
  currents. Fix: 10u/0.5u PMOS and 4u/0.6u NMOS (N1 within 3 mV, N2 within 5 mV at tt).
- *'Timestep too small' after a singular matrix at a resistor's inner node* (R1 of half A at
  2.37 us, just after the bias starts, ISETX = 100 uA; a divider resistor of half B at 18 us in a
  run that clipped hard; tt): both with ngspice's KLU solver, which the kit's own .spiceinit
  leaves off. The same 100 uA run went on with the default solver. Fix: the benches use the
  default solver (KLU had saved about 13 % of the time).
- *Every command bench ran with the logic dead* (first whole sign-off run: the outputs stayed
  at VCM, I_SETB and I_A at zero, in sweep, quad2m and the rest): their decks .included
  jq_top.spice, whose d_cosim names the logic's build by $ROOT, and only the deck's own text had
  $ROOT replaced. ngspice warned ('mismatched XSPICE/co-simulator input counts: 5/0') and ran on.
  Fix: the benches copy the project's levels into the deck, and a d_cosim warning fails the run.
  The main bench (a plain deck, whose includes the sign-off copies in) was not affected.
- *The tuning table's operating points failed or crawled at ff_hot* ('Transient op failed,
  timestep too small' in one run, minutes a point in another): Newton from the nodesets and gmin
  stepping failed at every ISETX. Fix in the bench: a 1e12 ohm shunt, no plain Newton start
  (noopiter) and eight table points; about 4 minutes at ff_hot.
- *No frequency at ISETX = 1 uA* (tune, every corner and temperature, 100 us with CLK 20 MHz):
  at 1 uA the preset lies below the holding current, the kick decays, and the oscillation that
  the time-out's hand-over grows has only one or two whole cycles, or unequal ones, in the last
  20 us. Open, with the preset's constant term (review R4-1).
- *'Timestep too small' at 2.373 us in two of ten mismatch samples of quad2m at tt* (sign-off
  run): the logic's OSC_EN and KICK leave their dac bridges together and cross the kit buffer
  cells' thresholds there (the fastest nodes in the last accepted steps were the two buffer
  inputs, 0.12 V/ns), and both level shifters fire at once while the bias starts. The same
  stop came in sweep's 0.5 MHz run at tt. Each passed with a 40 ns bridge ramp or reltol 2e-4
  (a 20 ns ramp and the trap method did not always). Fix: 2 kohm between each bridge and its
  buffer cell, the register's output resistance, which the ideal bridge source lacked; the
  three failing runs then passed the bias start (scratch runs to 3 us). In the next sign-off
  run one other mismatch sample (tt sample 3 of quad2m) still stopped there: open (pending).

Mismatch
--------
The block-level mismatch run (bench ``mism``, doc/mismatch.rst) and what it met.

- *The first operating point of the mism deck took 35 s* (8625 iterations: gmin and source
  stepping failed, then the transient operating point), and the next analysis of the same run,
  with only an AC magnitude changed, hung in its own transient operating point for more than
  10 minutes (scratch, tt). Cause: the three level shifters' latches in the deck, and every
  ``ac`` solving its operating point from scratch again. Fix in the bench: the shifters' static
  outputs as fixtures through 1 kohm (dynamic gmin stepping then converges in about 12 s), and a
  first run whose node voltages become ``.nodeset`` lines of the main run (23 iterations, about
  1.2 s, an operating point).
- *``ac lin 2 1.9meg 2.1meg`` gave one point* (ngspice 45), and the bench indexed a scalar. Fix:
  ``ac lin 3`` (1.9, 2.0, 2.1 MHz).
- *The first ISETX step aimed at 1.23 MHz*: a straight line through Im(y_in) at two frequencies
  is far off when the zero lies outside them. Fix: Im(y_in) = C (w0^2/w - w), the node's own
  form, fitted through the two points, and two steps.
- *The phase row was 'not measured'*: the sign-off's ``3sigma`` statistic judges mean - 3 sigma
  and mean + 3 sigma, and a signed figure under a lone max read as meeting it by its sign. Fix:
  both rows carry min and max (+-3 degrees, +-5 %), so the systematic mean is judged too.
- *A scratch copy of jq_dcc_cfa with every proposed change at once left the bench's solve*
  (y_in = 0 at 2.29 MHz and VC 0.63 V, outside its points): besides ratio-keeping changes, it
  doubled L of the Ix/16 copies and of the replica's chain sources against their L = 0.5 and
  2 um diodes, which changed the copies' ratios and so B. Fix: proposals keep each mirror's L
  on both sides; where more area needs more current (the copies), the ratio and the bias it
  feeds change together (doc/mismatch.rst, P3, P4).
- *Predicted at tt, 100 samples (schematic): amplitude match -6.7 to 9.1 % and phase error
  -5.3 to 1.3 degrees (mean +- 3 sigma), against +-5 % and +-3 degrees.* Cause, from the
  bench's budget: B of the two halves differs by 16 % (1 sigma), which gives 1.1 degrees of
  phase (92 % of its variance); the X-to-Z gain of ZN (A) against ZP (B) differs by 4.5 %, 2.3 %
  of amplitude (76 %), and R_X by 2.5 %, 1.1 % (22 %). The pairs of jq_vi (0.48 %) and jq_bias
  (0.60 %), R1 (0.52 %) and the cmim arrays are below 1 % of either variance. Inside jq_dcc_cfa
  (scratch runs with the mismatch of one device group at a time): B from the gain cell's tail
  and output mirrors (12.7 %), the replica and its I_A copies (9.2 %), and the Ix/16 copies into
  the gain cell's diodes (8.7 %); the ZN gain from the ZN inverters NXI/PXI (4.2 %), whose
  diodes run at 3 units of 16. Open: the sizes proposed in doc/mismatch.rst are for
  jq_dcc_cfa, whose X stage is being redesigned; jq_bias and jq_vi need no change for it.
