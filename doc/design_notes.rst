=====================
Fanrail design notes
=====================

1 Failures met in the first cut
===============================

Each entry gives what failed, its cause and its fix. Figures are from the
block testbenches under benches/blocks or from the sign-off benches, on the
schematic, as named.

1.1 Input stage and bias
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - NMOS pair gm/ID stayed below 20.
     - The kit's g5v0d10v5 NMOS peaks near 18.8 /V at tt (gm/ID tables).
     - Pairs at L = 0.5 and tails raised to about 100 uA, giving about
       0.88 mS a pair.
   * - Tail VDSAT of 0.10 V could not be reached from the NBIAS and PBIAS
       units.
     - Those units run with about 0.35 V of overdrive.
     - Each tail mirrors its own wide diode fed with 10 uA.
   * - ISP fell to 4.6 uA at VCM = 0.1 V.
     - The P sense drains sat on the DAC diode at 1.08 V, above the pair's
       source at 1.02 V.
     - Sense drains go into a wide NMOS diode near 0.8 V and two cascoded
       mirrors hand the current to ISP.
   * - Systematic offset of 1.5 to 2.3 mV with the NMOS pair on.
     - The non-output cascode drain sat at the mirror gate (0.9 V) while GP
       was at 2.3 to 2.8 V.
     - A VDDA-referenced replica of the floating pair in the non-output
       branch. A fixed PMOS-diode replica fixed tt only, because it does
       not track VDDA.
   * - Core excess phase of -37 degrees at 50 MHz.
     - L = 2 bottom mirror, long cascodes and a 26 uA branch.
     - Mirror W = 48, L = 1.5, cascodes L = 0.5, top sources 100 uA. About
       -15 to -21 degrees remain.
   * - gm_p/gm_n was 1.155 at ff_hot.
     - Unequal temperature behaviour of the two pairs.
     - NMOS tail 6 percent over the PMOS tail.

1.2 Output stage
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Output quiescent current of 0.56 mA with 1/20 replicas.
     - DIBL at L = 0.5 raises the current of the output devices at VDDA/2
       against diode replicas at VDS = VGS.
     - Replicas widened to 1/13.
   * - 'could not find a valid modelname' on a 1200 um device.
     - The g5v0d10v5 bins stop at about 1010 um of total width.
     - Output devices split into 600 um and 500 um instances.
   * - VDSAT of 0.106 V and A2 of 3.9 at the top rail.
     - The rail device is close to triode.
     - PMOS 2.4 mm, NMOS 1 mm.
   * - UGF of 28 to 30 MHz against 34 MHz.
     - Output Cgd and switch capacitance add to the MIM.
     - Each MIM cut from 1.85 to 1.39 pF.
   * - Park took 0.66 us to settle.
     - A W = 4 switch drove a gate load that the Miller effect makes about
       15 pF.
     - Park switches W = 10 (P) and W = 4 (N).

1.3 Trim DAC and translators
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - L = 30 and 40 um units gave no model.
     - g5v0d10v5 lengths stop at 20.2 um.
     - Units at L = 20.
   * - A single wide input diode gave Iu/(ISENSE/83) of 0.71 to 0.85 over
       corners.
     - Width-dependent threshold terms of the model.
     - Input diode built from unit-width devices.
   * - VCCD leakage of 216 nA at ff_hot.
     - Thin-oxide devices at L = 0.15.
     - Every thin-oxide device at L = 0.5.

1.4 Whole amplifier
-------------------

These were met when the blocks were first joined, on the gain, cmsweep,
settle and iq benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Test-mode open-loop gain of 64.6 dB at 0.3 V, so the trim null was
       0.8 mV away from the follower's.
     - With the N pair off, the output branch doubled to about 92 uA, the
       floating pair's VGS grew and the output current fell to 34 uA.
     - Make-up sources copy the N sense current into both upper folding
       nodes, so the branch stays at 35 to 44 uA over the common mode.
   * - Output quiescent current of 0.18 mA instead of 0.4 mA.
     - The output stage was sized for a 20 uA branch, the core gave more
       than 40 uA.
     - Floating pair doubled for a 45 uA branch.
   * - Gain capped near 65 to 85 dB.
     - L = 0.5 cascodes with gm/gds of about 13 to 30.
     - L = 1 cascodes (gm/gds of about 55 to 220).
   * - Phase margin of 22 degrees where both pairs conduct.
     - Bottom-mirror pole and the doubled gm near 60 to 70 MHz.
     - Mirror at L = 0.75, Rz about 650 Ohm, Cc 1.6 pF and an overlap
       limiter that takes part of the P tail while the N pair conducts.
   * - UGF spread of 2.63 at ss_hot.
     - The output stage near a rail cuts the end UGFs.
     - Overlap limiter, and the N tail raised to balance the two rails.
   * - The gain bench's test-mode copies ran on 3.3 uA of reference each.
     - Three amplifiers shared one 10 uA IREF source.
     - One IREF source for each amplifier on the bench.

1.5 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - DC sweeps of the test-mode amplifier took minutes of gmin stepping.
     - The open-loop amplifier is driven to a rail at most sweep points.
     - A servo holds OUT at mid-supply, so one operating point gives the
       null and one AC run the gain.
   * - The parked-decision bench gave nulls of 4.5 mV.
     - PARK was high during the operating point, so the servo copies had
       no gain.
     - PARK starts low.
   * - A '>' inside an ngspice expression wrote stray files.
     - The control language takes it as a redirection.
     - 'gt' and 'lt' are used instead.
   * - The first 40 us of the in-loop trim deck took 194 s at tt.
     - The clock's kit buffer switched twenty times a microsecond and held
       the time step down.
     - The clock, which reaches only the logic, goes from its 1 kOhm
       straight into the bridge (73 s). Each DAC bit as one instance with
       m and mult brought it to 50 s.
   * - The parked-decision bench took 20 minutes at tt.
     - In test mode the servo copies' loops have no compensation and rang
       for the whole transient.
     - Their servos are cut after the operating point that gives the
       nulls. The bench takes about 1 minute.
