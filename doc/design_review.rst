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
     - cmsweep at ss_cold (ugf_min, ugf_spread) runs in every sign-off. The
       core bench of signoff/fanrail_core.toml prints the lowest total input
       gm over the sweep on the extracted core (1367 uS at ss_cold, 984 uS at
       ss_hot, so no dead zone; signoff sim of that bench on the revision
       of README section 6). The headroom
       sum of the first-cut core testbench was 2.66 V at ss_cold against
       2.90 V. The crossing runs are in section 2: no dead zone at any
       crossing (lowest total gm 0.81 mS, core block bench, schematic).
   * - DR-2
     - ss_hot, VCM 0.1 V: lower gm, higher Cc and finite A2 take a 28 MHz
       design to 18 to 19 MHz.
     - high
     - Single-pair target of 34 MHz at tt, gm_n and gm_p within 10 percent.
     - cmsweep at ss_hot and ff_hot runs in every sign-off, and the model
       bench (row model_ugf) compares the model's UGF with the transistors'
       at 0.1 V, mid-supply and VDD - 0.1 V at every corner.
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
     - trim rows over 20 samples run in every sign-off. The boundary bench
       (row trim_boundary, at most 0.15 mV, half a step) plants -2.90 mV in
       series with INN, which puts the P null near code 40.8 at tt; the
       search ends on code 40 with 0.036 mV left (extracted core, CI run
       of README section 6), where a sign-only search would leave about
       0.25 mV. At logic
       level the logic bench (row logic_bench) places a null 0.01 step
       below and above each of the 63 code boundaries on both pairs and
       expects the nearest code (section 1.2).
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
       at mid-supply) in every sign-off. In the CI run of README section 6,
       extracted core: 91.1 and 84.8 dB at tt, 76.0 and 75.2 dB at ff_hot,
       below the 86 dB of the plan (DR-17).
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
       logic bench (row logic_bench) checks the done sequence, reset and
       start during a search and the fused codes after a reset with no
       search, and the reset test (row logic_reset) counts unknown outputs
       after reset (section 1.2). Both run in every sign-off.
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
       falls as the N pair turns on (total gm within 1.20 to 1.38 of its
       lowest value over the sweep, core bench on the extracted core of
       the revision of README section 6).
     - cmsweep at every corner on the extracted core (rows ugf_min,
       phase_margin, ugf_spread): lowest phase margin 58.1 degrees at
       ff_cold in the CI run of README section 6, and 59.0 and 56.4
       degrees in the rows phase_margin_ff_3v0 and phase_margin_ss_low_rc
       (DR-58). settle prints the overshoot of 10 mV steps at twelve common
       modes (up to 7.5 % at ff_cold), and the gain_margin row holds 6 dB
       (7.37 dB at ss_cold).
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
       The 0.05 mV target is not met there, nor at fs, 105 C (0.35 mV,
       DR-27). On the revision of README section 6, with the slew boosts and
       the SGATE floor at 4.5 uA, ``make crossings`` reads 0.14 mV at sf,
       105 C and 0.59 mV at fs, 105 C (section 2.7). Three attempts are in the design notes (section 2.2); a
       change of the search order (section 1.3) was not built, because
       the specification fixes it.
     - ``make fade`` (tt and sf, 105 C) and ``make crossings``; listed in
       signoff/pending as dr13_fade, out of reach in the specified order.
   * - DR-14
     - ugf_min was 20.7 MHz at ss_hot before extraction.
     - medium
     - Tails 1.8 times larger with Cc 1.45 times larger, and the fold
       cascodes at L = 0.5.
     - cmsweep at every corner on the extracted core: 21.3 MHz at ss_hot in
       the CI run of README section 6, with 10 uA into IREF; 20.34 MHz at
       ff, 105 C with high passives (DR-59).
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
       75.2 dB (ff_hot, N trim point, CI run of README section 6). The
       trimmed-offset rows run at tt, where the gains are 91.1 and 84.8 dB
       in the same run.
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

1.2 Trim logic sequences
------------------------

The logic bench runs fanrail_trim in Icarus with a 10 MHz clock and a
behavioural amplifier. Each pair has its own signed offset. The DAC moves
the correction 0.29 mV a code about code 31.5, less half a step while TEST
is high. CMP is high when more code is needed and reads the P pair while
cm_hi is low and the N pair while it is high. CMP gives the wrong answer
until 9.6 us into each decision, so a search that samples it early fails.
The reference expects the code that leaves the smallest offset with the
half step off, found by trying all 64 codes, and the timing below. Every
output is compared with the reference in the middle of every clock cycle,
and a case fails once for each check that differs.

The sequences and their cases are listed below. Cycles count from the
clock edge that samples start.

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Sequence
     - Expected
     - Cases
   * - Search timing
     - TEST is high for 1400 cycles (140 us), 14 decisions of 100 cycles.
       PARK is high for the first 10 cycles of every decision. cm_hi is
       high from decision 7, the settle-N decision, to the end.
     - every search
   * - Codes during the search
     - P bits in decisions 1 to 6 and N bits in decisions 8 to 13, MSB
       first, each tried with the bits found above it. The found P code is
       held through the N search.
     - every search
   * - Found codes
     - The nearest code, 0 or 63 beyond the range.
     - 400 searches with fixed-seed offsets within 10 mV (53 of the 800
       beyond the range), 126 with a null 0.01 step below and above every
       code boundary, 11 with chosen nulls at the ends of the range, beyond
       it and inside it (null codes -200 to 200, 40.9 included)
   * - Done
     - TEST, PARK and cm_hi fall and done rises at cycle 1400. trim_p and
       trim_n hold the found codes for 40 cycles. Outside the start cases,
       start is pulsed, CMP toggles and the fuse inputs change meanwhile.
       The next reset returns the fuse inputs.
     - every search
   * - Reset during a search
     - At 12 cycles from 0 to 1400, the outputs go to the idle state
       without a clock edge and trim_p and trim_n pass the fuse inputs. A
       new search then finds its own codes.
     - 12
   * - Start during a search
     - Start pulses at 8 cycles from 0 to 1399, and start held high from
       the search to 40 cycles after done, change nothing.
     - 9
   * - Fused codes after a reset with no search
     - TEST, PARK, cm_hi and done stay low, and trim_p and trim_n follow the
       fuse inputs (000000, 111111, 100000 and 17 random pairs, each changed
       once) for 200 cycles while CMP toggles.
     - 20

The reset test runs two copies of fanrail_trim in Icarus and counts, for
each copy, the output bits that are unknown (X or Z) at any sample from the
assertion of reset. Its scenarios are listed below. The first scenario
samples before the clock has run, so reset must act without a clock edge. A
register that reaches no output before a search loads it (the cycle and
decision counters and the CMP synchroniser) is not seen by this count.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Scenario
     - Inputs while reset is asserted
     - Outputs counted
   * - Unknown inputs
     - Reset goes from X to low with the clock, start, CMP and fuse inputs
       at X. The fuse inputs are then made known, and the clock then runs
       5 cycles with start and CMP still at X.
     - TEST, PARK, cm_hi and done throughout. trim_p and trim_n pass the
       fuse inputs, so they are counted once those are known.
   * - Random inputs
     - The clock runs, start, CMP and the fuse inputs are random every
       cycle, and reset goes from X to low in mid-cycle.
     - all 16 bits

