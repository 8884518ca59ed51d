Design review
=============

The project's table of review findings: one row for each finding of the plan's review
(*Juniper-quad: design review of the plan*, DR-1 to DR-10), of the second review of the plan
(cases 1 to 3, R2-1 to R2-3), and of the review of the project's changes to the plan
(*Changes to the plan of record*, rows C-n). Each row gives the failing case, its severity, the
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
     - I_A = V_R/R' from a replica X stage, so the preset (1.2 k V_R/R3) and the loop gain do
       not move with tuning; crossover 40 kHz, zero 12 kHz, detector pole above 125 kHz.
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
     - dcc: yes; steady B in sweep and quad2m: not yet (listed)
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
     - sequence bench: yes; startup at 5 and 20 MHz: not yet (listed)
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
     - sequence bench: yes; startup at 20 MHz: not yet (listed)
   * - C-1
     - The replica's 50 mV V_R compresses near weak inversion: I_A = gamma V_R/R', gamma up to
       about 1.2 at ISETX = 1 uA, cold; the 1.2 preset then gives B/B_crit 0.98 to 1.02, a
       48 us growth, a FAULT at the 640-cycle time-out and a re-kick that repeats it forever.
     - risks startup and main at every corner
     - The grow time-out hands over to the amplitude loop instead of re-kicking (rtl/jq_ctrl.sv);
       the preset ratio to be set from the measured gamma.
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
