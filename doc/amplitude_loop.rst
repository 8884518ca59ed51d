The amplitude loop's plant
==========================

What the amplitude loop (jq_pkdet, jq_agc_ota with R_Z and C_AGC, jq_vi) acts on: the envelope
of the oscillator when I_SETB is the input. The equations below are the plan's node equations
(architecture section 2) with the X stage's large-signal behaviour kept; the numbers are
measured by the ``plant`` bench (``benches/plant.py``) on the schematic, the oscillator loop of
jq_core as transistors with I_SETB from a bench fixture. Design review FC-1 and RA-1 asked for
them; architecture section 10 (5.4) asks that the loop be designed against them.

Equations
---------

Each DCC-CFA's X current is a nonlinear function of its Y voltage, the tap V/k of the other
node: ``Ix = F(V/k)``. Over one period of a quadrature oscillation of amplitude A at the nodes,
its fundamental is ``G(A) V/k`` with ``G(A) = 1/R'(A)``, the large-signal conductance of
``R' = R1 + R_X`` (describing function; ``G(0)`` is the small-signal ``1/R'``). ZN and ZP carry
``Ix``, ZB carries ``B Ix`` with ``B = I_SETB/I_A`` (the gain cell is translinear: B does not
depend on the amplitude within its range). With matched halves the node equations are::

    C dV1/dt = -G V2/k + (B G/k - 1/R3) V1
    C dV2/dt = +G V1/k + (B G/k - 1/R3) V2

and, with the excess phase Phi of the two integrators, the slowly varying amplitude obeys::

    dA/dt = sigma(I_SETB, A) A
    sigma = [ I_SETB G(A) / (k I_A) - 1/R3 - (G(A)/k) tan(Phi/2) ] / C

The holding current is the I_SETB at which sigma = 0::

    I_hold(A) = I_A [ k R'(A)/R3 + tan(Phi/2) ]

It falls as the amplitude rises when R'(A) falls (an X stage that expands), and rises when the
loop compresses. Near a working point (I_0 = I_hold(A_0), A_0) the envelope is linear in the
small changes i of I_SETB and a of A::

    da/dt = A_0 Kp i + p a,      a(s)/i(s) = A_0 Kp / (s - p)

    Kp = d sigma / d I_SETB = G / (k C I_A)                     (growth rate per unit I_SETB)
    p  = A_0 d sigma / dA   = -A_0 Kp dI_hold/dA                (the envelope's own pole)

Since I_A = V_R/R'_rep and R'_rep follows R', ``Kp`` is about ``1/(k C V_R)``: 1/(8 x 5.4 pF x
50 mV) = 4.6e11 /s per A, 0.46 /us per uA, whatever the tuning. Writing the X stage's
expansion as ``g' = -(1/R') dR'/dA`` (per volt of node amplitude), ``dI_hold/dA = -I_hold g'``
(the tan(Phi/2) part aside) and::

    p = A_0 g' / (R3 C)                 (k, V_R and the tuning drop out)

A pole p > 0 means that, with I_SETB held, the envelope runs away from A_0 (towards the next
stable amplitude); the amplitude loop must then hold it with proportional gain above p. p < 0
is a stable plant (the envelope settles by itself, at -p). The review's limit is p <= +0.2e5 /s
at 0.5 MHz (row ``plant_pole_0p5mhz``), a tenth of the crossover that 2 % settling in 30 us
needs. With R3 C = 47 kohm x 5.4 pF = 254 ns, 2e4 /s at 400 mV is g' <= 1.3 % per volt: the
large-signal R' may fall by at most 0.26 % between 300 and 500 mV.

The loop around it. With the detector's gain k_d (VPK per volt of amplitude, with its lag
H_d(s)), the OTA's gm into R_Z + 1/(s C_AGC), and jq_vi's G_vi (I_SETB per volt of VC), the
loop gain is::

    L(s) = k_d H_d(s) gm (R_Z + 1/(s C_AGC)) G_vi A_0 Kp / (s - p)

Its proportional part at high frequency is ``k_d gm R_Z G_vi A_0 Kp``: 4.3 to 5.2e5 /s in FC-1
(gm 0.274 uS, R_Z 667 kohm, G_vi 19 uA/V), about equal to the p measured there, hence the ring.

How the bench measures it
-------------------------

``benches/plant.py`` builds the loop of jq_core (the two DCC-CFAs wired as in jq_core and
jq_osc_net: R1, C1, C2, the R3 dividers, the kick switch) with jq_bias and jq_vcm, from
power-up, at the ISETX of 0.5, 1 and 2 MHz (the tuning table of benches/jqsim.py). In place of
jq_vi a bench fixture sets I_SETB of both halves from the instantaneous envelope
``E = |OUT_I - VCMO + j (OUT_Q - VCMO)|`` (behavioural sources, bench only)::

    I_SETB = I_C + 12 uA/V (AREF - E)