After release both copies get known inputs, with CMP random every cycle,
and run a search to past done, with all 16 bits counted in every cycle.
The results of ``make logic`` on this revision are below.

=============================  ========  ===============================
Figure                         Value     Row
=============================  ========  ===============================
Cases of the logic bench       578       none, printed as cases
Failures                       0         logic_bench, at most 0
Samples of the reset test      3014      none, printed as reset_samples
Unknown outputs after reset    0         logic_reset, at most 0
Run time, both benches         14 s      none
=============================  ========  ===============================

The planted fault fault_logic counts the N code's bits from the LSB up.
Applied to a copy, it gave 1089 failures in 558 failed searches, every
search with a wrong N trial code and 531 with a wrong N code.

1.3 Review of a change of the trim order
----------------------------------------

To remove the N DAC's leak from the 0.3 V null (DR-13), the search was
proposed to find the N code first at VDDA - 0.3 V and then the P code at
0.3 V with the final N code in place. A reviewer who got only the
specification and the change ran it on the schematic (DC operating points
at 15 corners, ten in-loop trim runs with the swapped RTL in d_cosim, the
logic bench and the reset test) and reported the faults below. The change
was not built, because of DR-24.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-24
     - The specification runs the search at 0.3 V and then at
       VDD - 0.3 V; the swap reverses that order.
     - high
     - The order stays as specified. DR-13 stays open (signoff/pending,
       dr13_fade) with three attempts in the design notes.
     - Reading of the specification.
   * - DR-25
     - The logic bench, its reference model and the fault_logic patch
       follow the specified order: with the swapped RTL 558 of 578 cases
       fail and the patch no longer applies.
     - medium
     - None needed while the order stays.
     - logic bench in every sign-off.
   * - DR-26
     - At sf and ff, 105 C the N leak depends on common mode (0.063 mV at
       0.3 V, 0.010 mV at 0.1 V at sf, 105 C), so a P code that absorbs it
       at 0.3 V moves about 0.05 mV of error to 0.1 V.
     - low
     - None needed while the order stays.
     - DC operating points in the review.
   * - DR-27
     - At fs, 105 C and VCM 0.3 V the N sense pair carries 8.4 nA, but
       SENSEN sits 1.4 mV below VDDA, so XMSA is in triode and its copy
       XMSB drives 269 nA into ISN, 32 times the sense current. That is
       the fs mechanism of DR-13. At sf, 105 C the N pair itself conducts
       (0.84 uA in the tail at 0.3 V).
     - low
     - A lower SGATE follower floor (1 uA) takes the fs shift from 0.35
       to 0.11 mV and leaves sf at 0.12 mV (design notes, DR-13
       attempts). Not kept, because DR-19 found peaking with a 0.5 uA
       floor and the 1 uA floor was not run in the loop.
     - ``make fade`` style runs at tt, sf and fs, 105 C; dr13_fade in
       signoff/pending.
   * - DR-28
     - fs, 105 C, VCM 0.1 V: the P sense pair is in triode (CSP 0.82 V,
       SENSEP 0.78 V), so the P DAC's range there is 0.63 of its range at
       0.3 V (0.91 at fs, -40 C, 0.96 or more at the other corners). A P
       offset of 2.2 to 2.4 mV left 0.53 to 0.77 mV at 0.1 V in-loop; by
       the DC model an offset of 5.4 mV (3.9 sigma of the untrimmed
       spread) leaves 2 mV, the function row's limit.
     - medium
     - The sense pair's diode XMQA and its copy XMQB widened four times
       (W = 240), which lowers SENSEP by about 65 mV, and the sense pair
       narrowed from W = 72 to 69 to hold the P step at tt. The P range at
       0.1 V is now 0.93 of its range at 0.3 V at fs, 105 C (3.0 and
       3.6 V) and 0.98 at tt, so a 5.4 mV P offset leaves about 0.4 mV at
       0.1 V.
     - Follower operating points at codes 0 and 63 at 0.1 V and 0.3 V (tt,
       ss_cold, fs_hot, fs_hot_3v6, schematic core); the trim rows and the
       function rows of every sign-off.
   * - DR-29
     - sf, 105 C, VDDA - 0.1 V: the N DAC's range is 0.81 of its range at
       VDDA - 0.3 V, so an N offset of 8 mV left 1.48 mV at the top.
     - low
     - Accepted. The top error stays under the function row's 2 mV for an
       N offset of 8 mV, 5.8 sigma of the untrimmed spread; scaled to
       3 sigma (4.1 mV) it is about 0.8 mV.
     - In-loop trim runs in the review.

1.4 Review of the built specification
-------------------------------------

