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

2 Failures met while closing the corners
========================================

Each entry names the run that showed it. Figures are on the schematic unless
they say extracted.

2.1 Stability and bandwidth
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Phase margin by double injection at ff_cold was 47 to 50 degrees
       from VCM 1.3 to 2.6 V, where the old loop-gain bench read 58.9.
     - The old bench left the 1 kOhm source and the pairs' gate
       capacitance outside the loop, and both pairs conducted there, so the
       UGF nearly doubled (cmsweep at ff_cold, landed core).
     - cmsweep by injection; the overlap steal takes the whole P tail
       while the N pair turns on.
   * - With a full steal taken from CSP, the 1.0 to 2.3 V step settled in
       335 ns at ss_hot.
     - The steal overshot to 2.5 times the P tail while the N tail charged,
       CSP fell to 0.5 V and then crept back on the small difference of two
       currents (settle at ss_hot).
     - The steal feeds a copy of the N sense current into the P tail's
       diode, so an excess only turns the P tail off: 85 ns at ss_hot.
   * - With the steal in the P tail's diode at a ratio below 1, the
       residual P tail came back 300 to 700 ns after the step (534 ns at
       sf, 105 C, in the review of the change).
     - PTAIL was driven near VDDA by the N tail's overshoot and pulled back
       by the small difference of XMPTF and the steal.
     - Ratio 1.25 at tt, so the P tail turns fully off at every corner and
       mismatch sample of the review's spread.
   * - A falling common mode left both tails under 20 % for 29 ns at fs,
       -40 C.
     - PTAIL carried 16 copies of an L = 2 diode on 10 uA.
     - Tail mirror at L = 1 with 30 uA in its diode: falling 1.3 V steps
       settle in 118 to 138 ns at the slow corners.
   * - A current limiter in series with the steal (a PBIAS-gated PMOS)
       doubled the UGF at ss_cold in the crossover, with 27 degrees of
       phase margin.
     - The limiter degenerated the steal copy, so the P tail was hardly
       taken away.
     - Dropped.
   * - ugf_min at ss_hot stayed near 21 MHz at the rails and the phase
       margin near 58 degrees at ff_cold with Cc cut by 12 %.
     - The fold poles of the N path (FOLDL, FOLDR with the PMOS cascodes
       at L = 1) sat near 300 MHz.
     - Tails raised to 180 and 195 uA with Cc at 2.3 pF a branch, PMOS
       cascodes at L = 0.5 and the N pair in 8 fingers: 24.8 MHz at ss_hot
       and 60.8 degrees at ff_cold on the schematic.
   * - Gain margin of 3.8 to 4.5 dB at ss_cold with Rz near 900 Ohm, and
       10 mV steps ringing by 11 % there.
     - Above the nulling zero the loop gain flattens at about gm1 Rz, and
       the output stage and its load form a lightly damped pole pair near
       130 to 200 MHz, where the phase passes -180 degrees.
     - Three attempts, each a cmsweep at ss_cold and ff_cold on the
       extracted core (six common modes, VCM 0.3 to 2.0 V). Attempt 1:
       Rz of 650 Ohm raised it by about 1.5 dB but left 56 degrees of
       phase margin at ff_cold. Attempt 2: output quiescent current 1.5
       times higher (replicas XMRP W = 120, XMRN W = 52) with Rz at 900
       Ohm gave 4.44 dB at ss_cold and 61.5 degrees there, so the pole
       pair is not the output stage's gm alone, but the phase margin
       gained 5 degrees. Attempt 3: attempt 2 with Rz near 470 Ohm
       (L = 6), which lowers the plateau above the zero. Eighteen common
       modes gave 7.0 dB and 64.3 degrees at ss_cold and 8.2 dB and 57.6
       degrees at ff_cold, and fourteen gave 24.2 MHz of ugf_min at
       ss_hot. Rz of 650 Ohm with the higher current gave 5.9 dB at
       ss_cold. The quiescent current rose from 0.83 to 0.97 mA at tt,
       and 10 mV steps at ss_cold overshot by 3.7 % in place of 16 %.
       Rz went to about 550 Ohm afterwards, with the make-up change below
       (6.7 dB at ss_cold over the full sweep).
   * - UGF of 12.6 MHz at sf, 105 C, VCM 2.9 V (crossing run).
     - The folded branch fell to about 12 uA: the make-up sources gave back
       less than the N pair took near the top rail.
     - Make-up sources at five sense units: 20.8 MHz there on the extracted
       core.
   * - After the gain-margin change the follower gave 19.7 MHz at sf,
       105 C, 3.0 V, VCM 2.9 V and 18.9 MHz at 3.6 V, VCM 3.5 V
       (cmsweep decks of ss_hot and ff_hot with the crossing's models,
       extracted core).
     - The folded branch still falls near the top rail, because the
       make-up current follows the N sense current, which loses headroom
       there, and the higher output current and lower Rz each took about
       3 % of the UGF at that point.
     - Tried: Cc of 2.1 pF (20.5 MHz, but 55.2 degrees at ff_cold), a
       fifth output PMOS with its replica scaled (19.9 MHz), make-up at
       six sense units (23.3 MHz, but 55.1 degrees at ff_cold). Kept:
       make-up at 5.5 sense units with Rz near 550 Ohm, 21.9 MHz at 3.0 V
       and 21.3 MHz at 3.6 V, with 57.6 degrees at ff_cold and 6.7 dB of
       gain margin at ss_cold over the full sweeps.
   * - The loop-gain sweep took 6.6 minutes a corner.
     - Each point's operating point took about 3000 iterations of gmin
       stepping, most of them in the two trim DACs' 264 devices.
     - The DACs as one instance a bit with m and mult. Skipping gmin
       stepping was tried: it stalled at ss_cold and, in the core bench,
       found a false operating point, so ngspice's own steps are kept.
   * - The loop-gain sweep read the phase margin 1.5 to 2.6 degrees high.
       Measured right, it was 55.7 degrees at ff_cold, 54.2 at ff, -40 C,
       3.0 V (VCM 1.3 V) and 49.3 at ss, -40 C, 3.0 V with low passives
       (VCM 1.5 V, 60.2 MHz), cmsweep on the extracted core.
     - cmsweep and the model took Middlebrook's current ratio as
       -i/(1 - i) in place of i/(1 - i), and the test built its current
       from the same formula. No run paired fast loops with low supply or
       slow devices with low passives. The P branch's zero resistance was
       XRZP's 470 Ohm plus 550 Ohm of XSWPP near VDDA - 1 V, which with the
       output PMOS gates put a pole near 100 MHz.
     - Ratio corrected, tests on loops of known return ratio, and two rows
       for the cases. Scratch sweeps at 0.1 V steps at ss, -40 C, low
       passives: Rz alone stopped near 53 degrees, 12 % more of both Cc
       gave 55.5 degrees but 20.8 MHz at ss_hot, 11 % more output current
       gave 1.4 degrees, and XRZP cut to L = 2 gave about 4 more. Kept:
       XRZP L = 2 (730 Ohm with its switch), XRZN L = 9 (720 Ohm), XCCP
       2.6 pF, XCCN 2.5 pF, replicas 5 % narrower for 5 % more output
       current (1.155 mA in all at tt). The CI run of commit 7b652c9
       gave 57.1 and 59.5 degrees at the two cases, 58.6 at ff_cold,
       21.1 MHz at ss_hot, 26.3 V/us falling at ss_cold and 141 ns of
       recovery at ss_cold.
   * - With those Miller capacitors the output stage testbench read
       19.9 MHz at ss_cold, 19.5 MHz at ss, -40 C, 3.6 V and 19.4 MHz at
       tt with high passives, against 20 MHz (``make crossings``,
       schematic).
     - Its core stand-in has a fixed 0.8 mS, below the real core's lowest
       gm (0.89 mS), so its UGF falls with every added picofarad of Cc.
     - None. The whole follower holds ugf_min at the locked corners
       (38.3 MHz at ss_cold); the case is listed as crossing_out_stand_in.
   * - The follower's UGF was 19.86 MHz at VCM 0.1 V with fast devices at
       105 C, 3.6 V and high passives, and 19.82 MHz at 3.0 V, with 10 uA
       into IREF (cmsweep_high_rc, extracted core); the phase margin there
       was 84 degrees.
     - At VCM 0.1 V OUT sits 0.1 V above VSSA and each output NMOS carries
       about 0.39 mA at a VDSAT of 0.099 V, so its gds is a third of its gm
       (1.75 against 4.96 mS; 0.39 mS at VCM 0.3 V) and the output stage's
       gain at 20 MHz falls from 1.87 to 1.21 (scratch operating point and
       AC run on the extracted core). The Miller capacitors of 2.6 and
       2.5 pF left no margin for it. The benches fed IREF 10 uA with
       10 MOhm beside it, 2 to 2.6 % more current, which read 20.25 MHz
       there and 21.1 MHz at ss_hot (20.75 MHz at 10 uA), and no follower
       sweep paired fast devices with high passives.
     - cmsweep.sp feeds exactly 10 uA; rows ugf_ff_high_rc and
       ugf_ff_high_rc_3v0. Scratch sweeps on the extracted core, UGF at ff,
       105 C, high passives against phase margin at ss, -40 C, low
       passives: XCCN 2.33 pF gave 20.57 MHz and 55.2 degrees, with XRZN
       scaled 20.59 and 55.7, with XCCP also cut 20.65 and 54.8; XCCN
       2.40 pF gave 20.21 and 56.2, with XRZN scaled 20.22 and 56.5; XRZP
       at L = 1.5 or 2.5 moved neither by more than 0.15; 3 % more output
       current added 0.4 degrees and took 0.08 MHz. Kept: XCCN 2.37 pF,
       XRZN L = 9.4 (745 Ohm with its switches), replicas 3 % narrower for
       3 % more output current. The CI run of README section 6 gave 20.36
       and 20.34 MHz, 56.4 and 59.0 degrees at the two phase-margin cases,
       58.1 at ff_cold, 7.37 dB of gain margin, 21.3 MHz at ss_hot, 1.17 mA
       at tt and crossover_span 0.558 mV (0.552 before). ``make
       crossings`` on this revision: 16.66 and 15.78 MHz at the sf, 105 C
       crossings (crossing_ugf_sf_hot), fade unchanged, and the output
       stage testbench's stand-in case 20.5 MHz at ss_cold, 19.9 MHz at
       ss_cold_3v6 and 19.8 MHz at tt_rc_high.

