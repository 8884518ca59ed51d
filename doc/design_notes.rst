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

Range to the clipping amplitude (design review FC-2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This redesign is the cell jq_pkdet_r; the product's jq_pkdet is still the first cut (see the
last item of the jq_pkdet notes below for why).

The first cut read 1.07 to 0.70 of the peak from 0.2 to 0.8 V and stopped near 0.57 V of VPK. The
redesign keeps the one hold for the four half-waves, the mean trackers and the IDIS-proportional
discharge (DR-5). Runs named "staircase" are scratch decks (amplitude 0.2, 0.4, 0.6, 0.8, 1.0 V
peak, about 8 cycles each, VPK over the last 4 us of each level) on the schematic's netlist; the
bench figures are from benches/pkdet.sp.

- *VPK stopped near 0.57 V* (staircase, tt, 1 MHz: 0.218, 0.393, 0.531, 0.565, 0.568 V). Two
  causes. (1) The upper threshold U = MO + VPK came from PMOS sources with 300 kohm of
  degeneration: at 2.8 uA the drop was 0.8 V and the device left saturation at U of about
  2.2 V. (2) The lower comparators were NMOS pairs with L at one gate: L = MO - A reaches 0.5 V
  at a 1 V peak (3.0 V supply), below an NMOS pair's Vgs plus its tail. Fix, first try: 40 kohm
  degeneration and PMOS pairs for the lower comparators, with an NMOS mirror into HG.
- *With 40 kohm the hold loop's gain rose five times* (dU/dHG about 3): the thresholds rippled
  +-0.19 V at a 1 V peak and VPK/peak fell with amplitude (staircase, tt, 1 MHz: 1.23 at 0.2 V,
  0.99 at 1.0 V). Fix: 100 kohm degeneration and C_H from 0.15 to 1.18 pF. The ripple then did
  not move the ratio (C_H 1.18 against 2.4 pF: 0.908 against 0.906, ss_cold, 2 MHz, with the
  IDIS/8 discharge of an intermediate step).