The revision that met every row of the specification was reviewed by
reading its netlists, benches, model and layout and by simulating the cases
below on its schematic. The plan's sections on the large-signal drive of the
SAR ADC, a programmable-gain mode and more drawn blocks were then reviewed
by a reviewer who had no part in them. DR-31, DR-33, DR-34 and DR-36 belong
to the programmable-gain mode, which is not built yet, so their runs do not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-30
     - ss_cold, follower from 1 kOhm into 5 pF and 10 kOhm: a 2.9 V to
       0.1 V step settles to 1 mV in 340 ns and is 318 mV off at 250 ns.
       The rate falls from 21.7 V/us near the top to 5.0 V/us between 0.6
       and 0.4 V, because only the top folding sources' 50 uA a side charge
       both Miller capacitors. No row holds a falling step.
     - high
     - Slewing current of 150 uA each way that grows with the input
       difference (section 1.5); rows for both slew rates, full-scale steps
       into the SAR network both ways, a falling 1.3 V step, and the model's
       SAR record.
     - step bench (rows slew_rise, slew_fall, fullscale_rise,
       fullscale_fall, settling_fall) and the model bench (sar_rms,
       sar_worst) at every corner. Met at every corner: slowest rates 31.8 V/us
       rising (ss_hot) and 26.6 V/us falling (ss_cold), at most 0.109 mV left
       at 250 ns, the 1.3 V fall settled in 101.6 ns at worst, and the SAR
       record at most 0.189 LSB rms and 0.707 LSB worst (signoff run of the
       revision in README section 6, extracted core; SAR rows from the model).
   * - DR-31
     - User pin in non-inverting gain 2 with kit resistors, 10 mV step at
       mid-supply: Rf = Rg = 50 kOhm overshoots 55 % at tt and 74 % at
       ff_cold, because INN carries 0.55 pF.
     - high
     - Datasheet figures for the input capacitance and the largest
       feedback resistance without a lead capacitor; the PGA's divider.
     - A gain-2 bench with kit resistors; not built yet (programmable-gain
       mode).
   * - DR-32
     - From an input held 0.3 V beyond a rail, stepped to mid-supply,
       the follower needs 262 ns (bottom) and 238 ns (top) to 1 mV at
       ss_cold, with OUT still for 60 to 100 ns while GP or GN comes back
       from the rail across about 3.6 pF of output gate on 50 uA.
     - medium
     - Clamps that keep GP and GN within their working range (section
       1.5).
     - recovery bench (row recovery) at every corner. Met at every corner:
       138.3 ns at worst (ss_cold, from below) (signoff run of the revision
       in README section 6, extracted core).
   * - DR-33
     - A PGA series switch at REF would need 2 Ohm at ss_hot; 100 um of
       transmission gate gives 31 to 186 Ohm, a gain-16 error of 0.72 to
       4.4 %.
     - high
     - The string opens at OUT with a transmission gate at VDDA levels.
     - Gain-error rows of the programmable-gain mode; not built yet.
   * - DR-34
     - PGA string of 16 units of 1000 um2: phase margin 20.7, 31 and 54.9
       degrees at gains 2, 4 and 8, from the string's own 1.7 to 2.0 pF.
     - high
     - A switched capacitive divider at the taps of gains 2, 4 and 8; a
       string of about 72 kOhm or more.
     - Phase-margin rows of the programmable-gain mode; not built yet.
   * - DR-35
     - The slewing current planned at 115 uA was sized on 4.6 pF; at the
       cap-high slow corners the two MIM capacitors are 5.23 pF, so it
       gives 22.0 V/us.
     - medium
     - 131 uA or more each way, about 150 uA with margin, held at ss_cold
       and ss_hot.
     - slew_rise and slew_fall rows at every corner. Met: 26.6 V/us falling at
       ss_cold and 30.1 V/us at ss_hot (signoff run of the revision in README
       section 6, extracted core).
   * - DR-36
     - GAIN left set during the trim search fuses codes at the ends of
       the range.
     - medium
     - TEST forces the string off inside the IP.
     - A trim case with GAIN set; not built yet.
   * - DR-37
     - A folding source driven from the sense pairs cannot tell the input
       difference, because each pair's two sense devices share one drain
       and report the tail current only.
     - medium
     - The boost senses the pairs' own drains (section 1.5).
     - slew_rise and slew_fall rows. Met: the boosts switch on FBR, the starved
       bottom mirror and the collapsed folding nodes.
   * - DR-38
     - Follower error against input common mode, nominal devices: a span
       of 1.17 mV at ff_hot with mid-scale codes, and 0.55 mV with the codes
       that null each pair (P 31, N 33), from a bump where the pairs cross
       over and a slope across the N-only range. No row samples it.
     - medium
     - The folding currents balanced across the crossover (section 1.5).
     - The trim and whole benches ramp the input over the whole range after
       the in-loop trim (row crossover_span at every corner, and its span
       over the trim bench's 20 samples recorded). Open: 0.558 mV at ff_hot and
       0.506 mV at ss_hot, 0.07 to 0.14 mV at tt and the cold corners, mostly
       the trim DAC rounding at 105 C (design notes, section 3.2); 0.13 to 0.99
       mV over the 20 samples at tt (signoff run of the revision in README
       section 6, extracted core).

1.5 Review of the slew boost
----------------------------

The slew boost of the summing stage (section 1.4, DR-30, DR-35 and DR-37)
was reviewed before it was built in by a reviewer who got only the
specification and the change (its description, hand analysis and netlist).
The reviewer simulated it on the schematic at the five corners and at
crossings made by editing the corner includes. The boost as first proposed
adds 120 to 160 uA into GP for a fall, switched by FBR rising and by a
sensor of the bottom mirror's input current, and into NREP for a rise,
switched by a collapsed FOLDR, with a leakage twin on each side.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-39
     - Gain margin at ss_cold of 4.77 dB at VCM 1.6 V (5.42 dB at sf,
       -40 C, 3.0 V; 5.83 dB at ss, -40 C, 3.6 V) against 6 dB. The
       sensor's gate on NMIR costs about 0.6 dB and the twin's drains on
       NREP about 0.7 dB.
     - high
     - Twin removed, the sensor at W = 4, L = 1, the bottom mirror at W = 16,
       and the rising boost moved off NREP onto its own NMOS mirror that sinks
       from GN (design notes, sections 3.1 and 3.4).
     - cmsweep at every corner (row gain_margin). Met: 7.37 dB at ss_cold
       (signoff run of the revision in README section 6, extracted core).
   * - DR-40
     - Falling full-scale step at ss_hot: 0.41 mV left 250 ns after the
       step. Once the P side boost releases, its diode recharges with a
       current that falls towards zero, so the 16 output units keep
       feeding GP (1.5 uA at 150 ns, 0.5 uA at 250 ns).
     - high
     - A 2 uA bleed on BDR, with the limit raised to 17.5 uA so that XMBOR
       still carries about 250 uA.
     - step bench at every corner (row fullscale_fall). Met: at most 0.110 mV
       (ff_hot), 0.044 mV at ss_hot (signoff run of the revision in README
       section 6, extracted core).
   * - DR-41
     - Rising step from the bottom at ss_cold: near OUT = 1.6 V FOLDL falls
       to 0.74 V as XMN2 turns on, so the falling boost's cross switch
       sinks about 105 uA into GP while the rising one puts 111 uA into
       NREP, and the rise stalls for about 20 ns (slope 4.1 V/us). The
       rise at ss_hot is 25.6 V/us against 25.
     - medium
     - The interlock XMXI drains the falling cross boost's limit while the
       rising boost runs.
     - step bench (rows slew_rise, fullscale_rise; slew_rise_min_v_per_us
       recorded). Met: 31.5 V/us at ss_hot, the slowest tenth of the rise 26.5
       V/us there (signoff run of the revision in README section 6, extracted
       core). The interlock does not stop every fight (DR-48).
   * - DR-42
     - Falling handover at ss_cold: the starved-mirror sensor releases at
       OUT near 1.3 V before FBR rises, so OUT stands for about 18 ns.
     - low
     - The P side limit raised from 10 to 17.5 uA.
     - step bench (slew_fall_min_v_per_us recorded). The slowest tenth of a
       full-scale fall is 9.7 V/us at ss_cold (DR-52); the 10 to 90 % rate
       holds (signoff run of the revision in README section 6, extracted core).
   * - DR-43
     - Rest leakage of the boosts does not cancel: the follower offset
       moves by 23 to 43 uV at ff_hot and up to 108 uV at sf, 105 C,
       3.6 V, and with common mode, which a trim at 27 C leaves as about
       1 uV/C of drift.
     - low
     - Accepted. The bleed on BDR holds XMBOR off at rest; the remaining
       leakage is in DR-53.
     - crossover_span at every corner. Open as crossover_span (DR-38).

Checked and found sound in that review: UGF and phase margin at every
corner (lowest 24.7 MHz and 59.6 degrees), the rising full-scale error (at
most 0.19 mV), the 1.3 V steps both ways (at most 121.6 ns), start-up at
ss_hot and ss_cold (no boost holds the output at a rail), the test mode at
DC with OUT at each rail (no boost fires), the parked decisions at tt,
ss_cold and ff_hot, overload recovery (no latch) and no chatter of the
sensor.

1.6 Review of the gate clamps
-----------------------------

The first gate clamps of the output stage (DR-32) held the idle gate, GP
while OUT is held low and GN while it is held high, each through a
resistor-degenerated comparator against the class-AB replica levels. A
reviewer who got only the specification and the change ran them on the
schematic with the slew boost in place.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-44
     - Recovery still over 150 ns: 158.8 ns at ss_cold from below, 156.3 ns
       at ss_hot from above, 167.7 ns at ss, 105 C, 3.6 V. The floating
       pair ties the gates, so a clamp on the idle gate leaves the driving
       gate to travel 1.5 to 1.9 V back.
     - high
     - The clamps hold the driving gate instead, GN at most about
       GNR + 0.45 V while OUT is held at VSSA and GP at least about
       GPR - 0.45 V while it is held at VDDA; the floating pair then keeps
       the idle gate within 0.07 to 0.22 V of its level.
     - recovery bench at every corner (row recovery). Met with the SENSEN clamp
       of DR-47: 138.3 ns at worst (signoff run of the revision in README
       section 6, extracted core).
   * - DR-45
     - The GP clamp's comparator sits in deep triode while it holds GP
       against the boost's 160 uA (loop gain -8 to -24 dB), so it acts as
       a fixed sink.
     - medium
     - Removed with the idle-gate clamps (DR-44).
     - recovery bench. No idle-gate clamp is in the circuit.
   * - DR-46
     - The change's figures were from the output stage without the boost:
       quiescent current at tt 1.089 mA with the clamps, 1.048 mA without.
     - low
     - Figures taken again on the combined circuit.
     - iq bench (rows quiescent, quiescent_budget). 1.171 mA at tt with the
       boosts, the clamps, the SENSEN clamp and the output current of DR-59
       (signoff run of the revision in README section 6, extracted core).

Checked and found sound in that review: the trip levels against the gates'
working range over the output range at twelve corners and crossings, the
leakage at rest at 105 C (at most 20 pA), the test mode (0 wrong decisions
at ff_hot and ss_cold, the nulls unmoved), the clamp loop's own stability
while it holds GN (65 degrees or more), start-up, steps, settling, DC gain
and the loop gain (the clamps cost 0.03 to 0.04 dB of gain margin).

1.7 Review of the final boost and clamps
----------------------------------------

The slew boost as built (the rising boost sinking from GN through its own
mirror, the limits at 17.5 uA and 140 uA, the 2 uA bleed on BDR and the
interlock XMXI) together with the driving-gate clamps was reviewed by a
reviewer who got only the specification and the change. Every figure is
from the extracted core with the other blocks as schematics, from the
project's benches or from the reviewer's own decks, which step the follower
through 1 kOhm with 1 ns edges into the SAR network.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-47
     - Recovery from 0.3 V below VSSA: 161.9 ns at ss_cold against 150 ns,
       with OUT 1 to 2 mV high from 120 to 160 ns.
     - high
     - The tail was the P tail held off by the steal after the overload
       (design notes, section 3.4). A PMOS diode XMSD holds SENSEN within
       a VSG of VDDA and the SGATE floor is raised to 4.5 uA.
     - recovery bench at every corner (row recovery). Met at every corner:
       138.3 ns at ss_cold, 137.1 ns at ss_hot (signoff run of the revision in
       README section 6, extracted core). Reviewed in section 1.8.
   * - DR-48
     - Rising steps from low levels overshoot by 25 to 56 %: +722 mV for
       0.2 V to 1.5 V and +452 mV for 0.5 V to 1.5 V at ff_hot, +347 mV
       and then -380 mV for 0.2 V to 1.5 V at ss_hot. FOLDR collapses to
       CSN, XMN1 enters triode and the tail moves to XMN2, FOLDL collapses
       too, and the falling cross boost feeds GP while the rising one sinks
       from GN; the 1:1 interlock leaves XR at 2.6 V.
     - high
     - Not fixed. Smaller limits bring the slew under 25 V/us at the slow
       corners and faster bleeds made the rising overshoot worse (design
       notes, section 3.4). A trigger on the input error that lets go 0.2
       to 0.3 V short of the target is the planned fix.
     - The reviewer's step sequences (not a project bench). Open, listed in
       signoff/pending as dr48_boost_overshoot.
   * - DR-49
     - The P side boost fires on any fall that cuts off XMNCR: -504 mV for
       2.3 V to 1.0 V at ff_hot, -468 mV at ff_cold, -144 mV for 1.5 V to
       1.2 V at ss_cold. After the release the 2 uA bleed takes 40 to 60 ns
       to bring BDR back to VDDA.
     - medium
     - As DR-48.
     - As DR-48. Such steps are sampled within 0.2 mV at 250 ns, but they
       do not all settle to 1 mV within 150 ns: 0.2 V to 1.5 V fails it at
       tt, ss_hot and ff_cold.
   * - DR-50
     - Test mode, a residual of 3 mV at 0.3 V with OUT held at VSSA: GN
       rings at 19 MHz, 414 mV peak to peak at ss_cold, damping ratio about
       0.02, while the GN clamp holds it.
     - medium
     - 0.4 pF (XCCLN) from the clamp's tail to its gate: damping 0.33
       (ff_hot) to 0.58.
     - resolve bench (row park_resolve), and the reviewer's test-mode deck
       run again on the changed circuit. Damping 0.33 to 0.58 in the test-mode
       deck at six corners; 0 wrong decisions (signoff run of the revision in
       README section 6, extracted core). Reviewed in section 1.8.
   * - DR-51
     - XD has no reset: it stays at 0.52 to 0.66 V for microseconds after a
       rising boost, and OUT drifts by -0.19 mV from 200 to 580 ns after a
       0.2 V to 1.0 V step at ff_hot (0.04 mV at ss_cold).
     - low
     - Not fixed: a 2.5 uA to 5 uA sink on XD made the recovery and the
       rising overshoot worse (design notes, section 3.4).
     - Open, part of dr48_boost_overshoot.
   * - DR-52
     - The slowest tenth of a full-scale step: 8.2 V/us falling at ss_cold
       (0.72 V to 0.98 V), 13.9 V/us rising at ss_hot, where the pairs hand
       over.
     - low
     - Accepted. The 10 to 90 % rates hold at every corner, and the SAR
       model agrees with the transistors within 1 LSB at the sample.
     - step bench (slew_rise_min_v_per_us, slew_fall_min_v_per_us
       recorded), model bench.
   * - DR-53
     - The boosts' leakage at rest adds +0.05 to +0.07 mV of offset at
       ff_hot, which the trim, run with the boosts off, does not see.
     - low
     - Accepted, stated here.
     - whole bench (crossover_span at every corner).

Checked and found sound in that review: the step rows at ss_hot, ss_cold,
ff_cold and ff_hot, the sample error 250 ns after each of 24 steps of the
reviewer's sequences (at most 0.17 mV), the quiescent current (1.127 mA at
tt), phase and gain margin at ff_cold, start-up at ss_cold and ff_hot, the
gate clamps' effect on offset at rest (under 0.001 mV) and the test mode
(every boost limit off). Not checked in it: mismatch, including the balance
of XMXI and XMXLR, and the sf and fs crossings.

