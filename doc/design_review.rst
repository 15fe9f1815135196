=====================================
shelfbiquad design review of the plan
=====================================

The plan was reviewed twice against the specification before circuit work, by reading alone.
Each case below was worked through by hand, with the plan's own equations and the kit's corner
sections. The table gives the failing case, its severity, the fix taken (or the reason for none)
and the test or run that covers it. The figures that these tests give today are kept in the
project's review table, "shelfbiquad review table".

First review
============

The first review found nine faults, R1 to R9.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With OTA6 giving -Ba I_X into Z1 and OTA5 +Bb into Z2, the CC2 loop turns positive and the
       biquad has a real right-half-plane pole.
     - high
     - OTA6 takes B on its inverting input, OTA5 on its non-inverting input; terminal currents
       are defined into the conveyor.
     - conveyor bench, rows conveyor_z1_gain and conveyor_z2_gain; cal bench
   * - R2
     - X2, X3 and R_out return about 30 nA of signal into VCM, whose buffer is 150 to 500 kohm,
       which bends every mode.
     - high
     - Opposite-sign copies (Z1C, Z2C and CC3's Z2 at Bb = 1) return the signal current to VCM.
     - vcm bench (ripple in every mode not built yet); cal and br benches with the transistor VCM
   * - R3
     - CC3's OTAs reach OUT at unity gain, unfiltered: about 350 uVrms.
     - high
     - Noise budgeted per OTA; CC3's chain at four times OTA3's tail.
     - noise bench, row noise (open)
   * - R4
     - Lag from V1 to OUT and the detector biases the calibration by 6 to 7.5%.
     - high
     - OUT load at most 50 fF, R_out narrow, internal poles high.
     - cal bench at every corner, rows fp_cal and function_tt
   * - R5
     - A plain sign search truncates, ending 0 to 1 LSB below target.
     - medium
     - Half-LSB DAC branch, on at hold (see case S4 below for its polarity).
     - logic bench (rounded ideal code); dac bench half_lsb
   * - R6
     - Sample-switch charge on a floating node gives 5 mV, 14% of fp.
     - high
     - Pseudo-differential detector with identical switches on the VCM side.
     - comparator bench, rows detector_offset and detector_sign
   * - R7
     - The search reads DEC at the wrong moment.
     - high
     - An SR latch holds DEC; the logic reads it and sets the next trial at the falling edge.
     - logic bench (DEC valid only from the strobe to the next falling edge); cal bench
   * - R8
     - No reset, no start with EN already high, and a decision on C2's slewing at power-up.
     - high
     - RST_N pin, EN as a level, six settling cycles in iBP: 19 cycles in all.
     - logic bench reset test (row logic_reset); cal bench from a supply ramp with EN high
   * - R9
     - A gated tail leaking 1 nA puts a zero at 4 fp in LP.
     - medium
     - Series switches in the tail and the NMOS output legs, clamped mirror gates.
     - conveyor bench, row conveyor_gated_off

Second review
=============

The second review found five further cases, S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The noise of each detector decision is missing from the fp budget. Coupling capacitors of
       at most 30 fF alone add about 0.95 mVrms to a decision, 2.3% of fp, against a 0.21 mV
       step for 0.5%.
     - high
     - None yet. A budget line is estimated by hand; a larger coupling capacitor is barred by the
       OUT load limit, and repeated decisions need more cycles than the 32-cycle row leaves.
     - open: pending item decision_noise
   * - S2
     - The auto-zeroed preamp has no common-mode control, so its outputs drift with mismatch.
     - high
     - Common-mode feedback holds both preamp outputs at VCM.
     - comparator bench cmfb_pm_deg; loops bench pm_cm_deg
   * - S3
     - Running all of CC3's chain at k = 4 raises OTA4's and OTA6's noise at OUT by 4.
     - medium
     - Only OTAs 1 and 2 of CC3 run at k = 4; OTAs 4, 5 and 6 run below OTA3's tail.
     - noise bench shares (vn_cc3_uvrms)
   * - S4
     - A half-LSB branch on during the trials shifts the result 0.5 to 1.5 LSB low.
     - high
     - The branch is off during the trials and on at hold and in every bench that uses a held
       code.
     - logic bench; dac bench half_lsb; cal bench
   * - S5
     - Stopping a recalibration can leave a trial code in use.
     - medium
     - A stop restores the last completed code, or the nominal code if there is none; DONE is
       high only when a completed code is in use.
     - logic bench, a stop at every bit