2.2 Offset and trim
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Untrimmed sigma of 2.6 mV at 0.3 V (make mismatch, 200 seeds).
     - The bottom mirror (W = 24, L = 0.75) added 2.2 mV: its gm is 0.8 of
       the P pair's at the P trim point.
     - Three attempts, below. The third was kept: 1.36 mV.
   * - Attempt 1: bottom mirror L = 3 and folding sources at L = 4.
     - The mirror's gate capacitance put its pole near 150 MHz.
     - Phase margin 43 degrees at ff_cold. Dropped.
   * - Attempt 2: bottom mirror W = 16, L = 2.
     - Same cause.
     - Phase margin 52.8 degrees at ff_cold. Dropped.
   * - Attempt 3: tails 1.8 times larger with the bottom mirror at L = 1.5.
     - The pair's gm grows faster than the mirror's.
     - Kept. The summing stage still refers 0.76 mV sigma to the P pair and
       0.70 mV to the N pair (sensitivity of the follower offset to each
       device's threshold at tt, schematic), against a goal of 0.4 mV.
   * - At fs, 105 C the P correction at VCM 0.1 V was 0.63 of its range at
       0.3 V (DR-28), so the trimmed offset at 0.1 V kept 37 % of the P
       pair's offset.
     - The P sense pair's source (CSP) sits at 0.82 V there and the sense
       diode XMQA held its drain at 0.78 V, so the sense pair was in
       triode.
     - XMQA and XMQB four times wider (SENSEP 0.72 V) and the sense pair
       from W = 72 to 69 to hold the step: 0.93 of the range at fs, 105 C,
       0.98 at tt, and the P range at tt within 1 % of before.
   * - DAC step of 0.32 mV at the P trim point at tt after the tails grew.
     - The sense current grew faster than the pair's gm.
     - DAC input diode from 83 to 91 units: 0.29 mV.
   * - N-code shift of the 0.3 V null of 0.13 mV at sf, 105 C and 0.35 mV
       at fs, 105 C between code_n 0 and 63 (fade testbench, schematic),
       against the 0.05 mV of DR-13.
     - At sf, 105 C the N pair conducts about 1 % of its current at VCM
       0.3 V. At fs, 105 C the sense pair carries only 8.4 nA, but XMSA is
       in triode and its copy XMSB drives 32 times that into ISN (DR-27).
     - Three attempts, below. Not met: best figures 0.12 mV at sf, 105 C
       and 0.11 mV at fs, 105 C (attempt 3), 0.13 and 0.35 mV as built.
       Listed as dr13_fade.
   * - Attempt 1: SGATE follower on a 3 uA floor plus a share of the N
       sense copy, in place of 10 uA.
     - The clamp no longer leaks 53 to 125 nA at tt.
     - Kept: 0.004 mV at tt, 0.13 mV at sf, 105 C, 0.35 mV at fs, 105 C.
   * - Attempt 2: the N search first at VDDA - 0.3 V, then the P search at
       0.3 V with the final N code in place (reviewed, DR-24 to DR-26).
     - The P search then absorbs the leak: at fs, 105 C with offsets that
       put the leak across a code boundary, the in-loop trim gave 0.169 mV
       at 0.3 V against 0.214 mV in the specified order.
     - Not built, because the specification runs the search at 0.3 V
       first.
   * - Attempt 3: SGATE follower floor of 1 uA (XMSK W = 0.42).
     - A lower SGATE lowers the current that XMSB copies at fs.
     - 0.11 mV at fs, 105 C and 0.12 mV at sf, 105 C (0.35 and 0.13 mV
       as built). Not kept: sf does not move, and DR-19 found 10 dB of
       peaking in the loop with a 0.5 uA floor.

2.3 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first small step of the settling bench started 80 mV from its
       common mode at ss_cold.
     - The fall from 2.3 V to 0.1 V is slew-limited at about 5 V/us by the
       50 uA folding sources.
     - 600 ns at each common mode before its step.
   * - Small-step overshoot read from the output includes ringing of the
       input node itself.
     - The 1 kOhm source and the pairs' gate capacitance are inside the
       loop, as in use.
     - Kept, because that is what the user sees.
   * - The in-loop trim deck took about 5 minutes of one core a run with
       eight runs at once, 128 core-minutes for its 25 runs in a sign-off.
     - Its untrimmed checks held each level for 8 us and the search started
       at 16.5 us; each trimmed level was held 6 us.
     - Levels of 5 us before the search and 4 us after it (171 us in all).
       At tt every printed offset moved by less than 1 uV against the
       longer deck and the codes were the same (31 and 33).
   * - The core testbench's headroom check found no P-side crossing at tt
       and at every crossing but the sf ones, so ``make crossings`` read it
       as unreadable.
     - The overlap steal turns the P tail off from about 1.3 V of common
       mode, long before the tail runs out of headroom, so a current-based
       P limit never occurs.
     - The P side is now the common mode at which the P pair, at its full
       tail current, would leave 0.3 V across its tail (vcm_p_sat). Every
       crossing reads; the sides come closest at ss_cold (1.57 and
       1.58 V).
   * - A cmsweep deck swapped to sf, 105 C, 3.6 V ran at 3.0 V and gave the
       same figures as the 3.0 V crossing.
     - The sign-off deck repeats its supply parameters after the control
       block, and the last ``.param`` wins, so only the header's vdd was
       swapped.
     - ``tools/crossings.py`` swaps those lines too, with a test; the
       crossing tables were taken from decks of a locked corner of the same
       supply, so they were not affected.
   * - CI took 167 core-minutes once the model, the flow and the boundary
       bench were added, over the 150 core-minutes of the specification;
       the trim deck still took about 300 s a run.
     - The pulse clock's four breakpoints a period restarted the time step
       every 10 to 40 ns, which held it near 5 ns over the whole 171 us
       (38,600 time points at tt). Softer pulse edges and a 50 ns step
       limit saved only 2 %.
     - A sine clock through the same 1 kOhm into the bridge, rising
       through VCCD/2 at the same instants: about 2.5 times faster, with
       every offset within 0.1 uV and the same codes at tt, in
       two mismatch samples and in the boundary bench.

2.4 Model
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's SAR record settled a full-scale falling step to 6.6 LSB
       at ss_cold, where a transistor step into the same sampling network
       leaves 292 LSB (extracted core).
     - The record took the first stage's gate current limits from DC runs
       with the gates held. In motion the N pair's source node and the
       make-up and steal mirrors (SGATE, PTAIL) lag OUT, so the core
       delivers about 100 uA in place of 163 uA while the N pair drives,
       dips to about 30 uA at the handover, and gives only the branch
       current while the P pair fills FBR.
     - Three attempts, below. Not reached at tt and ff_cold; listed as
       sar_falling_step.
   * - Attempt 1: gate current limits from DC runs with held gates.
     - As above.
     - Dropped: 6.6 against 292 LSB at ss_cold.
   * - Attempt 2: a slew-rate limit per direction, the transistors' 10 to
       90 % rate of a full-scale step at the corner times the model's slew
       capacitance.
     - The transistors slow down over the last 0.3 V above the bottom rail
       and undershoot the end by about 15 mV while FBR recovers, which a
       constant rate does not do.
     - Kept. The fall agrees within 30 % or 1 LSB at ss_cold (336 against
       292 LSB), ss_hot and ff_hot and the rise at every corner, but at tt
       the model leaves 2.4 against -11.4 LSB and at ff_cold 1.4 against
       30.7 LSB.
   * - Attempt 3: a slew-rate table over the level of OUT.
     - Same cause: the slow-down depends on the state of SGATE and FBR, not
       on the level of OUT alone.
     - Did not move tt or ff_cold. Dropped. A model with SGATE and FBR as
       states would be needed. The slow-down went with the slew boosts
       (section 3), after which attempt 2 agrees within 1 LSB at every
       corner (model bench, extracted core, the revision of section 3.4).
   * - Every operating point of the core with the DACs needs gmin stepping,
       on the extracted and the schematic core alike.
     - Not established.
     - Nine common-mode points, each an operating point and a one-point AC,
       in place of a 63-point DC sweep (30 s).
   * - .noise failed with "no data saved for Noise analysis".
     - A save list was in force.
     - ``delete all`` before the noise run, and the save list set again
       after it.

3 Failures met in the large-signal work
=======================================

Each entry names the run that showed it. Figures are on the schematic unless
they say extracted. The step bench feeds the follower through 1 kOhm with
1 ns edges into the specification's load and the SAR network (2 pF of
cap_mim_m3_1 through a transmission gate of about 500 Ohm).