- *VPK/peak at 0.4 V spread 7 % over the corners* (staircase: 1.025 at ss_cold 0.5 MHz, 1.059 at
  tt 1 MHz, 1.093 at ff_hot 2 MHz) with the first cut's discharge of IDIS/16 and four IDIS/4
  tails. Cause: with a charge of 1/16 of the tails the comparators work from the exponential
  tail of a weak-inversion pair, so the threshold sits a few n U_T above the peak, which moves
  with temperature. Fix: a discharge equal to one tail (IDIS/4, one 4u finger of IDIS's diode):
  the pairs then switch fully within a +-45 degree window about each peak, where the sine
  crosses the threshold steeply, and the threshold sits at cos(pi/4) of the peak whatever U_T
  is. VPK = I_H RB with RB = 1.46 RA puts VPK back on the peak (measured threshold 0.686 of the
  peak at 0.4 V).
- *The PMOS lower pairs and their NMOS mirror read 7 % apart between ss_cold and ff_hot* at 2 MHz
  (staircase, IDIS/8 discharge, with the upper pairs' tails cut: 0.938 against 1.010; the upper
  pairs alone: 0.887 against 0.906). Cause: the mirror's diode turns off slowly at the end of
  each charge, a tail of extra charge that grows with U_T (with an ideal mirror in its place, a
  scratch test only, all four pairs read 2.3 % lower at ss_cold and 3.6 % lower at ff_hot).
  Fix: no mirror. PMOS followers (4u/1u, 1 uA from IB) lift OUTx and Lx by one Vsg, and the
  lower comparators are NMOS pairs into HG like the upper ones. Both followers of a pair sit at
  the same voltage when the pair decides, so their Vsg cancel.
- *At 2 MHz the reading fell 2 to 3 % below 0.5 MHz at ss_cold* with 400 kohm threshold
  resistors (staircase: 0.674 against 0.698 before the RB scale). The threshold nodes' RC
  (400 kohm, and up to 1.35 times that for rhigh at ss_cold) is tens of ns, a fraction of the
  +-45 degree window. Fix: RA 200 kohm (I_H 1.4 uA at 0.4 V, 3.4 uA at 1 V). Staircase matrix at
  0.4 V: 0.986 to 1.009 over the three corners and frequencies; 1.024 to 1.041 at 1.0 V.
- *Attack 1.9 us at 0.5 MHz with C_H 1.18 pF* (pkdet bench, tt: tau_att_us_05), slower than the
  loop's plan (a detector pole above 125 kHz, 1.3 us). Fix, first: C_H 0.60 pF (20u x 20u):
  1.36 us at tt, with VPK ripple 1.2 % (0.6 % before) and a decay of 0.41 V/us (0.30 before); the
  ratio rows moved by under 0.1 % (scratch decks of the bench, tt and ss_cold). Then 0.15 pF for
  the loop (below).
- *A follower saw 3.46 V from source to drain at ff_hot, and a comparator gate 3.46 V* (scratch
  deck, 1.0 V peak at 1 MHz: FO1 rises to VDDA - 0.14 V when OUT_I is high, drain at VSS; KB3's
  gate is FO1); DR-7 allows 3.3 V. Fix: clamps CO/CL 4u/1u with their gate at MO, one on each
  follower so that both sides of a pair stay matched, hold FO at MO + Vsg (2.85 V at ff_hot); they
  conduct only above the mean, where the lower comparators do not decide. The followers and
  clamps return through the NMOS diode MFD (FD 0.71 to 0.87 V): largest follower source-drain
  2.16 V at ff_hot, 1.78 V at ss_cold. VPK moved by under 0.05 %.
- *MH1 and MLF saw 3.5 and 3.57 V from source to drain at ff_hot* (scratch scan of every
  device's terminal pairs, ff_hot, 1 MHz, amplitude 0, 0.4 and 1.0 V): MH1's drain is HV, near
  0 V before the oscillation, and MLF's is NBF, pulled to 0 V once MST has taken its current; the
  first cut had both. Fix: PMOS cascodes MHC and MLC, each in a well of its own, gate VBC =
  VDDA - 2 Vsg (two PMOS diodes at 1 uA): no device of the cell above 3.2 V in the same scan.
  VPK moved by 0.2 to 0.4 % (staircase, tt, ss_cold, ff_hot).
- *The whole circuit stopped at the bias start with the clamps and FD* (main, tt: 'timestep too
  small' at 2.37359 us, where every bias turns on); the same deck with the first cut ran its
  102 us (main_tt met, 7 min 48 s), and so did its first 3 us with this cell before the clamps.
  With the cascodes added the first 3 us of main's deck pass at tt, ss_cold and ff_hot (scratch
  copies of the deck, with C_H 0.60 and again with 0.15 pF), and main at tt runs its 102 us.
  The cause was not isolated: the start sits at the edge of what the solver
  takes (see the amplitude loop's notes); FD, a diode node with no current until the bias
  comes, is a candidate, not checked.
- *The amplitude loop rang at 1 MHz, tt, with C_H 0.60 pF* (main, tt, 102 us: the envelope of
  OUT_I swung between 0.18 and 0.67 V with a period of about 5 us to the end; THD 3.49 %, READY
  never high; the same deck with the first cut's detector: osc_ok 1, THD 0.83 %, READY at the
  end). The first cut's detector saturated near 0.57 V, which bounded the error that the OTA saw
  after the start's overshoot; read in full, the overshoot drives the OTA's boost (9 times the
  pair's gm beyond 100 mV of error) into a relay-like cycle, with the detector's attack as one
  of its lags (cause as read from the runs). Fix, part: C_H 0.15 pF, the first cut's value
  (attack 0.92 us at 0.5 MHz, tt; ripple 2.4 %, 3.4 % at ff_hot): the ring dies out by about
  70 us (scratch copy of main's deck, tt, then main itself). With 1.18 pF the scratch copy
  stopped with 'timestep too small' at 19.9 us, in the first overshoot.
- *Open: main_tt is missed* (main, tt, with C_H 0.15 pF: amplitude 421 and 418 mV, THD 0.80 %,
  but the envelope still drifts 1.84 % over the last 20 us and READY is not high at 102 us, so
  osc_ok 0; the first cut reached READY at 99.2 us). The loop is to be designed with this
  detector's gain, attack and decay (FC-1, FC-4).
- Result: benches/pkdet.sp on the drawn schematic, `signoff sim` at each corner (rows
  pkdet_ratio_*, pkdet_range and pkdet_ratio_1v0_* met at all three):

  ======================================  ========  ========  ========
  figure                                  tt        ss_cold   ff_hot
  ======================================  ========  ========  ========
  VPK/peak at 0.4 V, 0.5 / 1 / 2 MHz      1.002     1.006     0.998
                                          1.002     1.006     0.998
                                          1.001     1.006     0.996
  VPK/peak at 1.0 V, 0.5 / 1 / 2 MHz      1.043     1.041     1.040
                                          1.036     1.030     1.034
                                          1.029     1.024     1.027
  range_mono (0.2 to 1.0 V, 3 freq.)      1         1         1
  dVPK/dA at 0.4 V, 1 MHz (+10 % step)    1.055     1.064     1.035
  attack tau, 0.5 / 1 / 2 MHz (us)        0.92      1.29      0.64
                                          0.82      1.13      0.55
                                          0.75      1.06      0.49
  decay after 1.0 to 0.4 V, 0.5 / 1 /     0.49      0.33      0.79
  2 MHz (V/us, 80 to 40 % of the drop)    0.50      0.32      0.83
                                          0.50      0.32      0.84
  ripple, worst of 3 freq. (%)            2.39      1.64      3.36
  supply current, 1 MHz, less IDIS (uA)   30.6      29.1      33.3
  ======================================  ========  ========  ========

  The staircase holds each level 5 to 12 us, four or more attack time constants, so its readings
  sit up to 2 % below settled ones (ss_cold, 2 MHz, 0.4 V, C_H 1.18 pF: 0.981 in the staircase,
  1.000 in the ratio run); 8 to 12 us after the drop to 0.4 V the reading is within 2 % of the
  0.4 V reading on the way up (recover_*: 1.000 to 1.020). The cold-start figures of the bench:
  t_acq_us 6.6 (tt), 8.1 (ss_cold), 5.2 (ff_hot). Crossings, run once outside CI (the same deck
  with a hand-made header, final cell): ff, 3.0 V, 85 C with slow passives: VPK/peak 0.998, 0.998,
  0.998 at 0.4 V and 1.035, 1.029, 1.024 at 1.0 V (0.5, 1, 2 MHz), monotonic; ss, 3.6 V, -20 C
  with fast passives: 1.009, 1.007, 1.004 and 1.047, 1.039, 1.032, monotonic.

- *The redesigned detector (range to 1.0 V) broke the whole circuit at 1 MHz* (scratch runs of
  main's deck at tt, ISETX 11.22 uA, 102 us, the same run with each detector): with the new cell
  OUT_I swung -0.77 to +0.60 V about VCMO around a 401 mV fundamental (THD 3.55 %, harmonics 2
  and 3 near 10 mV), VPK rippled between 0.22 and 0.65 V and READY never rose; with the first
  cut, -0.42 to +0.42 V, THD 0.74 %, VPK 0.412 to 0.418 V and READY at 95 us. The block bench
  drives the detector from ideal sources through 1 kohm and does not show it: the new cell's
  comparators and clamps kick back into the outputs, whose source is the DCC-CFA's buffer. The
  first cut is back in the product; the redesign (drawn with wires) waits on a branch for a
  bench that drives it from the buffers, and the rows pkdet_ratio_1v0_* that its bench added
  stay unmet with the first cut (signoff/pending). Its last version (0.15 pF hold, branch h2)
  let the ring die out by 70 us in main's run at tt (421/418 mV, THD 0.80 %), but the envelope
  still drifted 1.84 % and READY was not high by 102 us: with the first cut's saturation gone, a
  full overshoot reaches the OTA's boost (the helper's reading, not tested). The loop is to be
  designed against the new detector's figures before it goes in.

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
- *Supply filter for VCM (FC-5), attempt of 2026-12-24, not in the cell:* VREF through two
  rhigh-cmim sections (2.8 Mohm, 5 pF each) to VREFF, the input of both buffers, with a start
  network (a timer node TT, a control node Q, a 20 kohm precharge of the filter from VCM, and a
  mux that gives buffer A the raw VREF while Q is low). The failures met on the way:

  - *The block bench's operating point failed* (vcm.sp at tt: gmin and source stepping and then
    the transient op failed; scratch op decks: the transient op stopped with VREFF still
    charging, VCM 0.19 to 0.46 V) as
    soon as the timer's inverters, powered from an NMOS follower VH, drove the switches. Cause:
    along the gmin steps the inverters lost their supply, left the precharge and the VREFF side
    of the mux on together, and VCM -> VREFF -> VCM closed as a positive loop of gain one. Fix:
    one control node Q that swings 0 to VDDA through cascoded devices and drives PMOS switches
    (on below VCM - ``|Vtp|``) and an NMOS switch (on above VCM + Vtn): the two can never conduct
    together.
  - *The start ended at once when OSC_EN was high from power-up* (the tuning table's first
    step inside psrr, tt: VCM 0.18 V at 10 us, then every operating point of the table fell to
    a transient op): TT was reset only while EN was low. Fix: TT's capacitor to VH, so TT rises
    with VH at power-up.
  - *Q floated while EN was low:* the cascode's gate bias (VBNC) is off then, and the bench's
    off-state transient op stopped on a singular matrix at VREFF. Fix: the cascode's gate on VH.
  - *Open: the bench's first operating point at tt still fails* with the last version (dynamic
    gmin stepping: singular matrix at the divider's taps, then the transient op stops), while
    ss_cold and ff_hot converge, and two variants (CT to VSS; a 1 uA bleed on VH) converge at tt
    (scratch copies of vcm.sp). The cell's operating point sits at the solver's edge; the
    attempt stays out of the cell until it converges for a reason, not by chance.
  - *The filter removed VCM's ripple but not the sideband* (psrr, tt, with the filter: VCMO's
    100 kHz ripple 0.15 mV against 9.8 mV before; -28.87 dBc against -29.8; AM 4.25 %, PM
    34 mrad, read from the run's OUT_I - VCMO): see doc/supply_split.rst.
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
- *The sweep gave steady-looking amplitudes at 0.5 MHz at tt where the envelope does not
  settle* (seen in runs reported in issue 14, not in the project's records; the rows were
  already listed as unmet for other corners). Cause: sweep fits the fundamental over the last 20
  cycles, which averages the envelope's swing away, and its run at CLK 10 MHz ends before the
  READY time-out, so neither a moving peak nor a late FAULT shows. With CLK 20 MHz READY does
  not come at 0.5 MHz at tt or ff_hot. Fix: the README and signoff/pending give the 0.5 MHz
  point at tt as failing; a settling judgement in sweep is open with the amplitude loop's
  redesign (pending: amplitude_loop_design).
- *The whole circuit fails at 2 MHz at the crossings ss_cold_rc_low and ff_hot_3v0* (issue 14;
  the project ran only the block benches at the crossings): no steady oscillation, READY never
  rises, FAULT high. Cause at ss_cold_rc_low, read from the schematic: the power-down switches
  MSSX (ISETX to VSS) and MSSB (ISETB to VSS) of jq_dcc_cfa have ENB on their gates, and ENB is
  jq_ls_up's limited-swing PMOS-gate level, whose low sits above VSS by design; at the slow,
  cold, low-supply crossing they conduct while the oscillator runs and take part of I_SETB.
  With both gates held at VSS the same case oscillates steadily. At ff_hot_3v0 the switches are
  not the cause; not studied. Fix: open, with the corner work (the switches need a gate level
  that reaches VSS); listed under range_crossings.
- *A slow VDDA ramp with EN and RST_N tied to VDDD did not start* (issue 14): jq_ctrl runs on
  VDDD and nothing waits for VDDA, so the kick and the hand-over ran while VDDA was still
  ramping; the amplitude overshot when VDDA arrived, READY did not come and FAULT rose. The
  benches never met it, since they raise EN after a 1 us ramp. Fix: the README states the
  power-on order (EN raised, or RST_N released, only once VDDA is within 3.0 to 3.6 V); a
  VDDA-good input to the logic is not built.
- *The output load was named only in the bench netlist* (issue 14), while THD at 2 MHz depends
  on it. Fix: the README states the load beside its results, and the heavier load that fails.

Cost of the runs (design review FC-6, RA-3)
-------------------------------------------
- *The command benches' ngspice ran on two threads.* ngspice reads ``num_threads`` only from
  its start-up file, before the circuit: the ``set num_threads=1`` in each deck's .control came
  too late, and the kit's start-up file that jqsim copied into the run folder sets nothing, so
  the PSP models ran on two threads (scratch run of the whole circuit, 3 us at tt: 24.0 s of CPU
  in 13.0 s against 17.3 s of CPU in 17.5 s on one thread; 1.85 times the CPU for 1.35 times the
  speed). The sign-off's own deck runs (main before) were on one thread: its start-up file sets
  it. Fix: jqsim writes the run folder's start-up file itself, ``set num_threads=1`` first, and
  points ngspice at it.
- *The tuning table cost a minute at tt and about four at ff_hot in every bench run* (eight
  ISETX points, each two AC runs whose operating points start with gmin stepping, noopiter).
  Tried: a table of only the points a bench needs, stepping ISETX by 1.4 from a guess towards
  each target until two points bracket it: 76 s for sweep's three targets at tt against 106 s
  (scratch runs), and it passed at tt in every bench. In the sign-off run on a clean clone
  (commit 00aaa98) its operating points failed at ff_hot in sweep and startup (at 4.06 uA on the
  way to 0.5 MHz: gmin and source stepping, then 'Transient op failed'), where the rising
  eight-point table had passed in every earlier sign-off run. Back to the whole table; its cost
  stays until an operating point that converges at once is found (RA-3).
  Measured again on 2026-12-24 (quad2m's table at ff_hot, commit 87d0b54): 287 s for its 17
  operating points (one op and two AC runs at each of eight ISETX points), each through failed
  dynamic and true gmin stepping to source stepping (102 notes in trim.log); the same deck
  without noopiter took 275 s (scratch run: plain Newton fails as well, so the nodesets from the
  10 us state run do not hold the seven points away from 10 uA). About 35 whole-circuit runs in
  CI pay this, 100 s at tt each: the largest share of the CPU left to take. Not changed in this
  session, since any change of the table's operating points moves ISETX in its last digits and
  re-draws every run's random stop (the item below).
- *The whole table failed at ff_hot too, with R1 at the DCC-CFA's unit* (2u x 1.66u in place of
  4u x 3.58u, the review's one R1): the last point (100 uA) read a negative R' of mega-ohms and
  the next operating points failed (sweep at ff_hot, main's tree). The same deck passed every
  point with the old R1, and also with the old fixed junction areas (scratch runs at ff_hot):
  the table's operating points sit at the solver's edge there, and a small change flips them.
  Fix for now: one R1 at 4u x 3.58u, the size that every earlier sign-off run used, in the core
  and the dcc bench alike; an operating point that does not sit at the edge is open (RA-3).
- *Runs stop at random points with 'timestep too small'.* Two scratch runs of the whole circuit
  at tt (1 MHz, 102 us, ISETX typed as 11.2217 uA) stopped at 19.6 us, with trap and a 10 ns step
  and with gear and 5 ns alike, and with the old detector as with the new, where main's run at
  ISETX = 11.22172 uA went through; psrr_split's run with the tone on every block stopped at
  15.2 us. A change in the sixth digit moves the stop: the circuit has events (the logic's
  edges, the comparators' decisions) at which the solver sits at its edge. Not mended yet
  (signoff/pending: bias_start_convergence, now any point of a run).
- *A comparison of trap and gear read a dead circuit.* A scratch copy of main's deck run outside
  the sign-off's folder lost the logic (its d_cosim path is a link in that folder), so the
  outputs never oscillated; its CPU figures were discarded. Integration settings are checked
  through the benches themselves (make integ-check, doc/integration.rst).
- *No comparison operators in ngspice's let.* ``let dir = (fv < ft)`` wrote a file named
  ``0)``: in the control language < and > redirect. Fix: lt, gt, le.
- *The tuning table's operating point failed at ff_hot with the trapezoidal rule* (psrr at
  ff_hot: gmin and source stepping failed, then 'Transient op failed, timestep too small'). Its
  last fallback, the transient operating point, integrates with the deck's method; the same
  deck with gear finished it (scratch runs of the table's first operating point at ff_hot, with
  either R1 and either start-up file: only the method mattered). Fix: decks that solve operating
  points keep gear; only the whole-circuit transients run trap.

Amplitude-loop plant
--------------------
The oscillator with I_SETB held, measured by the ``plant`` bench (design review FC-1, RA-1;
equations and figures in *The amplitude loop's plant*, doc/amplitude_loop.rst). Row
``plant_pole_0p5mhz``: the envelope's own pole at 0.5 MHz at most +0.2e5 /s.

- *The loop of jq_core could not be built in a bench without copying it.* Fix: the passive part
  of the loop (R1, C1, C2, the R3 dividers, the kick switch and their wire loads) is a subckt of
  its own, jq_osc_net, in spice/jq_core.spice; jq_core wires its two DCC-CFAs to it (same
  instance names xa, xb, so probes into them keep their paths), and the plant bench wires the
  same two cells to it. The product's circuit is unchanged.
- *Kicked runs with I_SETB held gave no growth rate around 400 mV* (plant bench, tt, first
  versions). The kick's release lost about half its amplitude within 0.2 us: while the kick
  held N1 0.39 V above VCM, ZB of DCC-CFA B gave 0.84 uA against ZP's 8.3 uA (currents read
  with 0 V sources in a scratch copy of the deck), so N1 sagged through R3 once released. The
  cause is not found: one cell on the dcc bench's fixture gives 9.1 uA of ZB at 50 mV DC on Y,
  with ZB anywhere from -0.4 to +0.45 V about VCM (scratch DC runs). And at 0.5 MHz the
  envelope left 400 mV within about one period (pole +7e5 /s), while a growth rate from
  whole-period means of ln E needs two. A PI loop on the envelope in place of the held current
  then rang and settled to no better than 0.1 uA in 10 us. Fix: a proportional fixture
  (I_SETB = I_C + 12 uA/V (AREF - E)), which makes the envelope steady whatever the plant's
  pole; every steady state is a point of I_hold(A), and Kp = w0/I_A (an identity of the node
  equations) needs no open run.
- *At ff_hot the loop in the bench does not oscillate* (plant, ff_hot, 0.5 and 1 MHz; open).
  Within 0.5 us of the kick's release N2 ran to about 0.47 V below VCM and N1 to -0.17 V, both
  then railed (N1 -1.7 V, N2 +1.74 V about VCM) and the loop came to rest at a DC state near
  VCM with no swing (scratch copies of the 1 MHz deck with N1 and N2 saved). The same with the
  300 mV kick of an earlier version, where the fixture also drove I_SETB to -8 uA after the
  clip: the fixture's error is now limited to +-100 mV and I_SETB kept >= 0, which did not
  change the start; neither did I_SETB held at 5 or at 9 uA with no fixture, nor the IAO pins
  held at 1.0 V instead of VCM. The runaway does not depend on I_SETB, so it is not the
  negative conductance: a DC current of about 5 uA into N2 right after the release would do it.
  The whole circuit (sweep) oscillates at ff_hot at 0.5, 1 and 2 MHz, so the cause lies in what
  the bench puts around the loop (no detector on the outputs, no jq_vi on the IAO pins, VKICK
  from a fixture source) or in a state the DC kick leaves; not found. The plant's figures at
  ff_hot are missing.
- *The X stage expands at the low tuning end: the envelope's own pole is +7e5 /s at 0.5 MHz*
  (plant, tt; figures in doc/amplitude_loop.rst). Its large-signal R' falls with the amplitude:
  one DCC-CFA on the dcc bench's fixture with a sine on Y (scratch runs, tt, R1 as in the core,
  ISETX for R' = 7.37 kohm) gives a fundamental of Ix 2.2 % above the small-signal one at 25 mV
  on Y (200 mV at the node), 9.8 % at 50 mV and 21 % at 75 mV, a slope of 44 % per volt of node
  amplitude at 400 mV (Ix HD3 3.0 %); at the 1 MHz point 15 % per volt, at 2 MHz about 0. ZB
  follows Ix (the gain cell's B stays within 0.2 %). The plant's pole is p = A g'/(R3 C) with g'
  that slope (doc/amplitude_loop.rst): the row asks g' <= 1.3 % per volt, a thirtieth.
- *Attempts on the X stage's operating point* (scratch describing-function runs as above, tt;
  the W of M3, M4, M5, M8 and of the replica's M3R, M4R, M5R, M8R scaled by s, which raises
  their inversion level at a given current; ISETX map slope a = 16/40 unless said). The slope
  at 0.5 MHz and the cost at the 2 MHz point (one cell's supply current, 204 uA now):

  ==========================================  ===========  ===============  ===========
  X-stage devices                              g' at 0.5    R'(100 uA), tt   IDD at 2 MHz
  ==========================================  ===========  ===============  ===========
  as drawn (s = 1)                             44 %/V       1.25 kohm        204 uA
  s = 1/2                                      22 %/V       1.57 kohm        263 uA
  s = 0.35, a = 16/20 (MNSX 20 fingers)        12 %/V       1.45 kohm        330 uA
  s = 1/4                                      5.6 %/V      2.09 kohm        (not run)
  s = 1/4, a = 16/20                           5.6 %/V      1.81 kohm        (not run)
  W/2, L x 2 (W/L / 4)                         5.0 %/V      2.12 kohm        (not run)
  NMOS half only, s = 1/4                      23 %/V       1.56 kohm        (not run)
  PMOS half only, s = 1/4                      27 %/V       1.54 kohm        (not run)
  ==========================================  ===========  ===============  ===========

  R'(100 uA) must stay <= 1.69 kohm at ss and 85 C (about 1.47 kohm at tt), and the two cells'
  extra current at 2 MHz comes out of the power row's 1 mW of room (1.99 mW now). A linear
  enough stage (g' near 1 %/V needs s near 1/6) would need I_Q near 100 uA at 2 MHz: out of
  power and headroom. The gain cell cannot supply a cancelling compression by its sizes: its
  compression sets in only near full modulation (B fell 3.5 % at m = 0.9 and not at all at
  m = 0.6, scratch), a limiter in the loop's range, and any inversion-level mismatch that
  compresses earlier moves the small-signal B (row dcc_b_accuracy).
- *One of them in the loop: s = 1/3 (M5 4u, M3 8u, M8 4.8u, M4 9.6u, replica 2u/4u/2.4u/4.8u)
  and MNSX 20 fingers* (plant bench, tt, build/signoff/plant_tt_v1, with the 300 mV kick of
  that version of the bench): pole +1.68e5 /s at 0.5 MHz (dI_hold/dA -0.88 uA/V, I_hold
  7.61 uA), -0.22e5 at 1 MHz, -1.9e5 at 2 MHz. Four times better, eight times short of the
  row, at about +0.8 mW (2.8 of 3 mW, from the scratch IDD). Not kept: the schematic is
  unchanged. Open: the fix needs a term that cancels the expansion, which the sizes cannot give
  within the power row; doc/amplitude_loop.rst ("What would remove it") lists the candidates,
  each a change of the DCC-CFA's topology for its redraw.

- *The X stage linearized: its chain current trimmed by the class-AB sum* (candidate cell
  xschem/jq_xlin, to be placed inside jq_dcc_cfa, session of 2026-12-24 evening; not yet in jq_core, see the next two items). In weak inversion the translinear loop holds I3 I4 fixed, so the sum
  I3 + I4 = 2 I_Q cosh u rises with the signal and carries R_X down with it. Feeding b/4 of a copy
  of I3 + I4 back against the chain current I5 = I8 (from (1 + b) I_B0) gives
  Ix = 2 I_Q sinh u (1 + b)/(1 + b cosh u), whose cubic term cancels at b = 1/2 in pure weak
  inversion. At quiescence the trim is exactly b I_B0, so I_Q, R' and the replica's tracking do
  not move. Attempts (describing function of one cell, Y sine at 100 kHz with 37.5, 50 and
  62.5 mV peak, g' per volt of node amplitude at 0.5 MHz, scratch decks on the dcc bench's
  fixture):

  ==================================================  =====================  ===================
  variant                                              g' at 0.5 MHz          what went wrong
  ==================================================  =====================  ===================
  b = 1/2 (copies I3/8, I4/8, no summing node)          -22 %/V (tt)           over-compensated
  b = 3/8, summing node LS, split 1:2                   -15 %/V (tt)           over-compensated
  b = 1/4                                               +1.0 %/V (tt)          at ff, 85 C, ISETX
                                                                               2.6 uA the DC
                                                                               solution I5 = I8 = 0
  b = 1/4, series clamps on both trims                  +30 %/V (tt)           the clamps took the
                                                                               copies' headroom
  b = 1/4, clamp on A only, 50u-long devices            +0.4 / +1.8 / -0.5     7 % HD of Ix: the
                                                        (tt / ss / ff)         clamp's 11 pF on A
  b = 5/16 (chain sources in 4u fingers)                +48 %/V (tt)           B starved at the
                                                                               peaks; sources off
                                                                               ratio (narrow fingers)
  b = 9/32 in 2u fingers                                -6 %/V                 sources 12 % apart:
                                                                               1.3 uA Ix offset
  b = 1/4, small clamp (1u/10u) on A                    +1.3 / +2.6 / +0.7     ss over the row
  b = 9/32: MSB, MSA 10 fingers of 8u + a 2u finger,    -5.4 / -5.2 / -4.8     kept
  split 16 : 9 : 9, small clamp on A                    (tt / ss / ff)
  ==================================================  =====================  ===================

  The DC latch (b = 1/4 without a clamp): with I5 = I8 = 0, A floats up to N, and MC2 (gate at
  A) starves M2, so N no longer follows Y and I3 grows (19 uA, X pulled 4 mV off Y), which holds
  the trim at its largest. The clamp MLK2 (1u/10u, fed from MLR, one finger of MSA) keeps A's
  trim below its source. The kept cell at 0.5 MHz: Ix HD 0.87 % at 50 mV (3.2 % before), g'
  -5 %/V at the three corners, no second DC solution at ISETX 1, 2.6, 10, 40, 100 uA at tt,
  ss_cold and ff_hot (scratch operating points). dcc bench at tt: every row met, X-to-Z phase
  0.89 deg. plant bench: pole -1.16e5, -2.39e5, -2.95e5 /s at 0.5, 1, 2 MHz at tt; -1.25e5,
  -2.96e5, -3.47e5 at ss_cold (``signoff sim ... plant``, runs of 87d0b54).
  The candidate is kept as the linearizer group alone, the cell jq_xlin (with the two extra
  source fingers), not as a second copy of jq_dcc_cfa: jq_dcc_cfa with jq_xlin placed on xb, xa
  and xac gives the same R' (7.899 kohm at ISETX 2.8 uA) and g' (-5.4 %/V) as the whole
  candidate cell did (scratch describing-function deck, tt).
- *The linearized core then crawled after the start* (main, tt, with the linearized cell in
  jq_core, commit 87d0b54: osc_ok 0, READY low at 100 us, 0.899 MHz for 1 MHz). The preset
  (1.23 x the plant bench's holding current at 1 MHz) let the envelope grow to about 600 mV,
  where the first-cut detector saturates (VPK about 0.5 V, FC-2); with a stable plant the
  amplitude no longer runs away, so the loop's integral alone had to take about 1 uA off I_SETB,
  through the OTA's +-44 nA into C_AGC and a boost of 0.15 uA that went into VC (a step through
  R_Z): about 1 mV/us on VC. Attempts (scratch copies of main's deck, 60 to 70 us):
  (1) the boost mirrored 1:4 into the C_AGC node VZ (integral only): settled by 27 us with READY
  at 54 us in one run, but the sign-off run of the same netlist (main, tt) overshot to 630 mV and
  crawled again (READY low at 100 us): a marginal hand-over; (2) preset at 7/8 (jq_vi MR 7
  units, I_A/22): the oscillation died at tt (the whole circuit holds at about 8.2 uA at small
  amplitude and 8.4 uA at 420 mV, 10 % above the plant bench's 7.64 uA, cause not found);
  (3) preset raised (MR 9 and 10 units) for ss_cold, where the first cut's preset (9.1 uA) let
  the kick decay (the whole circuit needs about 10 uA there): at tt the envelope then clipped at
  about 900 mV with VPK stuck near 0.55 V. Also measured with the linearized cell: sweep at tt
  0.404 MHz for 0.5 MHz and 0.901 for 1 MHz (THD 3.3 and 1.95 %), the 2 MHz run stopped at the
  bias start (timestep too small at 2.37 us); quad2m at ss_cold met (1.63 deg, 1.954 MHz).
  Not landed: the product keeps the first-cut cell and OTA, since main_tt, met with them, was
  missed. What the candidate needs first: the detector with its range (jq_pkdet_r) in the loop,
  the preset set from the whole circuit's holding currents at each corner (not the plant
  bench's), the boost into VZ, and the f0 formula's missing term (now about 10 % at 1 MHz,
  19 % at 0.5 MHz, since the X stage's expansion no longer lifts the frequency).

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

The f0 formula's missing term (design review FC-9)
---------------------------------------------------
Measured on the linearized candidate (commit 87d0b54, where jq_dcc_cfa held the
linearizer that is now the cell jq_xlin); the first-cut cell's expansion lifts the large-signal frequency by up to 10 % and
hides part of it. Every whole-circuit bench takes ISETX from ``jqsim.tuning_table`` and
``isetx_for``. On 87d0b54
the table took R' at 10 kHz and C_N at 1 MHz from one DCC-CFA and inverted the plan's
f0 = 1/(2 pi k C_N R'); the loop then ran low: main 0.8997 MHz for 1 MHz (ISETX 11.797 uA), the
plant bench 0.432, 0.926 and 1.923 MHz at 400 mV for 0.5, 1 and 2 MHz (tt).

*The loop's equations with every term complex, at w.* With y_N = jw C_N + G_N the node's own
admittance (cmim array, R3 divider, kick switch, wire, and the pins on it: ZN or ZP, ZB, W),
t = V_tap/V_N the tap's ratio (about 1/k), R' = V_Y/Ix, g_ZN = -I_ZN/Ix, g_ZP = I_ZP/Ix and
B = I_ZB/Ix, each with N held at VCM:

::

    y_N1 V1 = -g_ZN,A t_Q V2 / R'_A + B_B t_I V1 / R'_B
    y_N2 V2 = +g_ZP,B t_I V1 / R'_B + B_A t_Q V2 / R'_A
    (y_N1 + y_s1)(y_N2 + y_s2) + P = 0
    y_s = -B t / R'                                  the self loop: ZB into the node its Y senses
    P = g_ZN,A g_ZP,B t_Q t_I / (R'_A R'_B) = |P| e^(j phi)

For matched halves ``jw C' + g = j |P|^(1/2) e^(j phi/2)``, with C' = Im(y_N + y_s)/w and
g = Re(y_N + y_s). The amplitude loop sets B so that ``g = -|P|^(1/2) sin(phi/2)`` (the excess
phase's share); then Re y_s = g - G_N, and the self loop's lag theta = -arg(B t/R') gives it a
susceptance Im y_s = (G_N - g) tan(theta): a capacitance on each node that the plan's formula
leaves out. With ``G_f = |g_ZN g_ZP|^(1/2) |t| / |R'|``:

::

    w C_N = G_f cos(phi/2) - (G_N + G_f sin(phi/2)) tan(theta)          (jqsim.f0_of)

The plan's formula is the case ``phi = theta = 0, |g_Z| = 1, t = 1/k``.

*What each term is, at tt* (the table's one-cell deck with senses on ZN, ZP, ZB and the tap,
AC sweeps; scratch copy ``cell``, then the table itself):

- theta, the self loop's lag: 5.1 to 5.9 degrees from 0.28 to 1.3 MHz. Ix lags V_Y by 3.0
  degrees (the X stage) and ZB lags Ix by 2.7 to 2.9 degrees (the gain cell: 2.73 degrees at
  0.95 MHz with I_SETB 7 uA). Both stages' bandwidths scale with their bias, which follows
  ISETX, so theta is nearly the same at every tuning point, while G_N (21.5 uS, R3's 1/47 kohm
  and the pins) against w C_N grows as 1/f. The added capacitance (G_N - g) tan(theta)/w is
  0.75 pF at 0.44 MHz (14.5 % of C_N), 0.36 pF at 0.86 MHz (6.9 %), 0.21 pF at 1.30 MHz (4.0 %),
  0.084 pF at 2.13 MHz (1.6 %), and f0 falls by the same fraction of C_N + dC (w C' =
  G_f cos(phi/2)). Interpolated at the table's small-signal ISETX for 0.5, 1 and 2 MHz: 12.8 %
  (0.66 pF), 5.9 % (0.30 pF) and 1.9 % (0.10 pF) of C_N, f0 11.4, 5.5 and 1.9 % lower than
  without it. This is the missing term, and it is why the shortfall grew towards 0.5 MHz. At
  2 MHz the table's theta falls (3.7 degrees at 50 uA; the loop deck reads 2.8 %, 0.15 pF, at
  1.95 MHz) because the table's fixed I_SETB (8.5 uA) lies above the oscillation's (about
  5.8 uA there) and the gain cell's lag falls with its current (ZB/Ix: -3.70 degrees at
  B = 0.43, -2.81 at B = 0.725, 1 MHz, loop deck).
- phi, the forward paths' phase: -6.6 to -7.6 degrees (R' 3.0 degrees twice, ZN through
  NXI/PXI -1.08, ZP -0.22): cos(phi/2) = 0.998, -0.2 % of f0; its sine term is g, about 2 uS.
- the Z gains and the tap, ``|g_ZN g_ZP|^(1/2) k |t|``: 1.006 (ZN 1.009, ZP 1.003), +0.6 %.
- R' at f0 against 10 kHz: -0.4 % at 0.44 MHz to -1.1 % at 2.1 MHz (+0.4 to +1.1 % of f0);
  C_N at f0 against 1 MHz: -0.6 % to +1.8 % (the VCM buffer's impedance rises with f).
- The tap's loading by Y (0.09 uS at 1 MHz) and the tap's wire: below 0.05 %. The other half's
  pins on N differ only in ZP for ZN (C1 and C2 of the loop deck 1.4 % apart at 1 MHz, within
  0.1 % of f0 in the geometric mean).

*The check against the loop.* A scratch copy of mism's deck (both DCC-CFAs wired as in jq_core,
with jq_bias, jq_vcm, jq_vi, jq_pkdet, the kick switch and the passives; N2 driven, N1 free, VC
from a source) gives y_in = -(y_N2 + y_s2) - P/(y_N1 + y_s1); its zero is the loop's small-signal
frequency. At ISETX = 11.797 uA (tt) the root is 0.9500 MHz (VC 0.953 V); the formula with the
loop deck's own terms gives 0.95005, with the one-cell deck's (``cell``, 0.95 MHz, I_SETB 7 uA)
0.94979, and the new table's small-signal f0, interpolated at 11.797 uA, 0.9507. Without the self
loop the same terms give 1.0153 MHz. At 3.055 uA: root about 0.441 to 0.444 MHz, table 0.4429;
at 42.885 uA: root 1.950 to 1.953 MHz, table 1.962 (+0.5 %, the fixed I_SETB above).
A diagnostic f0_loop (branch h5-freq, outside CI) made this check at 0.5,
1 and 2 MHz from the table's small-signal ISETX (``signoff sim benches/diag.toml f0_loop --corner
tt``): ISETX 3.838, 12.854 and 44.416 uA, roots 0.4987, 0.9992 and 1.9844 MHz (ratios 0.9975,
0.9992, 0.9922). The old table's ISETX for 1 MHz (11.797 uA) has its root at 0.9500 MHz.

*The large signal.* At 400 mV on the node the loop runs lower still. The plant bench's loop at
ISETX = 11.797 uA with its fixture holding 0.13, 0.22, 0.41 and 0.54 V ran at 0.945, 0.937,
0.922 and 0.911 MHz (scratch run ``plantf``, tt), from the small-signal 0.950 at zero amplitude;
with the detector on the outputs, 0.921 MHz at 0.41 V (``plantd``): the detector does not move
it. One cell with 50 mV of sine on Y and N held at VCM (``cell``, tt): R' of the fundamental
2.15 % above the small signal at 0.95 MHz (1.5 % at 0.44 MHz), and the self loop's lag
0.3 degrees larger at 0.95 MHz (0 at 0.44 MHz): about -2.4 % of f0 at 1 MHz, -1.5 % at
0.44 MHz, against the plant's -2.9 %. The table takes this as a describing-function term: at the
three points about each target one transient of the cell (A_NODE/k = 50 mV on Y at the point's
f0, 8 cycles, the last 4 read) replaces R', the Z gains and the two lags by their fundamentals'
(as ratios and differences against the small signal there); the node and the tap stay small
signal. It costs about 23 s a point at tt (three points a target).

*The table with these terms* (``tuning_table`` on the helper's branch h5-freq, commit e4ab1e4; not in the benches yet, see the last item): two AC sweeps a point (50 kHz to 10 MHz, 20 a decade), Y
driven then N driven, in place of the two single frequencies; each point's f0 is the fixed point
of f0_of with its terms taken at that frequency (``point_f0``); then the describing-function
runs. Cost at tt: 135 s in place of 123 s for the sweeps, plus about 70 s for one target's
large-signal points. ISETX for 1 MHz at tt: 11.797 uA before, 12.854 uA with the small-signal
term, 13.376 uA with both.

*Result in the whole circuit* (``signoff sim signoff/juniper_quad.toml main --corner tt
--samples 0``, on e4ab1e4): ISETX 13.376 uA, f 0.97236 MHz for 1 MHz (-2.8 %; before 0.8997,
-10 %), amplitudes 434 and 431 mV, envelope drift 1.59 %, READY low at the end: osc_ok 0. The
first run of the table with the small-signal term alone (ISETX 12.854 uA) stopped with
'timestep too small' at 20.57 us (the open item of the runs' random stops), so its frequency
was not measured.

- *Open: the whole circuit runs 2 to 3 % below its own core at the same ISETX and amplitude.*
  At 11.797 uA the plant bench's loop ran at 0.922 MHz at 0.41 V and main at 0.8997 MHz at
  0.43 to 0.44 V, with I_SETB 8.25 uA against the plant's holding 7.65 uA (scratch copy of
  main's run with I_SETB, VC, VPK, N1, N2 and VCM saved, tt). At 13.376 uA (tt, scratch decks):
  jq_core alone, with ideal rails and the logic's pins from sources (OSC_EN high, KICK released
  and AGC_RUN high at 6 us), ran at 0.9794 MHz at 531 mV (20 to 30 us) and 0.9900 at 451 mV
  (60 to 70 us); main's run (the sign-off run above) at 0.9508 at 527 mV and 0.9691 at 449 mV.
  The core alone gave the same frequency within 0.02 % with trap at 10 ns as with gear at 5 ns,
  with the rails through 0.5 ohm, with an XSPICE clock and bridge beside it, and with trtol 1;
  main with CLK at 20 MHz gave 0.9527 at 513 mV, as at 10 MHz. So the share lies in what
  jq_top and jq_bench add around the core (the logic's sequence and its outputs through the kit
  buffer cells into jq_ls_up, the inputs' bridges), and main's loop holds at a higher I_SETB
  there: something takes power from the nodes or lowers B. Not the detector (the plant with
  jq_pkdet on the outputs: 0.921 MHz, 7.649 uA at 0.41 V). A scratch copy of main's run
  (gear at 5 ns, 13.376 uA) at 30 to 40 us: 0.9553 MHz, I_SETB 8.44 uA and I_A 13.50 uA
  (B 0.625), the kick switch's gates at their off levels (KICK 0 V, KICKB 3.30 V), OSC_EN
  2.83 V; the core alone at 30 to 40 us: 0.9816 MHz at 516 mV, I_SETB 7.64 uA. Two runs that
  also saved I_A in the core alone and the logic's levels stopped with 'timestep too small'
  (8.4 and 15.2 us), the open item of the runs' random stops. At 434 mV the detector's ripple also reaches the
  comparator's upper threshold (VPK 431 mV mean, 21 mV peak to peak against 440 mV), which
  READY at the end reflects. Next: the logic's output levels, the kick switch's gates and I_A
  over a whole-circuit run; then the core with each of the logic's outputs in turn from the
  logic.
- *The table's fixed I_SETB (8.5 uA) sets the gain cell's lag.* The oscillation's I_SETB is
  about 8.6, 7.4 and 5.8 uA at 0.5, 1 and 2 MHz (tt), so at 2 MHz theta comes out low and the
  small-signal f0 0.8 % high (f0_loop). An I_SETB per point from B = k R' G_N and the replica's
  I_A would cost a third operating point a point.
- *Not in the benches yet.* The table with these terms changes every bench's ISETX, costs about
  3 minutes more a run where three targets are solved, and was run at tt only (main). Each ISETX
  change re-draws every run's random stop (cost of the runs, above), and the product still holds
  the first-cut cell, whose expansion the terms were not measured with. It goes in with the
  candidate cell, after a run at the three corners.
- *The logic-level switches do not reach the rails in the whole circuit* (scratch copies of
  main's deck at tt, 1 MHz, this session): OSC_EN from jq_ls_up sits at 2.83 V and AGC_RUN's
  complement RUNB at 0.55 V, not 3.3 and 0 V. In jq_agc_ota the boost's tail switch MT3 (PMOS,
  n-well at VDDA, source at YT2 near 1.5 V) then stays off under its body effect: with VPK at
  0.60 to 0.64 V against AREF 0.40 V its pair carried pA and the boost gave nothing (MD1, MD2,
  MD3 and MD5 currents and the nodes SB, YT2, RB saved from 16 to 24 us). So the first cut's
  loop has never had its large-signal boost in the whole circuit: one cause of the crawl after
  the preset. The same levels may explain part of the whole circuit's higher holding current
  against the core alone (above): PMOS switches at EN with 0.47 V of gate drive. Open: the
  shifter's levels, the switch's n-well, and the boost measured in the whole circuit.

