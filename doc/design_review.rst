Design review
=============

The project's table of review findings: one row for each finding of the plan's review
(*Juniper-quad: design review of the plan*, DR-1 to DR-10), of the second review of the plan
(cases 1 to 3, R2-1 to R2-3), and of the reviews of the project's changes to the plan
(*Changes to the plan of record*: rows C-n for sections A to D, R3-n for section F, R4-n for
section G), and of the review of the first whole circuit and of its amendments (*Juniper-quad:
design review of the plan*, sections "Review of the first whole circuit", FC-1 to FC-10, and
"Review of the amendments", RA-1 to RA-5), and row I14 for the whole circuit at the crossings
(issue 14). Each row gives the failing case, its severity, the
fix or the reason for none, the test or run that covers it, and whether that run exists yet.
"Exists" means the bench is in the sign-off configuration and runs in CI; what it measured is
in the README's table of results with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 18 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - DR-1
     - In the paper's topology B1/(R1+RX1) held fixed freezes FO; tuning RX1 alone moves
       V1/V2 4:1 over 0.5 to 2 MHz.
     - blocks tuning or amplitude rows
     - Two lossless integrators through unity Z outputs, each ZB tied to its own Y's node
       against the rppd loss (spice/jq_core.spice).
     - tune; sweep (amp_flat, amp_match); quad2m
     - yes
   * - DR-2
     - Crossover 10 kHz, zero 3 kHz: unwinding a 1.5 B_nom start preset takes 1.2 to 2 ms
       at 0.5 MHz, clipped all the while.
     - blocks startup at every corner; CI time
     - I_A = V_R/R' from a replica X stage, so the loop gain does not move with tuning; zero
       8 kHz; a preset that follows the holding current (changes F, G); the OTA's pair at 44 nA
       (crossover 85 kHz in the stand-in). Unmet at 0.5 MHz: the loop rings there (design notes).
     - startup at 0.5 MHz; agc; agcblk (project)
     - startup, agc: yes; crossings of the ranges: not yet
   * - DR-3
     - One X stage cannot be linear at 0.5 MHz and fit headroom and power at 2 MHz with k = 4.
     - blocks THD, or tuning and power at ss
     - k = 8, R1 <= 250 ohm, X stage near IC 0.35 at 0.5 MHz; I_Q R_X = V_eff/4 in the plan.
     - dcc block bench (Ix HD3, saturation margins at both tuning ends); sweep THD; power
     - yes (dcc at the sign-off's corners; ss at 85 C only by hand)
   * - DR-4
     - Excess phase pushes B_crit at 2 MHz below the gain cell's floor (0.074 at ss, -20 C).
     - blocks amplitude and THD at 2 MHz
     - R3 = 47 kohm (B_crit 0.31 at 2 MHz), B range 0.2 to 2.5, X-to-Z poles above 80 MHz.
     - dcc (X-to-Z phase at 2 MHz); sweep and quad2m with the steady B
     - yes (sweep and quad2m print b and b_in_range)
   * - DR-5
     - A fixed 1.3 us detector decay gives mean VPK/peak 0.815 at 0.5 MHz and 0.931 at 2 MHz;
       AMP_OK chatters at 0.5 MHz.
     - blocks amp_i, amp_q, amp_flat
     - One hold for the four half-waves, discharge proportional to f0 (I_A/4 from the replica),
       AMP_OK on the same scale.
     - pkdet block bench (mean VPK/peak at 0.5, 1, 2 MHz); READY in startup
     - yes
   * - DR-6
     - At ff, 85 C, ISETX = 1 uA the fixed preset is below B_nom, the kick decays during bias
       settling, AMP_OK never rises; FAULT restarts with no kick; READY rises while clipped.
     - blocks tune_low at ff; READY false
     - Tracking preset; KICK held through bias settling and re-applied at every start; AMP_OK
       a window; FAULT after a time-out, with a fresh kick.
     - tune at 1 uA at every corner and both temperatures; startup (READY against the
       envelope); the logic's sequence bench (loss of amplitude, FAULT, restart)
     - tune, startup, sequence bench: yes; the ctrl bench around the model: not yet
   * - DR-7
     - A rail-to-rail level shifter puts 3.6 V on switch gates and its own PMOS gates at
       VDDA = 3.6 V.
     - risks every row at ff
     - Limited gate swings (X, XB pairs) and stacked devices; no device over 3.3 V.
     - ls block bench (vmax_v at 3.6 V); the own device-voltage report over the ff runs
     - ls: yes; device-voltage report over the whole circuit: not yet (listed)
   * - DR-8
     - AM and FM sidebands add to -40.0 dBc in the worst phase; the loop's peaking makes it
       -39.6 to -39.0 dBc.
     - risks supply_sideband
     - Budgets: FM pushing <= 3 %/V, closed-loop AM pushing <= 0.25/V: -45 dBc worst.
     - psrr at every corner; a model sweep of the tone 50 to 200 kHz
     - psrr: yes; model sweep: not yet (no model)
   * - DR-9
     - Searches by oscillator runs and long settling: 2.4 ms simulated a corner, 4.5 to 7
       CPU-hours.
     - risks CI
     - ISETX from a DC/AC run of one DCC-CFA and the f0 formula, checked by one oscillator run
       (benches/jqsim.py); CPU seconds per simulated us measured.
     - CI's time per bench, in the closing note; speed target in the Makefile
     - bench times: yes; speed target: not yet
   * - DR-10
     - "R3 split k:1" gives V/(k+1): f0 falls by k/(k+1).
     - risks tune_high
     - R3a:R3b = (k-1):1, eight equal units, seven and one (spice/jq_core.spice).
     - tune at ss with ISETX = 100 uA
     - yes
   * - R2-1
     - A start at 0.5 MHz, CLK 5 MHz, grows through the 0.9 to 1.1 AREF window in 0.26 us,
       faster than AGC_RUN's two-cycle hold: the loop never closes, FAULT at the time-out.
     - blocks startup at a slow clock
     - The comparator gives AMP_LO and AMP_HI apart; AGC_RUN from AMP_LO alone; the window
       for READY and loss (change A).
     - sequence bench case 3 (tb/jq_ctrl_seq_tb.sv); startup at CLK 5 and 20 MHz
     - yes (startup_5, startup_20 at tt)
   * - R2-2
     - KICK clamps only N1; N2 integrates 50 mV x w0 (0.63 V/us at 2 MHz) into clipping
       before the release.
     - blocks startup, risks FAULT
     - jq_kick holds N1 at VCM + 50 mV and N2 at VCM, released together (change B).
     - startup; a check of both nodes at release at 0.5 and 2 MHz and the slowest clock
     - startup: yes; node check at release: not yet (listed)
   * - R2-3
     - At CLK 20 MHz the 64-cycle kick ends 1.8 us before the bias settles; the 300-cycle
       time-out is 15 us, before a slow start can finish.
     - blocks startup at a fast clock
     - KICK 128 cycles, AMP_LO within 640 cycles, READY within 2048 (change C).
     - sequence bench (kick length, time-out); startup at CLK 20 MHz
     - yes (startup_20 at tt)
   * - C-1
     - The replica's 50 mV V_R compresses near weak inversion: I_A = gamma V_R/R', gamma up to
       about 1.2 at ISETX = 1 uA, cold; the 1.2 preset then gives B/B_crit 0.98 to 1.02, a
       48 us growth, a FAULT at the 640-cycle time-out and a re-kick that repeats it forever.
     - risks startup and main at every corner
     - The grow time-out hands over to the amplitude loop instead of re-kicking (rtl/jq_ctrl.sv);
       the preset follows I_A (change G), set from the holding currents measured at tt.
     - sequence bench case 5; startup; gamma in the dcc block bench
     - sequence bench: yes; gamma row: not yet (listed)
   * - C-2
     - Kick transmission gates driven at 2.4 V / 0.6 V can be off (74 Mohm at ss, -20 C) at
       VCM; N2 then integrates toward clipping during the kick.
     - risks startup
     - Judge the switch at the shifters' real levels over corners; larger gates if needed.
     - a check of both nodes at the kick's release
     - not yet (listed)
   * - C-3
     - CLK stays inside the logic's event domain: no bench drives it through 50 ohm with 1 ns
       edges.
     - risks a rule of the check
     - Kept, as the project's tool notes ask (the analog never sees CLK); the CLK input path to be
       shown in a bench of its own.
     - a CLK input-path bench
     - not yet (listed)
   * - R3-1
     - The fixed preset of change F lies below the holding current at 0.47 MHz: the kick decays
       and the start waits for the 768-cycle time-out (153.6 us at CLK 5 MHz).
     - blocks startup at 0.5 MHz
     - Preset 1.167 IB - 0.175 I_A from DCC-CFA B's replica copy (change G): 1.10 times the
       holding current at 0.47 MHz, tt.
     - startup, startup_5, startup_20; tune at 1 uA
     - yes
   * - R3-2
     - F's preset is 1.29 times the holding current at 2 MHz: clipping, VPK saturated, 63 to
       75 us of unwind against the READY time-out.
     - weakens a margin
     - Change G: 1.10 times at 2 MHz, tt.
     - quad2m, sweep at 2 MHz
     - yes
   * - R3-3
     - 8 % between preset and holding current at 1 MHz typical; a colder corner's holding
       current could exceed the preset and the start would wait for the time-out.
     - risks main at a corner
     - Change G raises it to 1.16 at tt; the holding current over process and temperature is
       not measured yet.
     - main at every corner; a block row of the holding current (listed)
     - main: yes; holding-current row: not yet (listed)
   * - R3-4
     - The crossover near 85 kHz sits next to the 100 kHz supply tone: amplitude-loop peaking
       raises the AM sideband, -45 to about -43 dBc.
     - weakens a margin
     - None yet: lowering the crossover made the whole circuit crawl at 1 MHz (design notes).
     - psrr at every corner
     - yes
   * - R3-5
     - Loop stability shown only at 1 MHz, typical; the stand-in lacks the detector's
       large-signal discharge, which the whole circuit's limit cycle with R_Z halved exposed.
     - blocks agc and startup at 0.5 MHz
     - Open: the loop rings at 0.5 MHz (design notes); a detector with range to clipping and a
       stand-in with its discharge are the next step.
     - agc at 0.5 and 2 MHz; startup; sweep at 0.5 MHz
     - yes (unmet at 0.5 MHz)
   * - R4-1
     - G's preset falls with the replica's compression gamma while the holding current at
       0.5 MHz rises with it: at ff, -20 C (gamma about 1.2) the ratio is 1.02, so the kick may
       decay and the start wait for the time-out.
     - blocks startup at a corner
     - Open: set the constant term from gamma measured at the cold, low-ISETX end (ratio at
       least 1.1 there).
     - startup and startup_5 at every corner; the gamma row (listed)
     - startup: yes; gamma row: not yet (listed)
   * - R4-2
     - At a fixed frequency I_A follows R_rppd x C, and the preset's I_A slope (0.175) exceeds
       the holding current's (about 0.08): rppd and C +10 % give 1.03 (or 0.96) at 2 MHz, -10 %
       leave 1.64 uA of excess at 1 MHz.
     - weakens a margin
     - G's claim corrected; the slopes to be set again from measured holding currents at the
       passives' corners.
     - main, quad2m, agc at every corner
     - yes
   * - R4-3
     - The holding currents imply Phi/2 = 3 to 5 degrees at 2 MHz, three times the plan's 1.5;
       its spread with device speed moves the 2 MHz ratio from 1.03 to 1.19.
     - weakens a margin
     - Open: measure a whole integrator's phase at 2 MHz at ss, 85 C and ff, -20 C; correct the
       plan's figure.
     - dcc (X-to-Z phase only, 0.94 degrees at tt); a whole-integrator phase row (listed)
     - dcc: yes; integrator row: not yet (listed)
   * - R4-4
     - G quoted single margins where F measured only brackets.
     - cosmetic
     - G states the brackets.
     - (text)
     - yes
   * - FC-1
     - The core expands at 0.5 MHz: the holding I_SETB falls 2.5 to 3.3 uA/V with amplitude, an
       unstable envelope pole of +3.4 to +4.9e5 /s, about the loop's proportional gain: the loop
       rings (150 to 870 mV).
     - blocks startup_0p5mhz, agc_stable, thd_0p5mhz, amp_flat
     - Measured: the plant bench holds I_SETB by a fixture and gives the holding current, its
       slope and the envelope pole at 0.5, 1, 2 MHz: +7.2e5 /s at 0.5 MHz and +2.5e5 /s at 1 MHz
       at tt (doc/amplitude_loop.rst). Sizes alone reach +1.7e5 /s at 0.8 mW more. The topology
       change is built as the cell jq_xlin, to go inside jq_dcc_cfa (the chain current trimmed by the
       class-AB sum): -1.16e5 /s at tt and -1.25e5 at ss_cold at 0.5 MHz (plant, runs of 87d0b54);
       not in jq_core until the loop's start is redesigned for the stable plant (main_tt missed
       with it, design notes).
     - plant (project row plant_pole_0p5mhz); startup, agc, sweep
     - plant: yes (unmet, listed)
   * - FC-2
     - The detector's VPK saturates near 0.57 V, so a 0.85 to 1.07 V overshoot reads as 0.54 V.
     - blocks startup, agc (large-signal recovery)
     - A redesign with a range to 1.0 V, drawn with wires, met its block rows at three corners
       but kicked back into the outputs in the whole circuit (THD 3.55 %, no READY at tt); the
       first cut stays in the product, the redesign waits (design notes, jq_pkdet). The bench
       now sweeps VPK against amplitude to 1.0 V.
     - pkdet (rows pkdet_range, pkdet_ratio_1v0_*)
     - pkdet: yes (1.0 V rows unmet, listed)
   * - FC-3
     - The start overshoots to 0.97 to 1.07 V and clips before AGC_RUN takes over.
     - blocks startup, main_every_corner
     - Open: follows FC-1 and FC-2 (preset against the measured holding current, the loop).
     - startup at 0.5, 1, 2 MHz printing the peak envelope after the start (not built yet)
     - no (listed)
   * - FC-4
     - A closed-loop pole near 9 kHz beside the 8 kHz zero: a slow tail; agc steps from an
       unsettled base.
     - risks main_every_corner; inflates every run (CI time)
     - Open: the loop designed against the measured plant (FC-1); agc to print the base's drift.
     - main, agc, startup
     - no (listed)
   * - FC-5
     - The supply tone enters as AM (3.7 %) and FM (2.8 kHz), each above -40 dBc alone.
     - blocks supply_sideband at every corner
     - The split by block in magnitude and phase (psrr_split, a diagnostic: make psrr-split;
       doc/supply_split.rst): jq_vcm's supply carries -28 dBc. A filtered VCM reference inside
       jq_vcm (attempt, not in the cell) kept VCM clean but not the sideband (psrr -28.9 dBc): the
       path through jq_vcm is still to be found; the fix follows it.
     - psrr; psrr_split (diagnostic)
     - psrr: yes; split: run at tt
   * - FC-6
     - 23,867 time points at the 5 ns gear limit; the tuning table in every run; CI 532 CPU
       minutes.
     - blocks landing once the extracted core, model and flow are added
     - Trap with a 10 ns step; one thread per ngspice run (the command benches had two);
       .ci/run prints its wall and CPU time and each command bench its cpu_s; make integ-check
       compares trap and gear at 5 ns with gear at 2.5 ns on every bench (not yet recorded). A
       tuning table of only the points needed failed its operating points at ff_hot and was
       taken back. Shorter runs wait for the settled loop (FC-4).
     - CI's printed times
     - yes
   * - FC-7
     - VCMO swings 0.3 to 2.4 V and OUT_I - VCMO +1.9/-1.1 V about 0.5 us after EN.
     - risks device voltages and convergence
     - Measured first: the stress bench reports every device's largest terminal voltages over the
       power-up and start (3.40 V Vgd at tt, at the bias start, 2.4 to 2.6 us); the ordering fix
       is open.
     - stress (row device_voltage)
     - yes (unmet, listed)
   * - FC-8
     - Mismatch: 3.68 degrees and 6.39 % in two of ten samples; one sample stopped.
     - blocks phase_2mhz_mismatch, match_2mhz_mismatch
     - The mism bench: both DCC-CFAs in their surroundings, operating points and AC only, one
       sample a run, with each contributor's share: match -6.7 to +9.1 %, phase -5.3 to +1.3 deg
       (mean +- 3 sigma, 100 samples at tt); B's spread between the halves (16 %) and the ZN
       against ZP gain (4.5 %) dominate, and VCMO's 0.5 kohm at 2 MHz gives -3.1 deg of mean error.
       Sizes proposed (doc/mismatch.rst), not yet in the cell.
     - mism (rows mism_match_3sigma, mism_phase_3sigma); quad2m's samples
     - mism: yes (unmet, listed)
   * - FC-9
     - Benches aimed at 0.5, 1, 2 MHz ran at 0.46, 0.966, 1.95 MHz; main corrected by hand.
     - risks model_frequency
     - Each bench prints its target beside its frequency (main now takes its ISETX from the
       table too). The missing term is found and measured (design notes: the self loop ZB -> N
       lags 5 to 6 degrees, a node capacitance of 12.8, 5.9, 1.9 % of C_N at 0.5, 1, 2 MHz);
       the table with it is not in the benches yet (run at tt only).
     - main, sweep, quad2m, psrr (f_target_* and f_mhz)
     - printing: yes; the term: measured, not applied (listed)
   * - FC-10
     - Generated leaf schematics with no wires; size notes that contradict devices; R1 differs
       between bench and core; dcc takes the signed lag and runs on with ISETX = -1 A; tests
       miss the worst-picks; the Makefile keeps failed netlists; fixed junction areas.
     - forces rework
     - Generators retired (the .sch are the sources); junction areas from the kit's own formula
       of w and ng; one R1 (jq_core's parameters, 4u x 3.58u, which dcc includes); dcc takes the largest
       magnitude and stops without a crossing; tests of every worst-pick in both orders; the
       Makefile deletes failed targets and checks PDK_ROOT, make test needs no kit. The cells
       redesigned here are to be redrawn with wires; the DCC-CFA's in the layout issue.
     - make test; dcc
     - yes
   * - RA-1
     - A proportional path above the envelope pole cannot serve (margin, the 100 kHz tone);
       agcblk's stand-in hides the pole.
     - blocks startup_0p5mhz, agc_stable
     - Only the expansion's removal, with a row on the pole (FC-1); agcblk to carry the measured
       plant per frequency and corner (open).
     - plant; agcblk
     - plant: yes (unmet); agcblk's plant: not yet
   * - RA-2
     - A closed-loop static amplitude-pushing row reads only the detector and AREF; 10 dB each
       on AM and FM still gives -39.8 dBc.
     - misleads the supply work
     - The split reads AM and FM separately in magnitude and phase, with the core's pushing at
       I_SETB held (plant bench) as the figure to budget.
     - psrr_split
     - run at tt
   * - RA-3
     - The benches averaged 5.4 CPU s per simulated us and every run recomputed the 8-point
       table (40 to 55 CPU minutes).
     - blocks landing on a 2-core CI
     - As FC-6; the tuning table's cost is still in every bench run (a table of fewer points
       failed at ff_hot).
     - CI's printed times
     - partly (listed)
   * - RA-4
     - R' alone cannot explain the worst phase sample; B, the excess phase and the paired
       currents must be sampled.
     - blocks phase_2mhz_mismatch
     - As FC-8: B, the excess phases and the paired currents are sampled; the paired currents of
       jq_vi and jq_bias contribute under 1 % of the phase variance.
     - mism
     - yes (unmet, listed)
   * - RA-5
     - The netlist repairs move the plant, holding current and frequency: they come first.
     - forces rework
     - Done first in this order: generators retired, junction areas, one R1 (netlists otherwise
       unchanged), then the plant and the mismatch runs; the loop's redesign follows them.
     - make netlist; dcc
     - yes
   * - I14
     - ss_cold_rc_low and ff_hot_3v0, 2 MHz: no steady oscillation, READY never high. At the
       first, MSSX and MSSB (gates on ENB, whose low sits above VSS) take part of I_SETB.
     - blocks range_crossings
     - Open (corner work).
     - none yet
     - no (listed)
