=========================
Fanrail design review
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below has its failing case, its severity, the fix and the run
that covers it. The last column says whether that run exists yet. Cases
DR-9 and DR-10 were found in a second reading of the plan and of the
specification, without simulation, and were then checked on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-1
     - ss_cold, 3.0 V: the lvt diode needs about 0.48 V and the NMOS pair
       sees body effect, so the pairs' ranges no longer meet and the UGF
       falls to zero near 1.7 V.
     - high
     - Both pairs with bulk at source (NMOS pair in its own deep n-well),
       pairs in weak inversion, tails at VDSAT near 0.1 V, the lvt budgeted
       at its kit value.
     - cmsweep at ss_cold (ugf_min, ugf_spread) and its lowest total input
       gm over the sweep (gm_min_us: 922 uS at ss_cold, 673 uS at ss_hot, so
       no dead zone) run in every sign-off.
       The headroom sum of the first-cut core testbench was 2.66 V at
       ss_cold against 2.90 V. The crossing runs are not run yet.
   * - DR-2
     - ss_hot, VCM 0.1 V: lower gm, higher Cc and finite A2 take a 28 MHz
       design to 18 to 19 MHz.
     - high
     - Single-pair target of 34 MHz at tt, gm_n and gm_p within 10 percent.
     - cmsweep at ss_hot and ff_hot runs in every sign-off. model_ugf is not
       built yet.
   * - DR-3
     - ff_cold, both pairs on: the output gate capacitance puts the output
       pole near 84 MHz and the phase margin near 51 degrees.
     - high
     - Output pole from the full two-pole expression above twice the
       highest UGF.
     - cmsweep phase margin at ff_cold and settle at every corner run in
       every sign-off.
   * - DR-4
     - tt, null at code 40.9: a sign-only search fuses 40 and leaves 0.9 of
       a step.
     - high
     - Half-step cell in each DAC, steered by TESTH, so the search rounds;
       step at most 0.30 mV.
     - trim rows over 20 samples run in every sign-off. The trim-bench case
       with a null just below a code boundary is not built yet.
   * - DR-5
     - tt, last decision: OUT starts at the rail and a -0.1 mV residual
       moves it only 1.1 V in 10 us, so the stale answer is fused.
     - high
     - PARK holds GP and GN at their quiescent levels for about 1 us at the
       start of every decision; the translator threshold is near VDDA/2.
     - resolve bench (row park_resolve): plus and minus 0.1 mV from either
       rail at both trim points, runs in every sign-off at tt; 0 of 4
       decisions wrong in the last run. Other corners are not run.
   * - DR-6
     - The null is found with OUT at the threshold while the rows measure
       the follower at 0.3 V and VDDA - 0.3 V; at 70 dB the difference is
       0.43 mV.
     - medium
     - Threshold at mid-supply, open-loop gain of at least 86 dB in test
       mode at both trim points.
     - gain bench prints olgain_lo_db and olgain_hi_db (test mode, OUT held
       at mid-supply) in every sign-off: 91.4 and 89.6 dB at tt, but 75.1
       and 78.0 dB at ff_hot, below the 86 dB of the plan.
   * - DR-7
     - VDDA 3.6 V with VCCD 1.62 V, ss, -40 C: the up-translator may never
       flip.
     - medium
     - Crossing run of the translators; sized there.
     - The translator testbench was run at both crossings (section 2). It
       is not part of CI.
   * - DR-8
     - After done, TEST low selects the unblown fuse codes and the follower
       error is about 11 mV.
     - medium
     - After done TEST and PARK fall, cm_hi falls and the found codes are
       held until reset.
     - The whole and trim benches measure the follower after done. The
       logic bench (done sequence, reset during a search, start during a
       search) is not built yet.
   * - DR-9
     - ss_cold, 3.0 V, VCM 2.9 V: a plain PMOS diode on the N sense devices
       sits near VDDA - 1.2 V, below the NMOS pair's source, so the N
       correction collapses while the pair still conducts.
     - high
     - Low-voltage diode (PMOS lifted by an NMOS source follower) holds the
       sense drains about 0.43 V below VDDA.
     - First-cut core testbench at ss_cold: ISN held 10.96 uA at
       VDDA - 0.1 V. Row offset_trimmed_top (trimmed offset at VDD - 0.1 V
       over the 20 samples) runs in every sign-off: 0.16 mV worst.
   * - DR-10
     - Where both pairs conduct, the summing stage's mismatch is corrected
       by both DACs, so the mid-supply offset is Is/(gmP + gmN).
     - medium
     - Folding devices sized for their own offset budget (sigma of 0.4 mV
       or less referred to one pair).
     - Row offset_trimmed_mid (trimmed offset at mid-supply over the 20
       samples) runs in every sign-off. It misses: 1.60 mV worst, 2 of 20
       samples over 1.0 mV, so the case holds and stays listed as pending.

2 Crossing runs
===============

The translator testbench (benches/blocks/lvl.sp) was run once at tt and at
the two logic-rail crossings, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, -40 C, VDDA 3.6 V, VCCD 1.62 V
     - ff, 105 C, VDDA 3.0 V, VCCD 1.95 V
   * - TESTH rise, TESTHB fall (ns, 1 pF)
     - 7.6, 9.4
     - 8.0, 9.8
     - 7.8, 10.0
   * - Down-translator threshold minus VDDA/2 (mV)
     - -2.2
     - -2.5
     - -2.2
   * - Idle VDDA current (nA)
     - 0.17
     - 0.13
     - 2.7

The other crossings (slow and cold, fast and hot at 3.0 V, passives against
transistors, sf and fs) are not run yet, so the corners do not count as
closed.