1.8 Review of the SENSEN clamp and the GN clamp damping
-------------------------------------------------------

The two fixes of section 1.7, the PMOS diode XMSD from VDDA to SENSEN with
the 4.5 uA SGATE floor (DR-47) and the 0.4 pF XCCLN from the GN clamp's tail
to its gate (DR-50), were reviewed by a reviewer who got only the
specification and the change. The reviewer's figures are from the schematic
of every block; the extracted figures are from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-54
     - On the schematic at ss_cold, XMSD makes the recovery from below
       slower than the 4.5 uA floor alone: 137.9 ns against 129.4 ns
       (145.6 ns before either), and a 0.2 V to 2.8 V step settles in
       102.9 ns against 93.7 ns.
     - medium
     - Decided on the extracted core, where the figures differ: the
       recovery bench without XMSD gives 176.6 ns from below at ss_cold
       (125.0 ns at ss_hot), against 132.3 ns (136.5 ns) with it. XMSD
       stays.
     - recovery bench at five corners on the core without XMSD (a
       throwaway copy, signoff sim of the recovery bench) and in the
       signoff run of that revision with it, extracted core. Met with XMSD:
       138.3 ns at ss_cold and 137.1 ns at ss_hot in the CI run of README
       section 6.
   * - DR-55
     - XCCLN slows the GN clamp at the start of an overload: after 250 ns
       at 0.3 V below VSSA the recovery takes 125.4 ns against 102.4 ns
       without XCCLN (schematic, ss_cold); no change at ss_hot.
     - medium
     - Accepted: the recovery bench holds the overload for 1 us, and the
       short overload stays under 150 ns. A switch on XCCLN driven by the
       test mode would remove the cost; not built.
     - The reviewer's short-overload deck (not a project bench); recovery
       bench for the 1 us overload. Accepted, figures stated here.
   * - DR-56
     - XMSD's comment said that it limits the fall of SENSEN to 0.75 V at
       ss_cold; the schematic shows 1.33 V.
     - low
     - The comment now gives the extracted recovery with and without the
       clamp.
     - Read in the core's netlist. Fixed.
   * - DR-57
     - XCCLN's bottom plate (c1) sat on CLNGATE, the high-impedance node.
     - low
     - Terminals swapped: the bottom plate is on CLNTAIL, the clamp's
       tail. The kit's model carries no plate-to-substrate capacitance, so
       the simulated figures do not change; the swap is for the drawn
       block.
     - Read in the output stage's netlist. Fixed.

