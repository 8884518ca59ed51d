Mismatch of the matched halves at 2 MHz
========================================

The specification holds the quadrature error to 3 degrees and the amplitude match to 5 % at
2 MHz under mismatch (locked rows ``phase_2mhz_mismatch`` and ``match_2mhz_mismatch``). The first
whole-circuit sign-off run missed both on its ten samples at tt (quad2m: 0.14 to 3.68 degrees,
1.1 to 6.4 %; design review FC-8), and the review (RA-4) asked for a block-level run that
samples more than R': B with its replica, the excess phase, and the paired currents of jq_vi and
jq_bias. This page gives that run, its figures and the share of each contributor, and the sizes
proposed for what dominates. All figures are from the schematic, at tt (3.3 V, 27 C).

Method: the ``mism`` bench
--------------------------

``benches/mism.py`` is a command bench (bench ``mism`` in ``signoff/juniper_quad.toml``). One
sample is one run with the sign-off's seed; the kit's mismatch models are in its header
(``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``). In those models every instance
draws its own values: MOS ``delvto`` with sigma 7 mV um (hv NMOS) and 4.5 mV um (hv PMOS) over
sqrt(W L), ``factuo`` 0.5 % um and 0.4 % um, W and L 3 nm; rppd sheet resistance 1.5 % and W, L
0.01 um; cmim area 1 % um over sqrt(area). Instances repeated in the netlists (the eight cmim units
of each node, R3's units, matched transistors) each draw their own.

The deck is the core's two DCC-CFAs in their real surroundings, wired as in
``spice/jq_core.spice``: jq_bias (IB_DCA and IB_DCB through 0 V senses), jq_vcm, jq_vi (ISBA and
ISBB through 0 V senses, AGC_RUN high), jq_pkdet on both outputs, the kick switch (off), both
eight-unit cmim arrays, R1 and the R3 dividers, the wire loads, and the output loads
5 pF || 50 kohm to VCMO. Bench fixtures only: IBIAS and the two ISETX from ideal sources (driven
equal), VC (the OTA's output) from a source, the level shifters' static outputs through 1 kohm,
N2 held at VCM by a 0 V source that carries the AC drive, and N1 held at VCM for DC only, through
1 MH (1.3e13 ohm at 2 MHz), so that N1 is free at the signal frequency.

The run has no transient. Step 0 solves the operating point from scratch (dynamic gmin
stepping, about 12 s) and prints every node; the main run starts from those nodes as
``.nodeset`` and makes five operating points with AC runs:

1. ISETX for 2 MHz: the admittance that N2's hold sees with N1 free is
   y_in = det(Y) / y11, whose imaginary part is C (w0^2/w - w); its zero at 1.9 and 2.1 MHz
   gives f0, and ISETX is scaled by (2 MHz / f0)^(1/0.7), twice.
2. At two VC (0.85 and 1.05 V) and three frequencies (1.9, 2.0, 2.1 MHz): y_in, V1/V2, Ix of
   each half, the tap voltages, the voltage across each R1, the four Z pin currents (ZN and ZB
   of A, ZP and ZB of B), both outputs against VCMO; and the DC pairs I_SETB and IB_DC.
3. The same at the first VC with 1 % more bias current into DCC-CFA A (a 0.1 uA fixture
   source), for how B and R_X follow the bias current.

The amplitude loop holds the oscillation where y_in = 0 (its real part through VC, its
imaginary part through the frequency). The bench finds that root on the bilinear surface through
the four (f, VC) points, and reads at the root:

- ``mism.phase_deg``: lag of OUT_Q behind OUT_I less 90 degrees, signed (quad2m prints its
  magnitude);
- ``mism.match_pct``: ``100 (|OUT_I| - |OUT_Q|) / mean``, signed, both about VCMO;
- the block quantities of each half and their differences d = (A - B) / mean: R' = V_Y/Ix,
  R1, R_X = R' - R1, B = ZB/Ix, the X-to-Z gain of the used outputs (ZN of A, ZP of B), the tap
  ratio, the node capacitance, the buffers' O/W, and their lags;
- the linear budget of both figures, one term per contributor, from the node equations of
  ``jq_core`` (architecture section 2)::

     phase = B/2 (dB - dR' + dt) + 1/2 (G1/(w C1) - G2/(w C2))
             + 1/2 (lag_ZP,B - lag_ZN,A) + 1/2 (lag_Y-X,B - lag_Y-X,A) + (lag_buf,B - lag_buf,A)
     match = 1/2 (dg_Z - dR' + dt - dC) + dg_buf

  dB is split into the I_SETB pair (jq_vi), the bias pair (jq_bias, through the measured
  d ln B / d ln IB = -0.96) and the rest, the gain cell and the replica's own mismatch; dR' into
  R_X and R1. The budget's sum against the exact figure is printed (``lin_resid_*``): its
  correlation with the exact figure over the samples is 0.998 (phase) and 0.997 (match), so
  no contributor is left out.

The rows ``mism_match_3sigma`` and ``mism_phase_3sigma`` take the sign-off's statistic
``3sigma`` over 50 samples: mean - 3 sigma and mean + 3 sigma, each held within +-5 % and
+-3 degrees, so the systematic part (the mean) is inside the limit too. A sample costs 17 CPU
seconds alone on the machine (about 12 of them the first operating point) and about 25 s with
the machine shared: 50 samples 15 to 20 CPU minutes.

What the bench does not see: it is small-signal at the oscillation's operating point; the
large-signal behaviour of the X stage and the detector, and the amplitude loop's own offset,
are left to quad2m's whole-circuit samples. Its seeds draw other values than quad2m's (other
decks, other instance order), so the two agree in distribution, not sample by sample.

Results at tt (schematic, 100 samples)
--------------------------------------

Run: ``signoff sim signoff/juniper_quad.toml mism --corner tt --samples 100 -j 2 --out
/tmp/h3/run_s100`` (seeds 1 to 100, the sign-off's own; 30 minutes on two processes with the
machine shared). Its table gives the rows' statistic; the
sigmas of the other figures are over the same 100 samples.

.. list-table:: Predicted phase error and amplitude match at 2 MHz (mism, tt, 100 samples)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma .. mean + 3 sigma
     - Limit
   * - ``mism.phase_deg`` (Q's lag - 90 deg)
     - -1.97 deg
     - 1.10 deg
     - -5.26 .. 1.32 deg
     - +-3 deg: missed
   * - ``mism.match_pct`` ((I - Q)/mean)
     - +1.21 %
     - 2.63 %
     - -6.69 .. 9.11 %
     - +-5 %: missed

The same bench with no mismatch (``signoff sim ... mism --corner tt``) predicts -1.88 degrees and
2.12 %: the whole circuit's tt run gave 1.46 degrees (quad2m, magnitude) and 1.97 % (sweep at
2 MHz). The ten whole-circuit samples (0.14 to 3.68 degrees, 1.1 to 6.4 %) lie inside the spread
predicted here. The solved point: ISETX 44.0 uA (sigma 2.2), 1.993 MHz, R' 1.84 kohm, B 0.238,
I_SETB 5.78 uA, I_A 25.5 uA, node capacitance 5.24 pF.

.. list-table:: Differences of the halves, (A - B)/mean, 1 sigma (mism, tt, 100 samples)
   :header-rows: 1

   * - Quantity
     - Sigma
     - Mean (systematic)
   * - B = ZB/Ix (gain cell, replica, I_SETB, bias)
     - 16.2 %
     - -0.6 %
   * - X-to-Z gain, ZN of A against ZP of B
     - 4.51 %
     - -1.0 %
   * - R_X
     - 2.52 %
     - -1.0 %
   * - R' = R1 + R_X
     - 2.18 %
     - -0.9 %
   * - R1 (rppd 4u x 3.58u)
     - 0.52 %
     - 0.0 %
   * - I_SETB pair of jq_vi (ISBA, ISBB)
     - 0.48 %
     - 0.0 %
   * - bias pair of jq_bias (IB_DCA, IB_DCB)
     - 0.60 %
     - 0.1 %
   * - tap ratio of the R3 dividers
     - 0.48 %
     - 0.2 %
   * - node capacitance (cmim arrays and the pins on each node)
     - 1.00 %
     - 3.9 %
   * - buffer gain O/W (magnitude) against VCMO
     - 0.86 %
     - 3.4 %

The lags at 2 MHz (mean, sigma): ZN of A 0.82 and 0.03 degrees, ZP of B -0.13 and 0.02, ZB of A
3.27 and 0.60, ZB of B 3.59 and 0.40, Y to X 2.34 (A) and 2.70 (B), buffers against VCMO 6.88
(A, sigma 0.15) and 3.77 (B, sigma 0.58).

.. list-table:: Shares of each contributor (mism, tt, 100 samples): the term's sigma, and its
   share of the variance (covariance with the budget's sum over its variance)
   :header-rows: 1

   * - Contributor
     - Phase: sigma
     - Phase: share
     - Match: sigma
     - Match: share
   * - B, gain cell and replica (own)
     - 1.09 deg
     - 92 %
     -
     -
   * - B, I_SETB pair (jq_vi)
     - 0.03 deg
     - 0.7 %
     -
     -
   * - B and R_X, bias pair (jq_bias)
     - 0.04 deg
     - 0.1 %
     -
     -
   * - R_X
     - 0.15 deg
     - 0.8 %
     - 1.09 %
     - 22 %
   * - R1
     - 0.005 deg
     - 0.1 %
     - 0.04 %
     - 0.1 %
   * - X-to-Z gain (ZN of A, ZP of B)
     -
     -
     - 2.26 %
     - 76 %
   * - X-to-Z lag, Y-to-X lag
     - 0.02, 0.05 deg
     - -0.5, -1.0 %
     -
     -
   * - R3 tap ratio
     - 0.03 deg
     - -0.4 %
     - 0.24 %
     - 1.2 %
   * - node conductance and capacitance (C1/C2)
     - 0.26 deg
     - -2.5 %
     - 0.50 %
     - -1.0 %
   * - buffers and the VCMO return
     - 0.67 deg
     - 11 %
     - 0.86 %
     - 1.7 %
   * - budget's sum against the exact figure
     - 1.105 deg
     - correlation 0.998
     - 2.58 %
     - correlation 0.997

The node and buffer terms are correlated with each other and largely cancel: their net share is
small, and a run with the mismatch of every DCC-CFA device but the buffer's switched off gives
0.21 degrees and 0.38 % (below). The cmim arrays themselves draw 0.05 % a unit (0.017 % for eight):
the node term is the pins on the node, not C1/C2.

Where it comes from inside jq_dcc_cfa
-------------------------------------

Scratch runs (not committed): the same bench with ``mm_ok=0`` on every device of jq_dcc_cfa but
one group (the other cells and the passives keep theirs), 15 samples each, tt. Sigma of the
differences of the halves, and of the predicted figures:

.. list-table:: One device group of jq_dcc_cfa at a time (scratch, mism, tt, 15 samples each)
   :header-rows: 1

   * - Group (devices as in the .sch)
     - dB
     - dg_Z
     - dR_X
     - phase
     - match
   * - gain cell: MD0-2, MDC1/2, MGA/B, MGCA/B, tail MNSB/MNTB, output mirrors MPO10-21, MNO30/31
     - 12.7 %
     - 0.01 %
     - 0.25 %
     - 0.92 deg
     - 0.55 %
   * - replica and I_A copies: the devices named ...R, R1R0-3, RVR0-19, MPVR, MPR0/1, MNS0/1, MNA0-3, MPA0-2
     - 9.2 %
     - 0.01 %
     - 0.22 %
     - 0.71 deg
     - 0.46 %
   * - Ix/16 copies into the gain cell: MPT3, MNU3, MNX2, MPY2 (and cascodes)
     - 8.7 %
     - 0.01 %
     - 0.20 %
     - 0.63 deg
     - 0.37 %
   * - ZN inverters: MPT2, MNU2, MNX0/1, MPY0/1 (and cascodes)
     - 4.1 %
     - 4.19 %
     - 0.27 %
     - 0.49 deg
     - 2.10 %
   * - ISETX map and chain sources: MNSX, MNSXA, MNI00-03, MPQ, MPNQ, MNQ, MS2, MSB, MSA (and cascodes)
     - 4.1 %
     - 0.01 %
     - 1.74 %
     - 0.42 deg
     - 0.80 %
   * - buffer: MB*, MBS*
     - 0.5 %
     - 0.00 %
     - 0.21 %
     - 0.21 deg
     - 0.38 %

The last line of the table is the floor that the DCC-CFA's buffer and everything outside the
DCC-CFA leave (jq_bias, jq_vi, jq_vcm, jq_pkdet, R1, R3, cmim): 0.21 degrees and 0.38 %. A run
with only the X stage's translinear loop (M2, MC2, MNM2, MNM6, MNCM6, M6, M5, M8, M3, M4) gave
dR_X 2.68 %, 0.25 degrees and 1.17 % (15 samples). The groups' variances add up to the whole
within the noise of 15 samples (a sigma from 15 samples is good to about +-18 %): dB 12.7, 9.2,
8.7, 4.1 and 4.1 % against 16.2 %.

So the phase error is B's mismatch, and B's mismatch is the gain cell's small mirrors (the tail
copy MNTB 2u/2u, the output mirrors MPO10-21 at 1.2u/0.5u and MNO30/31 at 0.5u/0.5u), the
replica with its I_A copies, and the four Ix/16 copies into the gain cell's diodes, single
fingers of 1u/0.5u (PMOS) and 0.5u/0.6u (NMOS): 0.3 to 0.5 um2, 6 to 13 mV of threshold sigma.
The amplitude match is the ZN inverters (their diodes MNX0, MPY0 and the copies MPT2, MNU2 at
3 fingers of 0.5u/0.6u and 1u/0.5u) and R_X, shared between the ISETX map (MNSXA is one 2u/8u
finger) and the translinear loop.

Systematic part
---------------

With no mismatch the bench predicts -1.88 degrees and +2.12 %; over the samples the means are
-1.97 degrees and +1.21 %. The largest systematic term is not in the DCC-CFA: the outputs are
measured against VCMO, and VCMO's source impedance at 2 MHz is about 0.50 kohm (scratch run of
the mism deck at tt: v(VCMO) against the two load currents). The two load currents, in
quadrature, make a common ripple on VCMO that turns OUT_I and OUT_Q against VCMO by about
+-1.6 degrees in opposite senses: the buffers' lags are 6.66 (A) and 6.47 degrees (B) against
VCM, 6.92 and 3.75 degrees against VCMO, -3.1 degrees of quadrature error and +3.4 % of amplitude
difference (the ``ph_buf`` and ``am_buf`` means). The node terms (+1.1 degrees, -2.0 %) and the
X-to-Z lags of ZN against ZP (-0.48 degrees) take part of it back. The same run shows VCM moving
47 mV for 1 V on N2 at 2 MHz (the Ix, R3 and unused-Z currents returned to VCM).

Proposed sizes (jq_dcc_cfa; not committed: the X stage is being redesigned)
---------------------------------------------------------------------------

Each change keeps every mirror's ratio and its devices' L equal (so no systematic change of B or
of the Z gains). "Checked" names the scratch run (the mism bench on a copy of the netlist with
the change, tt); the others are predictions from the groups above and the kit's area law
(sigma over sqrt(W L) at the same current density).

P1, ZN inverters at full scale (checked). NXI and PXI carry I3 and I4, not 3/16 of them:

- MPT2 16u/0.5u ng=16 (was 3u ng=3), MPCT2 32u/0.5u ng=16 (6u ng=3);
- MNU2 8u/0.6u ng=16 (1.5u ng=3), MNCU2 16u/0.6u ng=16 (3u ng=3);
- MNX0 8u/0.6u ng=16 (1.5u ng=3), MNCX0 16u/0.6u ng=16 (3u ng=3);
- MPY0 16u/0.5u ng=16 (3u ng=3), MPCY0 32u/0.5u ng=16 (6u ng=3);
- MNX1, MPY1 (ZN), MNX2, MPY2 (into D2) unchanged: their ratios to the new diodes are the old
  ratios to I3 and I4. Cost: 13/16 of I3 + I4 more a DCC-CFA.

Scratch run, 30 samples: dg_Z 3.60 % (was 4.51), dB 12.9 % (16.2: the NXI and PXI diodes also
feed D2), match -5.34 .. 8.42 % (mean 1.54, sigma 2.29), phase -4.03 .. 1.03 degrees (mean
-1.50, sigma 0.84); with no mismatch -1.56 degrees and 2.11 %, the ZN lag 0.27 degrees (0.82).
Less than the area law gave (4.2 to 1.8 % for the group): what is left of dg_Z is the Z mirrors
at L = 0.5 and 0.6 um themselves (MPT0/1, MNU0/1, MNX1, MPY1).

P2, the gain cell's tail and output mirrors at four times the area (W and L doubled, same
ratios; checked with P1, below):

- MNSB 8u/4u ng=2 (was 4u/2u ng=2), MNTB 4u/4u (2u/2u): the tail I_SETB/2;
- MPO10 2.4u/1u (1.2u/0.5u), MPO11 9.6u/1u ng=4 (4.8u/0.5u ng=4), MPO20 2.4u/1u (1.2u/0.5u),
  MPO21 2.4u/1u (1.2u/0.5u), MNO30 1u/1u (0.5u/0.5u), MNO31 4u/1u ng=4 (2u/0.5u ng=4);
  cascodes unchanged. The output nodes O1, O2, NO2 carry four times the gate capacitance: the
  ZB lag rises (below); ZB's lag enters the quadrature only through a node susceptance of
  B sin(lag) (architecture section 2): 0.4 % of w C, 0.2 % of amplitude, for a degree of
  difference between the halves.

P3, the Ix/16 copies into D1 and D2 (MPT3, MNU3, MNX2, MPY2: single fingers, 0.3 to 0.5 um2).
Their ratio to the T, U, NXI, PXI diodes (unit fingers at L = 0.5 and 0.6 um) cannot take more
area at the same L without more fingers. Proposed: four fingers each (Ix/4 into D1 and D2) with
the gain cell's diode bias at I_A/2 (D0, D1, D2 and the I_A copies MPA1, MPA2 scaled by 4, the
tail and the output mirror ratio nd kept), which keeps the modulation depth Ix/(2 I_A) and
halves the copies' sigma. Predicted from the group: 8.7 to 4.4 % of dB. Cost: the gain cell at
I_A instead of I_A/4, about 19 uA more a DCC-CFA at 2 MHz. Not checked (a redesign of the gain
cell's bias; doubling only L of the copies would change their ratio to the L = 0.5 um diodes).

P4, the replica's chain sources and mirrors and the I_A copies at four times the area: MS2R,
MSBR, MSAR, MNM2R, MNM6R and MPR0/1, MNS0/1, MNA0-3, MPA0-2 with four times the fingers at the
same W/L of a finger where they copy a main-stage device (MS2R, MSBR, MSAR share PQ and NQ with
MS2, MSB, MSA: the replica at the main stage's scale, about 3/4 of the X stage's chain current
more), W and L doubled where both sides of a mirror are replica devices (MPR0/1, MNS0/1,
MNA0-3, MPA0-2). Predicted from the group: 9.2 to 4.6 % of dB. Not checked. (A first scratch
run that put P1 and P2 together with L doubled in P3's copies and in the replica's devices, MS2R,
MSBR and MSAR against the L = 2 um PQ diode among them, moved B so far that the bench's solve
left its points, y_in = 0 at 2.29 MHz and VC 0.63 V, and stopped: a ratio must not be changed
through L.)

P5, R_X (for the X-stage redesign): dR_X sigma 2.52 %, about 40 % of its variance from the ISETX
map (MNSXA is one finger 2u/8u, 1.75 mV; MPQ 8u/2u) and 60 % from the translinear loop. Four
fingers of MNSXA (8u/8u ng=4, the PQ line at iq/4 with MPQ 32u/2u ng=4 and the chain's ratios to
PQ divided by 4) halves the first part; a loop at four times the area halves the second:
predicted dR_X 1.3 %, 0.55 % of amplitude.

P6, Z mirrors at L = 1 and 1.2 um (MPT0/1, MNU0/1, MNX0/1, MPY0/1 with W doubled): what is left
of dg_Z after P1 (3.6 %) to about 1.8 %, at the cost of the X-to-Z lag (the mirror poles fall
about four times: ZN's lag from 0.27 to about 1 degree at 2 MHz; the dcc_phase_xz row is 1.5
degrees and is already missed at ff_hot). Not checked.

jq_bias and jq_vi need no change: the bias pair differs by 0.60 % (MM1, MM2 8u/8u at Vov 0.4 V)
and the I_SETB pair by 0.48 % (MA0, MB2 56u/4u), 0.04 and 0.03 degrees of phase, under 1 % of
the variance. jq_bias is left as it is.

P1 with P2 (checked): scratch run, 30 samples, the same seeds as P1's run (the netlist's
instances and their order unchanged, so each sample draws the same values and the two runs
compare sample by sample): dB 10.6 % (12.9 with P1 alone), phase -3.57 .. 0.53 degrees (mean
-1.52, sigma 0.68), match -5.30 .. 8.34 % (mean 1.52, sigma 2.27; dg_Z and dR_X unchanged,
3.58 and 2.42 %). With no mismatch -1.58 degrees and 2.13 %, B 0.243; the ZB lags 4.2 and
5.0 degrees (2.8 and 3.6 with P1 alone).

.. list-table:: Predicted sigmas at 2 MHz, tt (mism bench; "checked" rows are scratch runs of the
   bench on a copy of the netlist, "predicted" rows scale the groups by the kit's area law)
   :header-rows: 1

   * - Case
     - dB
     - dg_Z
     - dR_X
     - phase: mean, sigma, mean +- 3 sigma
     - match: mean, sigma, mean +- 3 sigma
   * - now (100 samples)
     - 16.2 %
     - 4.51 %
     - 2.52 %
     - -1.97, 1.10, -5.26 .. 1.32 deg
     - 1.21, 2.63, -6.69 .. 9.11 %
   * - P1, checked (30 samples)
     - 12.9 %
     - 3.60 %
     - 2.44 %
     - -1.50, 0.84, -4.03 .. 1.03 deg
     - 1.54, 2.29, -5.34 .. 8.42 %
   * - P1 + P2, checked (30 samples)
     - 10.6 %
     - 3.58 %
     - 2.42 %
     - -1.52, 0.68, -3.57 .. 0.53 deg
     - 1.52, 2.27, -5.30 .. 8.34 %
   * - P1 to P4, predicted
     - 7.4 %
     - 3.6 %
     - 2.4 %
     - about -1.5, 0.54, -3.1 .. 0.1 deg
     - about 1.5, 2.2, -5.1 .. 8.1 %
   * - P1 to P6, predicted
     - 7.4 %
     - 1.8 %
     - 1.3 %
     - about -1.5, 0.54, -3.1 .. 0.1 deg
     - about 1.5, 1.13, -1.9 .. 4.9 %

Neither row is met by the DCC-CFA's sizes alone. The phase row also needs the systematic term
(mean about -1.5 degrees), most of it the VCMO return above; the match row needs the Z mirrors
(P6) and R_X (P5) as well as P1, and P6 pays in X-to-Z lag. What is left for whoever owns the
blocks: jq_dcc_cfa (P1 to P6, the X stage with its redesign), jq_vcm (VCMO's impedance at
2 MHz, about 0.5 kohm). jq_bias and jq_vi are not the cause.

Scratch runs named here (not committed; /tmp/h3): the groups ``g_gain``, ``g_repl``,
``g_zbin``, ``g_zn``, ``g_isetx``, ``g_xcore``, ``g_buf`` (15 samples each), ``p1`` and ``p12``
(30 samples each, seeds 1 to 30), each ``signoff sim signoff/juniper_quad.toml mism --corner tt
--samples N -j 2`` in a copy of the worktree with the netlist changed.