3.1 Slewing current
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Falling slew of 9.2 V/us at ss_cold and 13.0 to 17.9 V/us at the
       other corners, and 210 mV left 250 ns after a full-scale fall at
       ss_cold (step bench, extracted core of the landed revision).
     - In a fall only the right top source and the make-up charge both
       Miller capacitors: 50 uA where the P pair alone conducts.
     - Slew boosts, below.
   * - Boost mirror of 12 units into FOLDR and FOLDL: 16.0 V/us falling at
       ss_cold, 56 of 120 uA delivered.
     - 150 uA more through the top cascode lifts FOLDR to VDDA - 0.28 V,
       and the boost's output device falls into triode.
     - The boosts drive GP, and NREP for a rise, which sit 0.7 V or more
       below VDDA.
   * - NBIAS limit above the FBR-gated switch: about 5 of 10 uA per unit
       at ss_hot.
     - The switch in triode takes 0.09 V of the limit's VGS.
     - Limit at the rail, switch above it.
   * - Cross switch of W = 4 above its limit: 35 of 120 uA at ss_hot.
     - A 3 kOhm switch.
     - Limit at the rail, switch W = 8 below it.
   * - Boosts from FBR and from a collapsed FOLDL only: 18.8 V/us falling
       at ss_hot, 20.3 V/us at ss_cold.
     - Through most of a fall from the top the steal holds the P tail off,
       so FBR never rises, and FOLDL dips only 0.1 to 0.4 V because XMPL and
       XMKL nearly match the N tail.
     - A sensor of the bottom mirror's input current (the left branch
       starved by XMN2) switches the same boost.
   * - Starved-mirror boost with 12 units: 23.7 V/us falling at ss_cold.
     - Too little current for the P-only part of the fall.
     - 16 units (160 uA).
   * - Gain margin of 4.62 dB at ss_cold, VCM 1.6 V, with the first boosts
       (cmsweep, schematic), against 5.98 dB without them.
     - Capacitance on the mirror path: per 50 fF, NREP costs 1.03 dB,
       NMIR 0.32 dB and FOLDL 0.18 dB, and FOLDR gives 0.10 dB back. The P
       side's leakage twin put 16 drains on NREP and the starved-mirror
       sensor a gate on NMIR.
     - Twin removed (a bleed of about 0.1 uA on its diode holds the P side
       off at rest), the sensor at W = 4, L = 1, the bottom mirror at
       W = 16 with L kept at 1.5, and a 0.43 pF gate on FOLDR that delays
       the direct path to match the mirror path: 6.69 dB.
   * - Bottom mirror at W = 16, L = 1: 6.82 dB, but 23.58 nV/rtHz at
       100 kHz against 21.91.
     - The mirror's flicker noise goes as 1/L^2.
     - L = 1.5 kept.
   * - Rising boost into NMIR or FBL in place of NREP: no operating point
       of the gain bench at ss_cold.
     - Not established.
     - Kept on NREP.
   * - A bleed of W = 1.2, L = 2 on the P side's diode: falling slew of
       25.2 V/us at ss_cold.
     - About 1 uA of bleed swallows the starved sensor's partial current.
     - L = 20 (about 0.1 uA).
   * - Cascode on the sensor, top cascodes at W = 30, 100 fF from NMIR to
       FBR: +0.03, +0.16 and -1.7 dB of gain margin.
     - The sensor costs its gate; the others too little or worse.
     - Dropped.
   * - With the boosts, the resolve bench's null search (test mode, OUT held
       by a servo) found a second operating point at tt, with the P side
       boost carrying about 115 uA into GP and the input 248 mV off.
     - A DC solution that the boost makes possible; which one the solver
       finds depends on unrelated details.
     - TESTHB, low in test mode, turns every boost limit off.
   * - On the extracted core the step rows missed at ss_hot (rise
       22.6 V/us, full-scale fall 1.13 mV, falling 1.3 V step 208 ns) and
       ss_cold (fall 24.4 V/us), with every row met on the schematic.
     - Wiring of the boost rows on GP, NREP and FOLDR.
     - Section 3.4.