Checked and found sound in that review: XMSD's current at rest (at most
0.093 uA, ff_hot), the offset change (at most 2 uV), the loop (gain margin
6.552 dB and phase margin 65.3 degrees at ss_cold, unchanged), start-up
(0.999 us) and the test mode (0 wrong decisions at tt).

1.9 Check of the loop-gain measurement
--------------------------------------

The loop-gain measurement and the phase margin where the loop is fastest
inside the specification's ranges were checked on the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-58
     - ss, -40 C, 3.0 V, low passives: phase margin 49.3 degrees at VCM
       1.5 V; the sweep read high (current ratio's sign).
     - high
     - Ratio corrected; XRZP shortened, Cc 2.6 and 2.5 pF.
     - Rows phase_margin_ss_low_rc, phase_margin_ff_3v0 met: 56.4, 59.0
       degrees.
   * - DR-59
     - ff, 105 C, high passives: 19.86 MHz at VCM 0.1 V (b816713),
       output NMOS near triode.
     - low
     - XCCN 2.37 pF, XRZN L 9.4, 3 % more current.
     - Rows ugf_ff_high_rc, ugf_ff_high_rc_3v0: 20.36, 20.34 MHz, CI of
       README section 6, extracted.

2 Crossing runs
===============

The locked corners pair slow transistors with the lowest supply and high
resistors and capacitors, and fast transistors with the highest supply and
low ones. The crossings below are the other combinations that the
specification's ranges allow. Every block testbench under benches/blocks was
run once at each crossing on the schematic, outside CI, and the whole
follower's cmsweep was run at the sf and fs crossings. ``make crossings``
repeats all of it, at most three ngspice processes at a time with one thread
each, and writes every figure to build/crossings/figures.txt. The target
fails when a run fails, when a figure cannot be read, or when a figure misses
the check named in a table's last column, so it fails on this revision
(section 2.9). The tables below come from ``make crossings`` on this
revision (slew boosts and driving-gate clamps), except where a section names
an earlier run.

2.1 Crossings
-------------

The crossings are named in the corner header tool as below. VCCD goes with
the analog supply as in the locked corners. The tt row of each block table
is the locked typical corner, run with the same testbench for comparison.

===========  =======  =========  ===========  ========================  =========
Crossing     Process  VDDA (V)   Temp (C)     Resistors and capacitors  VCCD (V)
===========  =======  =========  ===========  ========================  =========
ss_cold      ss       3.0        -40          high                      1.62
ss_cold_3v6  ss       3.6        -40          high                      1.95
ff_hot_3v0   ff       3.0        105          low                       1.62
sf_cold      sf       3.0        -40          typical                   1.62
sf_cold_3v6  sf       3.6        -40          typical                   1.95
sf_hot       sf       3.0        105          typical                   1.62
sf_hot_3v6   sf       3.6        105          typical                   1.95
fs_cold      fs       3.0        -40          typical                   1.62
fs_cold_3v6  fs       3.6        -40          typical                   1.95
fs_hot       fs       3.0        105          typical                   1.62
fs_hot_3v6   fs       3.6        105          typical                   1.95
tt_rc_high   tt       3.3        27           high                      1.8
tt_rc_low    tt       3.3        27           low                       1.8
===========  =======  =========  ===========  ========================  =========

Slow and cold at 3.0 V is the locked ss_cold corner, so only the block
testbenches are new there. The core, trim DAC and translator testbenches
hold no resistor or capacitor of the kit in a path that carries current, and
the fade testbench measures a DC offset, so their tt_rc_high and tt_rc_low
rows repeat tt.

2.2 Input stage
---------------

The core testbench closes the core and bias in a follower and sweeps the
input common mode from 0.1 V to VDDA - 0.1 V. The figures that matter are
the total input gm over the sweep (its ratio bounds the ugf_spread row for
the input stage alone), the sense currents ISP at 0.1 V and ISN at
VDDA - 0.1 V that feed the trim DACs, the lowest folded-branch current and
the testbench's headroom check. The N side of that check is the common mode
at which the N tail keeps 90 % of its current with 0.3 V across it. The P
side is the highest common mode at which the P pair, at its full tail
current (its VSG at VCM = 0.3 V), would leave 0.3 V across its tail. The P
side is a voltage limit because the overlap steal turns the P tail off from
about 1.3 V of common mode at tt, well before the tail runs out of
headroom, so a current-based P crossing does not exist (the P pair's source
sits at 2.2 V with VCM at 3.2 V). The table below comes from
``make crossings`` on the schematic of this revision with nominal devices.

===========  ===========  ===========  =====  ==============  ============  ===============  ========  =========  ======
Crossing     gm min (mS)  gm max (mS)  Ratio  ISP 0.1 V (uA)  ISN top (uA)  Branch min (uA)  N on (V)  P sat (V)  Misses
===========  ===========  ===========  =====  ==============  ============  ===============  ========  =========  ======
tt           1.203        1.494        1.24   17.8            18.9          43.8             1.36      2.06       none
ss_cold      1.365        1.839        1.35   15.1            16.8          36.9             1.57      1.58       none
ss_cold_3v6  1.443        1.899        1.32   15.9            17.4          37.1             1.56      2.18       none
ff_hot_3v0   0.962        1.241        1.29   20.2            20.1          44.5             1.15      1.95       none
sf_cold      1.382        1.870        1.35   16.0            15.6          25.2             1.35      1.54       none
sf_cold_3v6  1.458        1.946        1.33   16.9            16.2          25.0             1.34      2.14       none
sf_hot       0.988        1.184        1.20   20.7            15.1          20.3             1.07      1.80       none
sf_hot_3v6   0.997        1.218        1.22   21.7            15.5          19.8             1.06      2.40       none
fs_cold      1.367        1.860        1.36   13.8            19.3          44.9             1.63      1.73       none
fs_cold_3v6  1.445        1.934        1.34   14.6            20.0          45.3             1.63      2.33       none
fs_hot       0.888        1.164        1.31   17.6            21.1          46.6             1.36      1.99       none
fs_hot_3v6   0.890        1.197        1.34   18.4            21.8          47.0             1.35      2.59       none
tt_rc_high   1.203        1.494        1.24   17.8            18.9          43.8             1.36      2.06       none
tt_rc_low    1.203        1.494        1.24   17.8            18.9          43.8             1.36      2.06       none
===========  ===========  ===========  =====  ==============  ============  ===============  ========  =========  ======

The gm figures show no dead zone at any crossing, with the lowest total gm
0.89 mS at fs_hot. The two sides of the headroom check come closest at
ss_cold (3.0 V, -40 C), where the N tail reaches 90 % at 1.57 V and the P
side's limit is 1.58 V. Their sum with VDDA, 2.98 V, is over the first-sizing
budget of 2.90 V, which counts only 0.1 V across each tail. The total gm at
ss_cold still varies by only 1.35 over the sweep, so the overlap holds
there. The folded branch falls to 20.3 uA at sf_hot and 19.8 uA at
sf_hot_3v6, against 43.8 uA at tt, because the N sense pair nears triode
at the top of the range there (section 2.8).

The testbench's loop gain, UGF and phase margin come from the stand-in output
stage of the first cut (1.85 pF and 400 Ohm) and are not judged. They read
47 to 52 degrees at tt and at every crossing. The follower's own figures are
in section 2.8.

2.3 Output stage
----------------

The out testbench closes the output stage in a follower with a core stand-in
of fixed gm (0.8 mS, 45 uA branches), so its UGF follows the Miller
capacitors alone. A0, UGF and phase margin are judged against the dc_gain,
ugf_min and phase_margin rows with that stand-in.

===========  =======  =======  =======  =========  ========  ======  =========  =================
Crossing     IQ (uA)  gm (mS)  A0 (dB)  UGF (MHz)  PM (deg)  A2 top  A2 bottom  Misses
===========  =======  =======  =======  =========  ========  ======  =========  =================
tt           537      18.4     96.6     21.8       94.9      6.2     5.0        none
ss_cold      410      17.7     97.2     20.5       99.5      9.2     7.3        none
ss_cold_3v6  531      22.3     98.2     19.9       97.0      8.2     6.6        ugf_min, stand-in
ff_hot_3v0   560      15.8     95.0     23.7       92.5      4.3     3.7        none
sf_cold      416      17.9     96.8     22.0       96.2      8.4     7.3        none
sf_cold_3v6  569      23.8     97.9     21.8       95.6      7.5     6.4        none
sf_hot       524      14.7     95.3     21.9       95.5      4.2     3.9        none
sf_hot_3v6   621      17.2     96.1     21.8       94.8      3.6     3.5        none
fs_cold      451      19.4     97.0     21.8       95.4      9.2     6.7        none
fs_cold_3v6  568      23.8     97.9     21.7       94.8      8.2     6.1        none
fs_hot       520      14.7     95.3     21.7       94.3      4.7     3.7        none
fs_hot_3v6   615      17.1     96.1     21.6       94.1      4.1     3.3        none
tt_rc_high   537      18.4     96.6     19.8       96.8      6.2     5.0        ugf_min, stand-in
tt_rc_low    537      18.4     96.6     24.0       92.9      6.2     5.0        none
===========  =======  =======  =======  =========  ========  ======  =========  =================

With the Miller capacitors at 2.6 and 2.37 pF the stand-in's 0.8 mS gives
19.9 MHz at ss_cold_3v6 and 19.8 MHz at tt_rc_high, under the ugf_min row's
20 MHz. The stand-in's gm is below the real core's lowest (0.89 mS at
fs_hot, section 2.2), and the whole follower's UGF at ss_cold is 38 MHz or
more in the sign-off run, so these misses are listed in section 2.9 and the
testbench is left as it is.

The out_park testbench opens the loop in test mode, parks GP and GN for 1 us
and then lets a residual of -0.1 mV and then +0.1 mV drive OUT for 9 us. The
first decision must end below mid-supply and the second above it, as the
comparator translator decides near VDDA/2. The figures are OUT at the end of
each park and of each decision and the settling time of GN after the first
park.

===========  ============  ==============  ============  ==============  ==============  =========  ============================
Crossing     Parked 1 (V)  Decision 1 (V)  Parked 2 (V)  Decision 2 (V)  GN settle (ns)  Decisions  Misses
===========  ============  ==============  ============  ==============  ==============  =========  ============================
tt           1.476         1.131           1.487         1.926           100             ok         none
ss_cold      1.273         0.860           1.285         1.674           157             ok         none
ss_cold_3v6  1.619         1.160           1.630         2.019           70              ok         none
ff_hot_3v0   1.412         1.323           1.346         1.870           369             ok         none
sf_cold      1.091         0.829           1.097         1.117           132             wrong      park_resolve: decision wrong
sf_cold_3v6  1.496         1.145           1.506         1.506           60              wrong      park_resolve: decision wrong
sf_hot       1.370         1.255           1.231         1.475           602             wrong      park_resolve: decision wrong
sf_hot_3v6   1.669         1.559           1.506         1.765           383             wrong      park_resolve: decision wrong
fs_cold      1.457         0.915           1.468         2.206           135             ok         none
fs_cold_3v6  1.738         1.206           1.749         2.503           60              ok         none
fs_hot       1.490         1.360           1.483         2.345           288             ok         none
fs_hot_3v6   1.756         1.638           1.746         2.630           134             ok         none
tt_rc_high   1.476         1.146           1.487         1.926           101             ok         none
tt_rc_low    1.476         1.113           1.487         1.926           98              ok         none
===========  ============  ==============  ============  ==============  ==============  =========  ============================

The parked output lies up to 0.41 V from mid-supply (sf_cold) and a
0.1 mV residual moves OUT between 0 and 0.88 V in 9 us, so the result
depends on where the park leaves OUT. At sf_cold both decisions end below
mid-supply (0.829 V and 1.117 V), and at sf_cold_3v6 the second decision
leaves OUT where it parked (1.506 V). The locked corners in the table decide
correctly. The testbench uses a core stand-in of fixed gm and 5 MOhm. The
whole amplifier's resolve bench (extracted core, four decisions of 0.1 mV
after OUT started at a rail) was run, on an earlier revision before the
slew boosts and the driving-gate clamps, at the five locked corners with
``signoff sim`` and at the twelve crossings with the tt deck's model header
and supplies swapped (``tools/crossings.py`` swap_header). It made no wrong
decision anywhere. It was not run at the crossings on this revision; the CI
run holds its row park_resolve at tt. The block testbench's misses come
from its stand-in, whose fixed gm and output resistance leave OUT far from
where the real core parks it. The test-mode nulls that the resolve bench
found on that earlier revision are below.