The proportional term makes the envelope steady whatever the plant's own pole (the closed
loop's pole is ``p - 12 uA/V x A Kp``, below -1e6 /s for the largest p met, +7e5 /s). Where the
envelope is steady its growth rate is zero, so the mean I_SETB there *is* the holding current
at the mean envelope: each steady state is a point (A, I_hold(A)), wherever it falls. I_C
integrates during the first step only (AREF = 400 mV), so that the later points fall near their
AREF, and is then held. AREF then steps to 330, 400 and 470 mV; at the end of each step the
means over the last two (or four) whole periods give a point, with the drift between the two
halves of the window as a check. The parabola through the three points gives I_hold and
dI_hold/dA at 400 mV, and::

    Kp = w0 / I_A            (w0 at the 400 mV point, I_A from DCC-CFA B's replica copy)
    p  = -0.4 V x Kp x dI_hold/dA

``Kp = w0/I_A`` is exact in the equations above (``w0 = G/(kC)`` and ``Kp = G/(k C I_A)``); it
needs the gain cell's B to be linear in I_SETB, which the DCC-CFA bench's B-accuracy row
covers. A reading of Kp from open runs (I_SETB stepped and held, the envelope's growth read
from whole-period means) was tried and dropped: at 0.5 MHz the envelope left 400 mV within one
period, too fast to read a rate around it (design notes).

Amplitudes are those of OUT_I and OUT_Q (what the detector reads; the buffer's gain is about
0.97), the time mean of E over whole periods.

Measured
--------

Schematic, ``signoff sim signoff/juniper_quad.toml plant --corner CORNER`` (bench ``plant`` as
committed; the tt run in build/signoff/juniper_quad.sim.plant, ss_cold in
build/signoff/plant_ss_cold_base). A is the output amplitude; I_A is the replica current at
that ISETX; Kp in /s per uA (also /us per uA x 1e6).

=====================  ============  ============  ============  ============  ============  ============
figure                 tt 0.5 MHz    tt 1 MHz      tt 2 MHz      ss_cold 0.5   ss_cold 1     ss_cold 2
=====================  ============  ============  ============  ============  ============  ============
ISETX (uA)             2.80          11.22         41.48         3.04          12.18         46.71
f at 400 mV (MHz)      0.487         0.979         1.961         0.525         1.010         1.974
I_A (uA)               6.71          12.47         24.75         8.60          14.71         28.96
I_hold at 400 mV (uA)  7.548         6.971         5.914         7.372         6.747         5.660
I_hold / I_A           1.124         0.559         0.239         0.857         0.459         0.195
Kp (/s per uA)         4.56e5        4.93e5        4.98e5        3.83e5        4.31e5        4.28e5
dI_hold/dA (uA/V)      -3.93         -1.24         +0.60         -4.47         -1.56         +0.90
pole p (/s)            +7.17e5       +2.45e5       -1.19e5       +6.85e5       +2.70e5       -1.54e5
=====================  ============  ============  ============  ============  ============  ============

The steady points behind them (A in mV : I_hold in uA): tt 0.5 MHz 311 : 7.889, 413 : 7.495,
520 : 7.058; tt 1 MHz 335 : 7.048, 412 : 6.955, 491 : 6.850; tt 2 MHz 351 : 5.885, 418 : 5.925,
484 : 5.965 (command.log of the run).

ff_hot: not measured. At 0.5 and 1 MHz the loop in the bench did not oscillate after the kick's
release: within one period OUT_Q settled about 0.45 to 0.5 V below VCMO and OUT_I near
-0.05 V, and stayed there (design notes); the bench stops with "no oscillation". The whole
circuit (sweep) does oscillate at ff_hot, so the difference lies in the bench's surroundings of
the loop, not found yet.

Row ``plant_pole_0p5mhz`` (p at 0.5 MHz at most +0.2e5 /s): missed at tt (+7.2e5) and
ss_cold (+6.9e5), not measured at ff_hot. At 1 MHz the plant is unstable too (+2.5e5 /s,
about half the loop's proportional gain of FC-1), at 2 MHz stable.

For the preset of jq_vi
~~~~~~~~~~~~~~~~~~~~~~~

The holding currents at 400 mV above, with the present preset ``1.167 IB - 0.175 I_A``
(IB = 10 uA, I_A from the table): at tt 10.49 uA at 0.5 MHz (1.39 x I_hold), 9.49 at 1 MHz
(1.36 x), 7.34 at 2 MHz (1.24 x); at ss_cold 10.16 (1.38 x), 9.10 (1.35 x), 6.60 (1.17 x). The
holding current is close to ``I_A (k R'/R3 + tan(Phi/2))`` only in shape: I_hold/I_A falls from
1.12 to 0.24 over the tuning range at tt, about as k R'/R3 (1.26 to 0.31 with R' = 7.4 and 1.84
kohm) less 0.07 to 0.14. A preset of 1.1 to 1.16 times the holding current needs both
coefficients set again from these figures (and from ff_hot's, once measured).

What would remove it
--------------------

``p = A g'/(R3 C)``: with R3 and C fixed by the tuning and B-range budgets (DR-4), only the X
stage's expansion g' at the low tuning end can move, from 44 % per volt to 1.3 %. The sizes
cannot do it within the power row (design notes: W/L of the translinear loop down by 3 and the
ISETX map's slope doubled gave +1.7e5 /s at about +0.8 mW). Candidates, each a change of the
DCC-CFA's topology, for its redraw:

- *A class-AB stage whose mean current sum is held.* In weak inversion ``Ix = 2 I_Q sinh(u/U)``
  and ``I3 + I4 = 2 I_Q cosh(u/U)``. If a slow loop in the cell held the mean of ``I3 + I4``
  over a period at ``2 I_Q`` (trimming the chain's bias from a copy of I3 + I4), the describing
  function would turn from ``1 + a^2/8`` to ``1 - a^2/8`` (a = peak u/U: the fundamental of
  sinh is 2 I1(a), the mean of cosh I0(a)); holding half of it cancels the cubic term. The
  servo's pole enters the envelope's dynamics and must sit far from the amplitude loop's
  crossover.
- *A loss with the negative conductance's own shape.* Most of R3's loss replaced by a copy of
  -Ix of the cell whose ZB feeds the node (a second inverting output; DCC-CFA A has none free
  for N2), with R3 raised: the expansion then cancels in ``B G/k - w G/k``, and what is left
  scales with 1/R3. R3 ten times larger gives p/10; the tap's source resistance into Y limits
  how far this goes.
- *A larger k with R' smaller in proportion* halves Ix/I_Q for each doubling of k, at twice the
  X stage's current.

The linearized candidate (jq_xlin)
----------------------------------

A fourth way, built as the cell xschem/jq_xlin, which goes inside jq_dcc_cfa on its nodes xb, xa and xac (not yet placed): the X
stage's chain current is trimmed by a copy of the class-AB sum, ``I_B = (1 + b) I_B0 -
b (I3 + I4)/4`` with b = 9/32, so that in weak inversion::

    Ix = 2 I_Q sinh(u) (1 + b) / (1 + b cosh(u))

whose cubic term cancels at b = 1/2 (the real devices, partly in moderate inversion, need
less). At quiescence the trim is exactly b I_B0, so R', the tuning table and the replica's I_A
stay as they were. Design notes ("Amplitude-loop plant") give the attempts and the DC latch that
the clamp MLK2 removes.

Plant bench with the candidate in jq_core (commit 87d0b54, ``signoff sim
signoff/juniper_quad.toml plant --corner CORNER``):

=====================  ============  ============  ============  ============  ============  ============
figure                 tt 0.5 MHz    tt 1 MHz      tt 2 MHz      ss_cold 0.5   ss_cold 1     ss_cold 2
=====================  ============  ============  ============  ============  ============  ============
ISETX (uA)             3.05          11.80         42.89         3.19          12.58         47.65
f at 400 mV (MHz)      0.432         0.926         1.923         0.453         0.941         1.934
I_A (uA)               6.93          12.79         25.18         9.50          14.95         29.25
I_hold at 400 mV (uA)  8.92          7.64          6.03          8.87          7.39          5.70
Kp (/s per uA)         3.91e5        4.55e5        4.80e5        3.00e5        3.96e5        4.15e5
dI_hold/dA (uA/V)      +0.74         +1.31         +1.54         +1.04         +1.87         +2.09
pole p (/s)            -1.16e5       -2.39e5       -2.95e5       -1.25e5       -2.96e5       -3.47e5
=====================  ============  ============  ============  ============  ============  ============

The row's limit (+0.2e5 /s at 0.5 MHz) is met at tt and ss_cold with the candidate; at ff_hot
the bench gave no value (its 0.5 MHz loop held no oscillation at the 0.33 V step, mean envelope
0.12 V; the bench's ff_hot problem above). The plant is now stable by itself: with I_SETB held
the envelope settles at -p, and the amplitude's sensitivity to I_SETB is 1/(dI_hold/dA), 0.5 to
1.4 V per uA. This turns the loop's task around: the preset no longer needs to sit close above
the holding current to avoid a runaway, but any excess carries the envelope to the clipping level
(the compression is too weak to stop it), where the first-cut detector cannot read it. What the
loop needs before the candidate goes into jq_core is in the design notes' last items.