3.2 Error across the crossover
------------------------------

The figures below are the span of the follower's DC error over 0.1 V to
VDDA - 0.1 V in 10 mV steps at ff_hot, nominal devices, with the codes that
null the error at each trim point (a scratch sweep with tighter solver
tolerances, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Span of 0.555 mV at ff_hot, with a slope of 0.25 mV across the
       N-only range.
     - The make-up sources carried 137 uA with 0.45 V across them, against
       a saturation voltage of 0.465 V. In triode their drain conductance
       (60 to 67 uS) turned the 8 to 14 mV between FOLDR and FOLDL, which
       moves with the load current through GP, into a current imbalance of
       -0.85 to -0.42 uA across the N-only range. The same make-up returned
       more than the N pair took, so the branch grew from 43 to 72 uA and
       squeezed the cascodes (XMNCR at 0.22 V against 0.196 V).
     - Make-up sources at 4.5 sense units: span 0.322 mV at ff_hot, dc gain
       77.7 dB there in place of 72.0 dB. The quiescent current at tt rose
       from 0.889 to 1.032 mA, because the class-AB standing current grows
       as the branch current falls.
   * - Replica XMRS1 at W = 60, L = 0.5, so that NREP equals GP at
       mid-supply: 0.93 mV.
     - The static FOLDL to FOLDR split had partly cancelled the slope of
       the make-up in triode.
     - Dropped.
   * - Replica XMRS1 at W = 8, 12, 36 or 48 (L = 1) or 24 (L = 2): 0.418 to
       0.570 mV.
     - The dip and the bump at the crossover only trade against each other.
     - Dropped.
   * - Every SGATE device at L = 1: 0.772 mV.
     - A bump of +0.50 mV at 1.21 V, and the N step grows to 0.36 mV.
     - Dropped.
   * - After the in-loop trim of the whole bench on the extracted core of
       section 3.4: 0.547 mV at ff_hot and 0.478 mV at ss_hot, 0.08 to
       0.13 mV at tt and the cold corners.
     - At 105 C the trim steps are 0.43 to 0.45 mV (P) and 0.30 mV (N), so
       the search leaves the P pair +0.24 to +0.29 mV and the N pair about
       -0.2 mV off. The crossover itself adds a dip of about 0.07 mV at
       ff_hot.
     - None with the 6-bit DACs. The row stays open.

3.3 Overload recovery
---------------------

The figures below are from the recovery bench and scratch benches of the
same circuit, on the schematic of the output stage without the slew boost.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Recovery from 0.3 V beyond a rail of 171 ns from below and 246 ns
       from above at ss_cold, with OUT standing still at first.
     - The floating pair ties GP and GN together while OUT sits at a rail,
       so both gates run to that rail and must come back across several pF
       of output gate on the folded cascode's 50 uA.
     - Gate clamps and the slew boost, below.
   * - Clamps as one-transistor followers biased from PBIAS and NBIAS unit
       diodes: 5 nA at rest at ss_cold, 84 and 50 uA at ff_hot.
     - A unit diode does not track the output devices' gate levels, and a
       one-transistor clamp needs about 0.45 V between 2 nA at rest and
       200 uA engaged at 105 C.
     - Comparator clamps against the class-AB replica levels GNR and GPR,
       each driving a clamp device whose gate rests at a rail.
   * - Ideal clamps at ss_cold (GP at most 2.5 V, GN at least 0.40 V):
       154 and 206 ns; at 2.2 V and 0.65 V: 151 and 188 ns.
     - Once the dead time is gone, the slewing at 18 to 20 V/us and 40 to
       50 ns of settling remain, set by the folded cascode's 50 uA.
     - The slew boost carries the rest.
   * - Ideal clamps 0.2 V from the class-AB levels: 124 and 156 ns at tt,
       but OUT 0.7 to 1.0 mV from the rails.
     - The clamp then holds the driving gate too.
     - Clamp levels 0.34 V or more outside the gates' working range.
   * - Compensation capacitors of 0.3 pF on the clamp devices' gates.
     - No change in any figure.
     - Left out.

3.4 Slew boost on the extracted core
------------------------------------

The figures below are from the step, recovery and cmsweep benches on the
extracted core, with the driving-gate clamps of section 3.3 in the output
stage, unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Third pass (test-mode switches on every limit, the 0.43 pF gate on
       FOLDR, the rising boost into NREP): phase margin 52.5 degrees at
       ff_cold against the specification's 55, gain margin 6.24 dB at
       ss_cold.
     - The rising boost's drains and their wiring load NREP, on the mirror
       path, and the gate on FOLDR costs phase where the fold pole sits.
     - The rising boost sinks from GN through its own NMOS mirror (XMXD,
       XMXO), and the gate on FOLDR is removed: 57.3 degrees at ff_cold,
       6.55 dB at ss_cold.
   * - Fourth pass: 0.49 mV left 250 ns after a full-scale fall at ss_hot,
       and the falling 1.3 V step settled in 150.6 ns there.
     - After the release the P side diode recharges on its own falling
       current (DR-40), and the 0.1 uA bleed adds too little.
     - A bleed of 1 uA (W = 1.2, L = 2): 0.046 mV, but a falling slew of
       20.9 V/us at ss_cold. A bleed of 2 uA with a 12 uA limit: 0.030 mV
       and 21.5 V/us. With a 15 uA limit and the cross limits at 140 uA:
       24.5 V/us. With a 17.5 uA limit (about 250 uA into GP): 26.6 V/us
       at ss_cold and 28.3 at ss_hot, 0.04 mV left. Kept.
   * - Rising slew of 22.9 to 23.2 V/us at ss_hot whatever the rising limit,
       with a stall of 30 ns at 6.7 V/us near OUT = 1.4 to 1.6 V.
     - As the N pair takes over, FOLDL collapses and the falling cross
       boost feeds GP while the rising one sinks from GN (DR-41).
     - An interlock XMXI on the rising boost's diode drains the falling
       cross boost's limit: 27.5 V/us at ss_hot.
   * - Recovery from 0.3 V below VSSA of 159.5 to 161.9 ns at ss_cold,
       against 150 ns (105 to 137 ns elsewhere).
     - OUT rings for about 110 ns and then stays 1.0 to 2.6 mV high until
       about 160 ns, and so does INP. While the N pair is off SGATE floats
       up by about 0.49 V on the 3 uA floor of XMSK. When the pair returns,
       SENSEN falls about 1.8 V, the sense follower turns off, SGATE
       undershoots by about 200 mV and the steal device briefly takes
       39 uA against XMPTF's 31 uA. PTAIL is pumped up by about 230 mV and
       has only about 3.3 uA to come back at mid-supply, so the P tail
       stays off for about 60 ns, and CSP's return through the P pair's
       gate capacitance moves INP through the source's 1 kOhm. Holding
       PTAIL at its final value in a copy of the deck removed the tail
       (113.8 ns); holding ISN and ISP (156.6 ns) or XD (179.6 ns) did
       not. A 2.5 uA sink on XD gave 164 ns, a 4:1 P side mirror with a
       65 uA limit 163 ns, a 6 uA SGATE floor alone 175.6 ns (a larger
       PTAIL spike) and PTAIL devices at L = 0.5 157.8 ns.
     - A PMOS diode XMSD holds SENSEN within a VSG of VDDA and the SGATE
       floor is raised to 4.5 uA. With XMSD at W = 4, L = 1: 141.6 ns at
       ss_cold; at W = 8, L = 0.5 (0.1 uA at rest at ff_hot): 132.1 ns at
       ss_cold and 136.6 ns at ss_hot, the worst corner. Kept: on the
       final core without XMSD the recovery bench gives 176.6 ns at
       ss_cold (design review, DR-54).
   * - Overshoot of medium steps with the boosts: up to +722 mV for
       0.2 V to 1.5 V and -504 mV for 2.3 V to 1.0 V at ff_hot, 35 to 50 %
       for 0.5 V steps (section 1.7 of the design review).
     - Each boost is a switched current that releases late. Its trigger
       (FBR, DN, FOLDL or FOLDR) lets go only about 0.1 V short of the
       target, and BDR and XD then take 10 to 25 ns more.
     - Three attempts on a copy of the extracted netlist at ff_hot: XMBOR
       at 8 units cut the falling overshoot to about half, the cross limits
       at 7 units cut the rising one to about a quarter, but together the
       slew fell to 22.9 V/us at ss_hot and 21.4 V/us at ss_cold; the cross
       limits at 10 units gave 24.9 V/us rising at ss_hot; faster bleeds on
       BDR (6 uA) and XD (5 uA) with XMXI at 8 units made the rising
       overshoot worse. Not fixed: a trigger on the input error itself,
       which lets go 0.2 to 0.3 V short of the target, is needed.
   * - GN ringing at 19 MHz in test mode, 414 mV peak to peak at ss_cold
       and a damping ratio of about 0.02, while the clamp holds GN with OUT
       at VSSA.
     - With the Miller branches open, GN and CLNGATE are both
       high-impedance nodes, and the clamp loop acts as two integrators in
       a ring.
     - 0.5 pF from GN to CLNGATE: damping 0.35 to 0.57, but it loads GN in
       normal mode (recovery 1.3 ns slower). 0.4 pF from CLNTAIL to
       CLNGATE (XCCLN): damping 0.33 (ff_hot) to 0.58, recovery 0.2 ns
       slower at ss_cold. Kept.

3.5 Follower UGF at the sf crossings
------------------------------------

``make crossings`` on the boosted core ran the follower's cmsweep at the sf
and fs crossings with the extracted core. The scratch runs below swapped the
schematic of the core into the sf_hot crossing deck and took the operating
point at each common mode; the fade figures are the fade block testbench of
``make crossings``, the crossing UGFs its cmsweep on the extracted core, and
the recovery figures ``signoff sim`` on the extracted core (the second
attempt's from a CI run on a clean clone).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - UGF 17.34 MHz at sf, 105 C, 3.0 V and 16.40 MHz at sf, 105 C,
       3.6 V, both at VCM = VDDA - 0.1 V (extracted), against the
       ugf_min row's 20 MHz; 27.9 MHz 50 mV lower (schematic). Before the
       make-up sources went from 5.5 to 4.5 sense units (section 3.2) the
       same crossings read 21.8 and 21.2 MHz. The locked corners are not
       touched: their lowest UGF near the top is 24.2 MHz (ss_hot,
       schematic).
     - SENSEN sat 0.65 V below VDDA there, only 0.06 V above the N pair's
       source CSN (VGS of the N pair 0.61 V at 105 C), so the sense pair
       went into triode: its current fell from 10.6 to 8.0 uA a device
       while the main pair's rose, the make-up fell with it from 87 to
       71 uA a side, and the folded branch fell from 43 to 19 uA
       (schematic). XMSA's VSD, its VSG less XMSF's VGS, was 0.70 V at
       sf, 105 C against 0.55 V at tt and 0.41 V at fs, 105 C: it is the
       difference of a PMOS and an NMOS gate voltage and moves with the
       skew of the process.
     - Not fixed after the three attempts below; the case stays open in
       signoff/pending as crossing_ugf_sf_hot.
   * - Attempt 1: XMSF at W = 10 in place of 20, which raises its VGS.
     - The crossings read 21.74 and 21.18 MHz, but the fade of the N
       correction at the P trim point grew from 0.59 to 1.29 mV at fs,
       105 C. With the N pair off SENSEN sits at VDDA and SGATE one VGS of
       XMSF, at its 4.5 uA floor, below it; the larger VGS left the PMOS
       mirrors on SGATE 0.9 uA in place of 0.4 uA there, and ISN with
       them.
     - Dropped.
   * - Attempt 2: XMSKS at 5/3 of XMOB (W = 10 in place of 4), so that
       XMSF's current, and its VGS, grow with the N sense current while
       the floor is unchanged.
     - The crossings read 21.86 and 21.31 MHz and the fade 0.675 mV at fs,
       105 C, but the recovery from below took 161.5 ns at ss_cold against
       the recovery row's 150 ns (about 132 ns as built).
     - Dropped.
   * - Attempt 3: XMSKS at W = 8 and at W = 6.
     - W = 8: 20.98 and 20.34 MHz, recovery 155.9 ns at ss_cold. W = 6:
       19.74 and 18.92 MHz, recovery 147.6 ns. No width holds both the
       crossings and the recovery row; the SGATE follower's speed after an
       overload and SENSEN's place near the top rail pull its current
       opposite ways.
     - Dropped. A fix needs SENSEN held at a fixed depth below VDDA that
       does not hang on the skew of the process (a regulated diode or a
       cascode on XMSA), a change of topology with its own review.

3.6 Input noise
---------------

The stretch row asks for 20 nV/rtHz at 100 kHz. The N pair's flicker noise
is most of the figure at mid-supply (16 fingers of about 5.1 nV/rtHz each at
tt, noise bench). Three sizes of the N pair and its sense pair were run on
the schematic of the second pass of the slew boost, which read
21.8 nV/rtHz at tt, 24.9 at ff_hot and 59.5 degrees of phase margin at
ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Figures (noise bench at tt and ff_hot, cmsweep at ff_cold)
     - Outcome
   * - N pair W = 360 (12 fingers), sense pair W = 45, L = 0.5
     - 18.3 and 21.0 nV/rtHz, 56.8 degrees
     - Not kept: ff_hot still over 20, and the drains on FOLDL and FOLDR
       lower the fold pole.
   * - N pair and sense pair at L = 1
     - 15.1 and 17.3 nV/rtHz, 56.7 degrees
     - Not kept: the extracted core has read 3 to 7 degrees below the
       schematic at ff_cold, which would leave the phase-margin row
       unmet.
   * - N pair and sense pair at L = 0.75
     - 17.0 and 19.4 nV/rtHz, 57.5 degrees
     - Not kept, for the same reason; the best compromise, to be taken up
       with a compensation that holds more phase margin at ff_cold.