===========  ====================  ==================  ==================
Case         Wrong of 4 decisions  Null at 0.3 V (mV)  Null at top (mV)
===========  ====================  ==================  ==================
tt           0                     0.134               -0.366
ss_cold      0                     0.059               -0.178
ss_hot       0                     0.250               -0.594
ff_cold      0                     0.087               -0.261
ff_hot       0                     0.460               -0.910
ss_cold_3v6  0                     0.053               -0.200
ff_hot_3v0   0                     0.476               -0.923
sf_cold      0                     0.097               -0.186
sf_cold_3v6  0                     0.092               -0.198
sf_hot       0                     0.757               -0.518
sf_hot_3v6   0                     0.763               -0.537
fs_cold      0                     0.059               -0.246
fs_cold_3v6  0                     0.057               -0.257
fs_hot       0                     0.218               -1.266
fs_hot_3v6   0                     0.216               -1.310
tt_rc_high   0                     0.135               -0.369
tt_rc_low    0                     0.135               -0.369
===========  ====================  ==================  ==================

2.4 Trim DAC
------------

The trim DAC testbench sweeps the code at ISENSE of 10 uA and 5 uA, with the
half step off and on. The figures are the ratio of ISENSE to the unit
current (91 input units), the largest DNL, the half step with TESTH high,
full scale over ISENSE at 10 uA (63/91 = 0.692, within 5 %) and the VCCD
current. The DAC meets its checks at every crossing. The run on this
revision gave the same figures.

