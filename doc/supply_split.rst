Supply tone split by block
==========================

Design review FC-5 and RA-2: where the 20 mV, 100 kHz tone on VDDA enters the oscillator at
1 MHz. Diagnostic bench ``psrr_split`` (``make psrr-split``; benches/psrr_split.py): each run puts
the tone on the VDDA pin of one group of jq_core's blocks only, the others on the clean supply;
from both sidebands of each output it reads the AM index M and the phase modulation P as complex
numbers (their phase against the tone), which add over the groups. The output with the worse
sideband is reported.

Run: ``signoff sim benches/diag.toml psrr_split --corner tt`` on 2026-12-24, started from the tree
committed as d585528 (schematic; the detector before its redesign), ISETX 11.22 uA from
the tuning search (0.962 MHz). The run with the tone on every group stopped with 'timestep too
small' at 15.2 us (the kick's release); the shares' sum is compared with psrr's figure instead.

.. list-table::
   :header-rows: 1

   * - Tone on
     - Worse sideband (dBc)
     - AM index m (%), phase (deg)
     - PM b (mrad), phase (deg)
     - FM deviation (kHz)
     - AM per volt
     - FM per volt (%/V)
   * - DCC-CFAs (xa, xb)
     - -39.9
     - 0.244, 134
     - 18.2, -78
     - 1.82
     - 0.12
     - 9.45
   * - jq_vcm (VCM, VCMO, VKICK)
     - -28.0
     - 4.51, 14
     - 35.7, 36
     - 3.57
     - 2.25
     - 18.6
   * - jq_bias
     - -93.1
     - 0.000
     - 0.002
     - 0.000
     - 0.000
     - 0.00
   * - jq_kick
     - -92.7
     - 0.001
     - 0.011
     - 0.001
     - 0.000
     - 0.01
   * - amplitude loop (jq_pkdet, jq_agc_ota, jq_vi, jq_cmp)
     - -45.5
     - 0.662, -80
     - 4.10, -95
     - 0.41
     - 0.33
     - 2.13
   * - level shifters
     - -52.7
     - 0.267, 25
     - 1.97, 28
     - 0.20
     - 0.13
     - 1.02
   * - sum of the groups
     - -28.0
     - 4.61, 9
     - 34.1, 0
     - 3.41
     - 2.31
     - 17.7

psrr at tt on the same circuit gave -29.8 dBc in the last sign-off run (README); the sum's -28.0
agrees within the interaction of the groups, which the stopped all-groups run would have shown.

Reading
-------
- jq_vcm carries almost all of it: VCM is a divider of VDDA, so it follows the tone (9.8 mV of
  the 20 mV, FC-5), and every node of the core is referred to VCM while C1 and C2 are grounded to
  VSS: the tone's VCM ripple drives a current C dVCM/dt into each integrator node. Its AM alone
  (2.25 /V) is nine times the plan's 0.25 /V budget, its FM (18.6 %/V) six times the 3 %/V.
- The DCC-CFAs alone give -39.9 dBc, mostly FM (9.45 %/V): R_X moves with the supply; this too is
  three times the plan's FM budget.
- The amplitude loop's blocks and the level shifters add -45 and -53 dBc; bias and kick nothing.

Budgets (architecture 5.6, FC-5: AM and FM must each fall 10.2 dB at the least; the plan asks
17 dB for AM and 14 dB for FM): VCM must come from a reference that does not follow VDDA (or the
core's capacitors must return to VCM), which changes the plan and goes to the architecture
review first; the DCC-CFAs' FM must fall about 10 dB (R_X's supply dependence: the tuning map's
and the X stage's bias lines). These fixes are open (signoff/pending: supply_sideband).

A filtered reference for VCM (attempt of 2026-12-24, not in the cell)
---------------------------------------------------------------------
What was tried (design notes, jq_vcm; the schematic change was not committed, since its
block bench's operating point failed at tt and the row did not improve): VREF through two rhigh-cmim sections (2.8 Mohm, 5 pF each, poles near 11 kHz) to
VREFF, the input of both buffers; a start network lets buffer A follow the raw VREF for about
3 us after the bias starts while VCM precharges the filter, then hands it VREFF. DC is unchanged.

Figures, all at tt, schematic, with that cell:

- Block AC (scratch deck, VCM loaded 50 uA and 16 pF, VCMO with the two output loads):
  VCM/VDDA at 100 kHz -42 dB (was -6.2 dB), VCMO/VDDA -42 dB; at ss_cold -43 dB, at ff_hot
  -38 dB (rhigh -35 %).
- Whole circuit, start (scratch copy of the psrr deck, 12 us, tone on): OSC_EN at 2.37 us, the
  hand-over (Q high) at 5.5 us; from 6 to 12 us VCM holds 1.6507 to 1.6513 V while the raw VREF
  moves 1.641 to 1.657 V with the tone.
- ``signoff sim signoff/juniper_quad.toml psrr --corner tt``: supply_sideband -28.87 dBc (was
  -29.8), f 0.965 MHz, 918 CPU s. From that run's OUT_I - VCMO over 90 to 290 us: AM 4.25 %, PM
  34.1 mrad; VCMO's 100 kHz ripple 0.15 mV (was 9.8 mV).
- The jq_vcm share again (scratch copy of the psrr deck with the tone in series with jq_vcm's
  VDDA pin only, as psrr_split does; 190 us, the last 100 us read): -27.0 dBc, AM 5.1 %, PM
  38.9 mrad, with VCMO's ripple 0.14 mV. The DCC-CFA share's run stopped with 'timestep too
  small' at 19.6 us (bias_start_convergence).

- The same with jq_vcm's IB pin fed by an ideal 10 uA bench sink (jq_bias's IB_VCM into a
  PMOS diode of its own): -26.9 dBc, AM 5.2 %, PM 33.9 mrad. IB is not the path either.

Reading: the filter takes the tone off VCM's and VCMO's reference, but the sideband that the tone
on jq_vcm's supply makes does not move, and IB does not carry it. So the FC-5 reading above (the
reference's ripple into C dVCM/dt) is not the path. The candidate left is the VCM buffer itself
under the core's 1 MHz load: its output impedance at 1 MHz (20 ohm at tt in vcm.sp, 135 ohm
large-signal, against the plan's 15) turns the core's 1 MHz current into VCM ripple, and the
tone on its supply modulates that impedance, which puts 0.9 and 1.1 MHz straight onto VCM. The
split deck with VCM saved (tone on jq_vcm only, last 100 us, f0 0.960 MHz): VCM carries 0.13 mV
at 100 kHz, 4.2 mV at f0, 0.10 and 0.08 mV at f0 -+ 100 kHz, while OUT_I - VCMO carries 10.7 and
7.4 mV there (372 mV at f0) and 0.83 mV at 100 kHz. Whether 0.1 mV on VCM near f0 is enough
(the loop is resonant there) or another route carries the tone is open.
