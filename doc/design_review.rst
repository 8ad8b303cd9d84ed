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
     - The overlap steal (DR-11) takes the P tail away as the N pair turns
       on, so each DAC's correction falls with its own pair's share of the
       gm and the two shares add to one. The folding devices were enlarged
       as far as the fold poles allow (bottom mirror L = 1.5).
     - Row offset_trimmed_mid (trimmed offset at mid-supply over the 20
       samples) runs in every sign-off; see the README's results table.
       ``make mismatch`` prints the untrimmed sigma at mid-supply.
   * - DR-11
     - cmsweep grounded INN through 1 F and divided OUT by INP, so the
       1 kOhm source and the pairs' gate capacitance sat outside the
       measured loop. By injection the landed core had 47 to 50 degrees at
       ff_cold from VCM 1.3 to 2.6 V, where both pairs conducted and the UGF
       nearly doubled.
     - high
     - cmsweep breaks the loop at OUT to INN and takes Middlebrook's double
       injection (voltage on one follower, current on a second), with INP
       fed through 1 kOhm and the load as in use. Every 0 dB and -180
       degree crossing of each point is found. The overlap steal now feeds a
       copy of the N sense current into the P tail's diode, so the P tail
       falls as the N pair turns on (total gm within 1.17 to 1.28 of its
       lowest value over the sweep, core bench on the extracted core).
     - cmsweep at every corner on the extracted core (rows ugf_min,
       phase_margin, ugf_spread); settle prints the overshoot of 10 mV steps
       at twelve common modes.
   * - DR-12
     - Trim range about plus and minus 8.7 mV at the P point against an
       untrimmed sigma of 2.8 to 3.2 mV: about 3 sigma.
     - medium
     - Tails raised to 180 and 195 uA (gm of each pair over the bottom
       mirror's), bottom mirror at L = 1.5. ``make mismatch`` (200 seeds,
       schematic): sigma 1.36 mV at 0.3 V, 1.34 mV at mid-supply, 1.33 mV
       at VDD - 0.3 V. The DAC's input diode went to 91 units to hold the
       step near 0.29 mV.
     - ``make mismatch`` (README section 8), not part of CI.
   * - DR-13
     - SGATE clamped 0.85 V below VDDA with no N sense current: the SGATE
       mirrors leak 53 to 125 nA and the 0.3 V null moves 0.09 to 0.23 mV
       between code_n 0 and 63.
     - medium
     - The SGATE follower runs on a 3 uA floor plus two thirds of the N
       sense copy, in place of a fixed 10 uA. ``make fade`` on the schematic
       gives a shift of 0.004 mV at tt but 0.13 mV at sf, 105 C, 3.0 V. At
       that corner the N pair itself still conducts at VCM = 0.3 V (0.38 uA
       in XMN1 on the previous revision), so ISN keeps about 1 percent of
       its full value and the correction fades with the pair's own current.
       The 0.05 mV target is not met there.
     - ``make fade`` (tt and sf, 105 C); listed in signoff/pending as
       dr13_fade.
   * - DR-14
     - ugf_min was 20.7 MHz at ss_hot before extraction.
     - medium
     - Tails 1.8 times larger with Cc 1.45 times larger, and the fold
       cascodes at L = 0.5.
     - cmsweep at every corner on the extracted core.
   * - DR-15
     - The Miller switches are fully-on g5v0d10v5 NMOS, which the kit gives
       negative noise power, so the noise figure can read low.
     - medium
     - The noise bench prints every device's share (``print all``), and
       tools/noise_split.py sums only the devices with positive power for
       en_100k_nv. The raw figure (en_100k_raw_nv), the negative power, and
       each Miller switch's share are printed beside it.
     - noise bench at every corner.
   * - DR-16
     - m=10 on XMPT and XMNT without the kit's mult.
     - medium
     - Every m= in design/ carries mult= of the same value.
     - trim rows over 20 samples; ``make mismatch``.
   * - DR-17
     - Test-mode open-loop gain 75.1 and 78.0 dB at ff_hot against the
       86 dB of DR-6.
     - low
     - Not raised. The gain bench prints olgain_lo_db and olgain_hi_db; the
       term it adds at a trim point is 1.35 V over that gain, 0.24 mV at
       75 dB, which the trimmed-offset rows at tt absorb.
     - gain bench at every corner.

1.1 Reviews of the core's change
--------------------------------

The overlap steal and the SGATE bias were changed in this revision, so the
change was reviewed twice by a reviewer who got only the specification and
the change, and who simulated the core alone with an ideal stand-in output
stage. The faults reported are below with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-18
     - Steal taken from CSP at 0.95 of the P tail: at fs and ss, 105 C it
       reaches 1.04 to 1.05 of the tail and CSP is left undefined; a 10 %
       larger N tail forward-biases the P drain junction by 0.11 V.
     - medium
     - The steal now feeds the P tail's diode, so an excess only turns the
       P tail off and cannot pull CSP down.
     - settle and cmsweep at every corner.
   * - DR-19
     - The SGATE follower on 0.5 uA plus a share of the sense current peaks
       by 10 dB at 11 to 21 MHz at part N current.
     - medium
     - 3 uA floor on the follower.
     - cmsweep (gain margin and phase margin at every point).
   * - DR-20
     - With the steal on CSP, a 1.0 to 2.3 V step overshot the steal to
       2.5 times the tail, CSP fell to 0.5 V and the follower settled in
       335 ns at ss_hot.
     - high
     - Steal into the P tail's diode: 84 to 92 ns at the slow corners on the
       schematic.
     - settle at every corner.
   * - DR-21
     - With the steal into the P tail's diode at a ratio below 1 (sf, or
       mismatch at tt), the N tail's overshoot drives PTAIL near VDDA and
       only the difference of two near-equal currents pulls it back, so the
       residual P tail returns 300 to 700 ns later: 534 ns at sf, 105 C.
     - high
     - Ratio set to 1.25 at tt (XMOD W = 21 against three NBIAS units), so
       every corner and mismatch sample of the review's spread (0.91 to
       1.16 before the change) turns the P tail fully off.
     - settle at every corner; the crossing runs at sf and fs.
   * - DR-22
     - A falling common mode (2.3 to 1.0 V) must turn the P tail back on
       through PTAIL: both tails under 20 % for 29 ns at fs, -40 C.
     - medium
     - Tail mirror at L = 1 and 30 uA in its diode, so PTAIL is four
       times lighter and faster. Falling steps of 1.3 V settle in 118 to
       138 ns at the slow corners (schematic, not a row). A fall to the
       bottom rail is slew-limited by the 50 uA folding sources at about
       5 V/us at ss_cold; that is recorded, not fixed.
     - settle's small steps start from each common mode after a 600 ns
       move.
   * - DR-23
     - Labels and junction areas stale after the change.
     - low
     - Corrected.
     - Reading of design/fanrail_core.spice.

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