===========  ===========  =============  ===============  =================  =========  ======
Crossing     ISENSE/unit  DNL max (LSB)  Half step (LSB)  Full scale/ISENSE  VCCD (pA)  Misses
===========  ===========  =============  ===============  =================  =========  ======
tt           92.3         0.0023         0.503            0.6825             12         none
ss_cold      91.7         0.0026         0.504            0.6868             10         none
ss_cold_3v6  91.4         0.0012         0.504            0.6892             13         none
ff_hot_3v0   93.0         0.0039         0.503            0.6776             73         none
sf_cold      94.4         0.0049         0.504            0.6674             10         none
sf_cold_3v6  94.1         0.0030         0.504            0.6693             13         none
sf_hot       93.5         0.0038         0.503            0.6734             121        none
sf_hot_3v6   93.3         0.0025         0.503            0.6748             129        none
fs_cold      90.9         0.0029         0.505            0.6931             10         none
fs_cold_3v6  90.5         0.0014         0.504            0.6960             13         none
fs_hot       91.2         0.0017         0.504            0.6909             30         none
fs_hot_3v6   90.9         0.0010         0.503            0.6930             33         none
tt_rc_high   92.3         0.0023         0.503            0.6825             12         none
tt_rc_low    92.3         0.0023         0.503            0.6825             12         none
===========  ===========  =============  ===============  =================  =========  ======

2.5 Translators
---------------

The translator testbench measures the up-translators' delays into 1 pF, the
comparator translator's delays and threshold, and the idle currents. Here
VCCD goes with VDDA. Every check is met. The run on this revision gave the
same figures.

===========  ===============  ================  ===============  =============  =============  ====================  ==============  ======
Crossing     TESTH rise (ns)  TESTHB fall (ns)  PARKH fall (ns)  CMP fall (ns)  CMP rise (ns)  Threshold error (mV)  VDDA idle (nA)  Misses
===========  ===============  ================  ===============  =============  =============  ====================  ==============  ======
tt           7.6              9.4               8.6              45             107            -2.2                  0.17            none
ss_cold      9.2              11.1              9.8              90             207            0.3                   0.13            none
ss_cold_3v6  6.7              8.5               7.8              37             91             -2.6                  0.13            none
ff_hot_3v0   8.4              10.6              9.7              51             117            -2.1                  2.73            none
sf_cold      9.0              9.8               8.6              96             211            0.3                   0.13            none
sf_cold_3v6  6.5              7.4               7.0              37             87             -2.5                  0.13            none
sf_hot       9.9              11.4              10.4             77             163            -1.1                  5.67            none
sf_hot_3v6   7.7              9.3               8.7              42             99             -3.6                  6.71            none
fs_cold      7.8              10.2              9.1              53             129            -0.9                  0.13            none
fs_cold_3v6  5.9              7.9               7.3              27             67             -3.8                  0.13            none
fs_hot       8.7              12.3              11.2             53             125            -2.1                  0.45            none
fs_hot_3v6   7.1              10.1              9.3              33             83             -4.7                  0.53            none
tt_rc_high   7.6              9.4               8.6              45             107            -2.2                  0.17            none
tt_rc_low    7.6              9.4               8.6              45             107            -2.2                  0.17            none
===========  ===============  ================  ===============  =============  =============  ====================  ==============  ======

2.6 Logic rail against analog rail
----------------------------------

The translator testbench was also run at tt and at the two crossings of the
logic rail against the analog rail, on the schematic. These runs came before
the others and are not part of ``make crossings``.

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

2.7 Fade of the N correction
----------------------------

The fade testbench runs the whole amplifier as a follower at the P trim
point (0.3 V) with the P code at mid-scale, and takes the offset at N code 0
and at N code 63. The shift is held to 0.05 mV (DR-13).

===========  ===========  ============  ==========  =========================
Crossing     Code 0 (mV)  Code 63 (mV)  Shift (mV)  Misses
===========  ===========  ============  ==========  =========================
tt           -0.344       -0.352        -0.0078     none
ss_cold      -0.202       -0.202        -0.0006     none
ss_cold_3v6  -0.198       -0.198        -0.0007     none
ff_hot_3v0   -0.626       -0.727        -0.1005     DR-13: shift over 0.05 mV
sf_cold      -0.257       -0.257        -0.0001     none
sf_cold_3v6  -0.249       -0.249        -0.0002     none
sf_hot       -0.845       -0.981        -0.1364     DR-13: shift over 0.05 mV
sf_hot_3v6   -0.790       -0.937        -0.1466     DR-13: shift over 0.05 mV
fs_cold      -0.171       -0.232        -0.0617     DR-13: shift over 0.05 mV
fs_cold_3v6  -0.167       -0.228        -0.0605     DR-13: shift over 0.05 mV
fs_hot       -0.139       -0.732        -0.5926     DR-13: shift over 0.05 mV
fs_hot_3v6   -0.102       -0.687        -0.5851     DR-13: shift over 0.05 mV
tt_rc_high   -0.344       -0.352        -0.0078     none
tt_rc_low    -0.344       -0.352        -0.0078     none
===========  ===========  ============  ==========  =========================

The shift misses at every hot crossing, sf_hot included, which is the case
that DR-13 names, and at fs_cold and fs_cold_3v6 (0.062 and 0.060 mV). At
fs_hot the N code moves the offset at the P trim point by 0.593 mV, more
than the 0.5 mV of the trimmed-offset rows (0.345 mV on the revision before
the slew boosts). With the N pair off, SENSEN sits at VDDA and SGATE one
VGS of XMSF, at its 4.5 uA floor, below it, so the PMOS mirrors on SGATE
and ISN keep a fraction of a microampere at fs, 105 C (design notes,
section 3.5). The trimmed-offset rows run at typical, where the shift is
0.008 mV.

2.8 Whole follower
------------------

