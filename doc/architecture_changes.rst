Changes to the plan of record
=============================

The plan of record is the project's architecture document (*Juniper-quad architecture*). The
changes below were made while building the first whole circuit; each cites the finding that
asked for it. They were reviewed by a reviewer who read only the specification, the plan and this
document; the faults found and what was done about them are rows C-1 to C-3 of the project's
review table (*Design review*), and section E below.

A. Start-up hand-over (second review, case 1)
---------------------------------------------
*Architecture section 6, with 5.4, 5.5 and jq_cmp.* The window comparator gives its two
thresholds separately: ``AMP_LO`` (VPK above 0.9 AREF) and ``AMP_HI`` (VPK above 1.1 AREF), both
through jq_ls_dn to the logic, which forms ``AMP_OK = AMP_LO and not AMP_HI``. ``AGC_RUN`` rises
once ``AMP_LO`` has held two cycles, with no upper bound, so a start that grows straight through
the window (tau 1.3 us at 1.2 B_crit crosses it in 0.26 us) still hands over to the amplitude
loop at any allowed clock. READY and the loss of amplitude keep the two-sided window.

B. The kick holds both nodes (second review, case 2)
----------------------------------------------------
*Sections 5.5 and 6.* While KICK is high, transmission gates hold N1 at VKICK = VCM + 50 mV
(a tap of the VCM divider) and N2 at VCM; both are released on the same edge. N2 can no longer
integrate the 50 mV offset of N1 (0.63 V/us at 2 MHz) into clipping before the release, and the
oscillation starts from a defined 50 mV state.

C. Counts for the fastest clock (second review, case 3)
-------------------------------------------------------
*Section 6 and section 3 (CLK 5 to 20 MHz).* The logic's counts are sized for 20 MHz and still
serve at 5 MHz:

- KICK: 128 cycles (6.4 us at 20 MHz, above the 5 us bias settling; 25.6 us at 5 MHz).
- After the kick, AMP_LO must come within 640 cycles (32 us at 20 MHz, 128 us at 5 MHz); else
  FAULT, and AGC_RUN rises all the same: with VPK below AREF the amplitude loop raises I_SETB
  until the oscillation grows. (A re-kick would restore the same state and preset and fail the
  same way; review of these changes, C-1.)
- After AGC_RUN, READY (AMP_OK held 256 cycles) must come within 2048 cycles (102 us at 20 MHz);
  else FAULT and a restart.
- In READY, AMP_OK lost for 64 cycles: FAULT and a restart through KICK (a fresh kick).
- FAULT stays high from the fault until READY is reached again, EN falls or RST_N is asserted.

D. Interfaces between blocks
----------------------------
Refinements of section 4 that fix how the blocks meet; the plan's functions are unchanged.

- *Bias.* jq_bias sinks 10 uA (proportional to IBIAS) from each block's IB pin, into a PMOS diode
  in the block; it sinks nothing while OSC_EN is low.