The follower's loop gain was taken by double injection over the
common-mode sweep, with the cmsweep deck that ``signoff sim`` writes for the
nearest locked corner (ss_cold and ss_hot for the 3.0 V crossings, ff_cold
and ff_hot for the 3.6 V ones). Its model header lines were swapped for the
crossing's from the corner header tool and the deck was run by ngspice with
the sign-off run's ngspice settings. These runs are therefore built by the
project and are not sign-off runs. As a check of the method, the ff_cold deck
with the ss_hot header gave exactly the sign-off figures of ss_hot on an
earlier revision (25.81 MHz at 2.90 V, ratio 1.35, 78.4 degrees). The figures are the lowest UGF and
where it falls, the highest UGF, their ratio and the lowest phase margin,
judged against the ugf_min (20 MHz), phase_margin (55 degrees) and
ugf_spread (2.5) rows.

===========  =============  ==========  =============  =====  ============  ==========  =======
Crossing     UGF min (MHz)  At VCM (V)  UGF max (MHz)  Ratio  PM min (deg)  At VCM (V)  Misses
===========  =============  ==========  =============  =====  ============  ==========  =======
sf_cold      39.9           2.90        54.3           1.36   63.0          2.55        none
sf_cold_3v6  38.7           3.50        53.0           1.37   61.7          3.35        none
sf_hot       16.66          2.90        31.8           1.91   69.5          1.40        ugf_min
sf_hot_3v6   15.78          3.50        32.3           2.05   68.5          1.45        ugf_min
fs_cold      39.3           0.10        49.7           1.26   63.8          2.25        none
fs_cold_3v6  39.4           0.10        50.4           1.28   63.2          2.60        none
fs_hot       22.2           0.10        29.9           1.35   66.8          1.75        none
fs_hot_3v6   22.3           0.10        30.7           1.38   67.0          1.80        none
===========  =============  ==========  =============  =====  ============  ==========  =======

The table comes from ``make crossings`` on the extracted core of this
revision. The supply
parameters that the sign-off deck repeats after its control block
now take the crossing's values too; before that fix a deck kept the supply
of the locked corner that it came from, which matched for every crossing of
this table because each is taken from a locked corner of the same supply.

At sf_hot the UGF falls over the last 100 mV below the top rail, from
28.0 MHz at 2.80 V and 25.3 MHz at 2.85 V to 16.66 MHz at 2.90 V, and at
sf_hot_3v6 from 24.9 MHz at 3.45 V to 15.78 MHz at 3.50 V, below the
ugf_min row's 20 MHz, with ratios of 1.91 and 2.05 against ugf_spread's 2.5.
There the N sense pair nears triode: SENSEN sits 0.06 V above CSN, the
sense current falls, the make-up falls with it and the folded branch
starves (design notes, section 3.5). It read 13.0 and 11.7 MHz there with
the make-up at four sense units, 20.8 MHz at sf_hot with five, 19.7 and
18.9 MHz after the gain-margin change, and 21.8 and 21.2 MHz with 5.5 units
(design notes, section 2.1); the make-up went to 4.5 units for the error
across the crossover (design notes, section 3.2), and the Miller capacitors
went to 2.6 and 2.5 pF for the phase margin and XCCN to 2.37 pF for the UGF
at ff, 105 C with high passives (design notes, section 2.1).
Three attempts to lift
SENSEN each cost the fade at fs_hot or the recovery row at ss_cold (design
notes, section 3.5), and the case is open in signoff/pending as
crossing_ugf_sf_hot. The lowest phase margin at a crossing of this table
is 61.7 degrees, at sf_cold_3v6 with VCM 3.35 V. Fast devices at -40 C and
3.0 V, and slow devices at -40 C and 3.0 V with low passives, are rows of
every sign-off run (phase_margin_ff_3v0 and phase_margin_ss_low_rc).

2.9 Open cases
--------------

The cases below missed a row or a check at a crossing, with what became of
each.

.. list-table::
   :header-rows: 1
   :widths: 22 26 30 22

   * - Case
     - Crossings
     - Figures
     - State
   * - Follower UGF near the top rail (ugf_min, ugf_spread)
     - sf_hot, sf_hot_3v6
     - 13.0 and 11.7 MHz at VDDA - 0.1 V, ratios 2.81 and 3.29
     - mended: after the later gain-margin change, 21.9 MHz at sf_hot and
       21.3 MHz at sf_hot_3v6 with the make-up at 5.5 sense units
       (design notes, section 2.1)
   * - Follower UGF near the top rail again (ugf_min), on the boosted core
     - sf_hot, sf_hot_3v6
     - 16.66 and 15.78 MHz at VDDA - 0.1 V, with the make-up at 4.5 sense
       units and the N sense pair near triode
     - open after three attempts (design notes, section 3.5), listed as
       crossing_ugf_sf_hot in signoff/pending
   * - Parked decision resolved the wrong way (park_resolve), block
       testbench with a core stand-in
     - sf_cold, sf_cold_3v6, sf_hot, sf_hot_3v6 on this revision
     - OUT parked up to 0.41 V from mid-supply, 0 to 0.88 V of swing in
       9 us
     - closed on an earlier revision, before the slew boosts: the whole
       amplifier's resolve bench made no wrong decision at the locked
       corners or at any crossing (section 2.3); not rerun at the
       crossings on this revision
   * - Shift of the 0.3 V offset with the N code (DR-13)
     - ff_hot_3v0, sf_hot, sf_hot_3v6, fs_cold, fs_cold_3v6, fs_hot,
       fs_hot_3v6
     - 0.060 to 0.593 mV against 0.05 mV (0.082 to 0.345 mV before the
       slew boosts)
     - listed as dr13_fade after three attempts (design notes, section
       2.2); DR-27 names the fs mechanism
   * - Core testbench headroom check found no P crossing
     - tt and every crossing but the four sf ones
     - vcm_p_off not found
     - closed: the P side is now the voltage limit of the P pair at its
       full tail current (section 2.2); every crossing reads
   * - Output stage testbench's UGF with its core stand-in (ugf_min)
     - ss_cold_3v6, tt_rc_high
     - 19.9 and 19.8 MHz against 20 MHz with 0.8 mS of stand-in gm
       and 2.6 and 2.37 pF of Miller capacitance
     - accepted: the stand-in's gm is below the real core's at every
       crossing, and the whole follower holds ugf_min at the locked
       corners (section 2.3); listed as crossing_out_stand_in in
       signoff/pending

2.10 Not run
------------

The follower's cmsweep was not run at ss_cold_3v6, ff_hot_3v0, tt_rc_high or
tt_rc_low. The whole amplifier's resolve bench ran at every crossing on an
earlier revision, before the slew boosts, and not on this one (section
2.3); none of the large-signal benches (step, recovery) ran at a crossing;
its other benches (gain, settle, iq, noise, startup, trim and
whole) were not run at any crossing. The block testbenches ran on the
schematic, and the cmsweep and resolve decks held the extracted core, all
with nominal devices and no mismatch samples. The two logic-rail crossings
of section 2.6 were not repeated. Of the cases of section 2.9, DR-13, the
UGF near the top rail at sf_hot and sf_hot_3v6 and the output stage
testbench's UGF with its stand-in stay open. DR-28 and DR-29 of section 1.3, which were found in in-loop trim runs
at the crossings, were mended and accepted.