- *V_R and the preset.* Each DCC-CFA makes its replica's V_R = 50 mV as its own IB current times
  a 5.0 kohm rppd, so I_A = V_R / R'_rep and I_SETB at the oscillation condition is
  k V_R / R3 = 8 x 10 uA x 5.0 k / 47 k = 8.51 uA. jq_vi's preset is 1.2 times that,
  1.021 times its own IB current: a current ratio that tracks R3 through the rppd ratio
  5.0 k / 47 k (section 5.4's "rppd-referenced current matched to R3"), not a second resistor.
- *Discharge current.* The DCC-CFA of the I half sinks I_A / 4 from the detector's IDIS pin
  (1.7, 3.4 and 6.8 uA at 0.5, 1 and 2 MHz), the discharge current proportional to f0 (DR-5).
- *Common mode.* jq_vcm has two buffers, VCM for the core and VCMO for the output loads, each
  with its inverting input on a sense pin that the level above ties to the output at the load
  (Kelvin). The loops bench breaks each loop at its sense pin. VKICK is a tap of the same divider.
- *Control levels.* jq_ls_up gives each control as a pair: X for NMOS gates (low within 0.1 V of
  VSS, high 2.4 to 3.3 V) and XB for PMOS gates (high within 0.1 V of VDDA, low between VDDA-3.3 V
  and 0.6 V), so no gate sees more than 3.3 V at VDDA = 3.6 V (DR-7).
- *Logic boundary.* jq_ctrl runs under d_cosim; its outputs leave through kit 1.2 V buffer cells
  (sg13g2_buf_1 on VDDD) into jq_ls_up, and CLK stays in the logic's event domain.

E. After the review of these changes
------------------------------------
- *C-1, the preset against the replica's compression.* The replica puts V_R = 50 mV on its X
  stage, its peak signal level; near weak inversion its current rises faster than the voltage,
  so I_A exceeds V_R/R' by gamma = 1.02 (2 MHz) to about 1.2 (ISETX = 1 uA, cold), and the
  preset's margin 1.2/gamma can fall to 1.0 with the preset's own -10 %. The grow time-out now
  hands over to the amplitude loop (section C). The preset ratio is to be set from the
  measured gamma of the DCC-CFA block bench at both tuning ends and both temperatures (the
  reviewer's figure: 1.35 k V_R/R3, 1.15 times IB); until then it stays 1.2 and the start-up
  rows show where it stands.
- *C-2, the kick switches at limited control levels.* With the gates at the limits of section D
  (2.4 V, 0.6 V) a transmission gate at VCM can be off at ss, -20 C. The kick's hold needs only
  a defined state (N2 within tens of mV of VCM against Ix_B of at most 3.4 uA), so the switch is
  judged at the shifters' real levels over the corners, in the kick's own check.
- *C-3, CLK in the logic's event domain.* The project's tool notes ask for it, so that the
  analog solver does not stop at every clock edge; the analog blocks never see CLK. The CLK pin's
  input path (50 ohm, 1 ns edges, a kit input cell) is to be shown in a bench of its own; until
  then it is an open item.

F. The preset, the OTA's pair and VKICK (after the first whole-circuit runs)
-----------------------------------------------------------------------------
*Sections 5.4, 5.5, 4 (jq_vi, jq_agc_ota, jq_vcm).* Scratch runs of the whole circuit at tt, with
fixed ideal I_SETB sources in place of jq_vi (the rest on transistors), give the I_SETB that
holds the oscillation (the kick's 50 mV neither grows nor decays): between 9.2 and 9.8 uA at
ISETX = 3 uA (0.47 MHz), about 8.1 uA at 10 uA (0.9 MHz), between 6.5 and 8.0 uA at 41 uA
(2 MHz; 6.5 uA decays slowly). Section 5.4's I_SETB at the oscillation condition, k V_R/R3 =
8.51 uA whatever the tuning, holds only near 1 MHz: it falls by about 15 % an octave (review
C-1, with the excess-phase term tan(Phi/2) I_A).

- *Preset.* 1.2 k V_R/R3 (10.3 uA) was 1.27 times the holding current at 1 MHz and about 1.5
  times at 2 MHz: the amplitude overshot to the detector's limit (VPK saturates near 0.57 V),
  and the integrator had to move VC by about 150 mV (G_vi 19 uA/V) at its slew limit; main_tt
  was not met. The preset is now 0.875 IB = 8.75 uA (1.03 k V_R/R3: the replica in jq_vi has 6
  of 24 units, not 7). It lies above the holding current at 1 and 2 MHz and below it at
  0.5 MHz, where the kick decays and the grow time-out (section C) hands I_SETB to the
  amplitude loop, with FAULT until READY. A preset that follows the holding current over the
  tuning range is open (pending).
- *OTA.* The input pair runs at a 44 nA tail (1u/10u, 0.27 uS, linear to about 100 mV) instead
  of a 9 nA weak-inversion pair (0.11 uS, saturated beyond 70 mV). R_Z and C_AGC are unchanged
  (zero 8 kHz). In the block bench's linear stand-in the crossover moves from 40 to 85 kHz and
  the phase margin falls from 57 to 42 degrees; the whole circuit at 1 MHz settles without
  ringing, and halving R_Z made a 30 us limit cycle there.
- *VKICK.* VKICK is driven by an NMOS follower from a reference VCM + 2 uA x 25 kohm (matched
  diode, equal 25 kohm bias resistor), not a divider tap: the core draws about 100 uA through
  the kick switch while the bias starts, and the 14.5 kohm tap fell to 0.4 V.

G. A preset that follows the tuning (review of F, R3-1)
-------------------------------------------------------
*Sections 5.4 and 4 (jq_vi, jq_dcc_cfa's replica copy).* F's fixed preset left the kick to decay
at 0.5 MHz (R3-1) and sat 1.29 times above the holding current at 2 MHz (R3-2). The preset is now
I_preset = 1.167 IB - 0.175 I_A, where I_A = V_R/R' is the replica current that already sets B:
DCC-CFA B's replica copy I_A/4 (its IAO pin, unused before) feeds jq_vi's new IAP pin; jq_vi
mirrors a fifth of it and takes it from the replica current of 8/24 IB that sets VCP. At tt this
gives 10.4 uA at 0.47 MHz (I_A 7 uA), 9.3 uA at 1 MHz (I_A 13.6 uA) and 7.4 uA at 2 MHz
(I_A 24 uA): against the brackets of F, 1.06 to 1.13 times the holding current at 0.47 MHz,
about 1.16 at 1 MHz and 1.00 to 1.14 at 2 MHz (review R4-4). The whole circuit at tt
(scratch runs) starts from the kick at all three frequencies and settles at 1 and 2 MHz; at
0.5 MHz the amplitude loop rings after the start (design notes), which the change does not
address (R3-5). At a fixed frequency I_A follows R_rppd x C (R' is set by the tuning), and the
holding current's own I_A term is smaller (tan(Phi/2) about 0.08 at 2 MHz against the preset's
0.175), so the ratio does move with the resistors' and capacitors' corners (review R4-2); it
also falls with the replica's compression gamma at the cold, low-ISETX end (R4-1), and with the
excess phase, which the holding currents put at Phi/2 = 3 to 5 degrees at 2 MHz, not the 1.5 of
section 5.4 (R4-3). The holding current over process, temperature and the passives' corners,
and the excess phase of a whole integrator at 2 MHz, are to be measured before the two
coefficients are set again.
