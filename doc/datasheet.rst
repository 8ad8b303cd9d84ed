=================================================
Fanrail trimmed rail-to-rail buffer amplifier
=================================================

1 Description
=============

Fanrail is a rail-to-rail input and output buffer amplifier for an SKY130
microcontroller. It drives the SAR ADC and the comparator inputs and also
serves as a user op-amp pin. Its complementary input stage keeps the total
input gm within about 1.3 of its lowest value over the whole common-mode
range: a diode-connected nfet_01v8_lvt in the NMOS tail delays the NMOS
pair's turn-on, and a copy of the NMOS pair's sense current turns the PMOS
tail off as the NMOS pair comes in. The follower holds at least 20 MHz of
unity-gain frequency into 5 pF at every corner and common mode. Slew boosts,
off at rest, add up to about 250 uA to the output stage's gates while a
large step is under way, and clamps on the driving gate bring the follower
back quickly from an input beyond a rail, so a full-scale step through the
SAR ADC's sampling network is settled well within a 250 ns acquisition with
the trim codes at mid-scale. On a trimmed part, a fall from above the pairs'
crossover into the P pair's range is not acquired in 250 ns, because the P
DAC's correction returns late after its pair has been off. A small
successive-approximation logic trims the offset of each input pair at
power-up test, and the two codes are then fused.

The IP consists of five analog blocks (bias, input stage and summing stage,
class-AB output stage, two trim DACs, test-mode translators), all of SKY130
g5v0d10v5 devices on VDDA, and the trim logic on VCCD. The input stage
(fanrail_core) is drawn and extracted.

2 Features
==========

The features below hold at every corner of section 5 unless a row of
section 6 or an open item of section 11 says otherwise.

* Input and output from 0.1 V to VDDA - 0.1 V, VDDA 3.0 to 3.6 V
* Unity-gain frequency of 20.3 MHz or more into 5 pF and 10 kOhm with 10 uA
  into IREF, and 21.3 MHz or more at the locked corners
* Phase margin of 58 degrees or more, and of 56 degrees or more with
  slow devices cold on low passives; gain margin of 7.3 dB or more
* Slew rate of 26 V/us or more both ways, for a fall that follows a rise,
  into the load and a SAR ADC's 2 pF sampling network
* A full-scale step sampled within 0.12 mV after 250 ns with the trim codes
  at mid-scale. On a trimmed part, a fall from above the pairs' crossover
  into the P pair's range is not acquired in 250 ns, because the P DAC's
  correction returns late after its pair has been off.
* Recovery from an input 0.3 V beyond either rail within 139 ns
* Offset after trim below 0.5 mV at both trim points (20 mismatch samples)
* Self-trim in 140 us with a 10 MHz clock, two 6-bit codes for fusing
* Quiescent current of 1.17 mA at 3.3 V and 27 C

3 Block diagram
===============

The blocks and the signals between them are shown below.

::

                IREF                 TESTH, PARKH (and complements)
                  |                    +--------------------------+
            +-----v------+  bias       |                          |
            |fanrail_bias|--------+    |                          |
            +------------+        |    |                          |
                            +-----v----v----+  GP, GN  +----------v--+
      INP, INN ------------>| fanrail_core  |--------->| fanrail_out |-----+---> OUT
                            | pairs, lvt,   |<---------| AB bias,    |     |
                            | fold, sense   |  Miller  | push-pull   |     |
                            +--^-----^--+---+          +-------------+     |
                        FOLDL, |     |  | ISP, ISN                         |
                        FOLDR  |     |  |                                 |
                         +-----+--+ +-+-v------+     +-------------+       |
                         |trimdac | | trimdac  |     | fanrail_lvl |<------+
                         |   P    | |    N     |     | OUT -> CMP  |
                         +----^---+ +----^-----+     | TEST, PARK  |
                              |TRIMP     |TRIMN      +--^-------+--+
                         +----+----------+------------+--+    |CMP
                         | fanrail_trim (SystemVerilog) |<----+
                         +------------------------------+

Each trim DAC steers a current proportional to its own pair's sense current
between the two upper folding nodes, so the correction fades with the pair
that it corrects. While TEST is high a half-step cell in each DAC shifts the
correction by half a step, so the search ends on the nearest code.

4 Pins
======

The analog IP (subcircuit fanrail) has the pins below.

=================  =========  ======  ==================================================
Pin                Type       Domain  Function
=================  =========  ======  ==================================================
VDDA               supply     VDDA    analog supply, 3.0 to 3.6 V
VSSA               ground             analog and logic ground
VCCD               supply     VCCD    logic supply of the translators and DAC switches
INP                input      VDDA    non-inverting input
INN                input      VDDA    inverting input
OUT                output     VDDA    output
IREF               input      VDDA    bias reference, 10 uA sunk from VDDA
TEST               input      VCCD    test mode: Miller branches open, comparator on
PARK               input      VCCD    parks GP and GN at their quiescent levels
TRIMP5 to TRIMP0   input      VCCD    P pair trim code, MSB first
TRIMN5 to TRIMN0   input      VCCD    N pair trim code, MSB first
CMP                output     VCCD    OUT above mid-supply (more code needed) in test mode
=================  =========  ======  ==================================================

The trim logic (module fanrail_trim) has the ports below. Its clock is
10 MHz.

===========  =========  ======  ==========================================================
Port         Direction  Width   Function
===========  =========  ======  ==========================================================
clk          input      1       10 MHz clock
rst_n        input      1       asynchronous reset, active low
start        input      1       starts a search from idle
cmp          input      1       CMP of the IP, synchronised in two stages
fuse_p       input      6       fused P code, passed to trim_p after a reset with no search
fuse_n       input      6       fused N code, passed to trim_n after a reset with no search
test         output     1       to TEST and to the test bus
park         output     1       to PARK, for the first 10 cycles of each decision
cm_hi        output     1       test bus common mode: 0.3 V when low, VDDA - 0.3 V when high
trim_p       output     6       to TRIMP5 to TRIMP0
trim_n       output     6       to TRIMN5 to TRIMN0
done         output     1       high from the end of a search until reset
===========  =========  ======  ==========================================================

5 Operating conditions
======================

The sign-off benches run under the conditions below, and every figure of
this datasheet comes from them.

=====================  ===========================================================
Condition              Value
=====================  ===========================================================
VDDA                   3.0 V (slow corners), 3.3 V (tt), 3.6 V (fast corners)
VCCD                   1.62, 1.8 and 1.95 V with the same corners
Temperature            -40 C to 105 C
Process corners        tt, ss, ff (locked); ff at 3.0 V, -40 C and ss, -40 C with
                       low passives for the phase margin; ff, 105 C with high
                       passives at 3.0 and 3.6 V for the UGF; sf, fs and
                       passives in crossing runs
IREF                   10 uA; the UGF and phase margin sweeps feed 10 uA, the
                       other benches 10 uA with 10 MOhm beside it (10.2 to
                       10.3 uA at the pin)
Source impedance       1 kOhm at INP
Load                   5 pF to ground and 10 kOhm to mid-supply
SAR network            for the large-signal rows also 2 pF of cap_mim_m3_1 through
                       a kit switch of about 500 Ohm, closed from the input's step
Input edges            1 ns
=====================  ===========================================================

The locked sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C),
ss_hot (3.0 V, 105 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 105 C),
with high passives at the slow corners and low passives at the fast ones.

6 Electrical characteristics
============================

Every figure below comes from the sign-off run of this revision in CI (``signoff run signoff/fanrail.toml`` and ``signoff run signoff/fanrail_core.toml`` on a clean clone, README section 6). Min and max are the extremes
over the five locked corners, and typ is the figure at tt, unless the
conditions say otherwise. The source column says whether the figure comes
from the extracted core (fanrail_core extracted from its layout with
capacitance only, the other blocks as schematics with junction areas and
estimated wire loads), from the logic or from the model, and names the
bench that made it.

==============================  =======================================  =====  =====  =====  =======  =======================
Parameter                       Conditions                               Min    Typ    Max    Unit     Source and bench
==============================  =======================================  =====  =====  =====  =======  =======================
Open-loop DC gain               follower operating point at mid-supply   78.4   87.5   94.2   dB       extracted core, gain
Unity-gain frequency            lowest over VCM 0.1 V to VDDA - 0.1 V    21.3   30.5   42.0   MHz      extracted core, cmsweep
Phase margin                    lowest over the same sweep               58.1   65.9   73.0   deg      extracted core, cmsweep
Phase margin, ff at 3.0 V       ff, -40 C, VDDA 3.0 V, same sweep        59.0                 deg      extracted core, cmsweep
Phase margin, low passives      ss, -40 C, 3.0 V, low R and C            56.4                 deg      extracted core, cmsweep_low_rc
UGF, high passives              ff, 105 C, 3.0 and 3.6 V, high R and C   20.34                MHz      extracted core, cmsweep_high_rc
Gain margin                     lowest over the same sweep               7.37   10.1   10.7   dB       extracted core, cmsweep
UGF spread                      highest over lowest UGF of the sweep     1.28   1.28   1.43            extracted core, cmsweep
Settling time to 1 mV           1.0 V to 2.3 V step, 1 ns edge           47.8   47.8   60.9   ns       extracted core, settle
Quiescent current               whole IP, OUT at mid-supply                     1.17          mA       extracted core, iq
Start-up time                   supplies and IREF ramped in 1 us         0.94   0.94   1.01   us       extracted core, startup
Input noise density             100 kHz, from .noise                     17.0   21.8   24.8   nV/rtHz  extracted core, noise
Follower error after trim       0.1, 0.3, mid, VDDA - 0.3, VDDA - 0.1 V  0.039  0.142  0.303  mV       extracted core, whole
Offset drift after a 27 C trim  4.14 mV trimmed, -40 C to 105 C                 19.7          uV/C     model at tt
==============================  =======================================  =====  =====  =====  =======  =======================

The large-signal figures below drive the follower through 1 kOhm with 1 ns
edges into the load and the SAR network of section 5. The full-scale step is
0.2 V to VDDA - 0.2 V and back, and the sampled error is the SAR capacitor's
voltage 250 ns after the step against its settled value. Each fall follows a
rise by about 2 us. From an input held high the fall is slower: the falling
slew is 21.7 V/us at ss_cold, under 25 V/us, and the 2.3 V to 1.0 V step
settles to 1 mV in 87 to 149 ns over the five corners, 148.6 ns at ss_cold
(step decks with the input held at the start level, extracted core, not a
sign-off bench).

==============================  =======================================  =====  =====  =====  =======  =======================
Parameter                       Conditions                               Min    Typ    Max    Unit     Source and bench
==============================  =======================================  =====  =====  =====  =======  =======================
Slew rate, rising               10 to 90 % of the full-scale step        31.8   37.6   41.9   V/us     extracted core, step
Slew rate, falling              10 to 90 % of the full-scale step        26.6   30.9   35.9   V/us     extracted core, step
Slowest tenth, rising           lowest rate over a tenth of the step     26.1   33.6   37.5   V/us     extracted core, step
Slowest tenth, falling          lowest rate over a tenth of the step     9.9    11.2   17.3   V/us     extracted core, step
Sampled error, rising           250 ns after the full-scale step         0.024  0.046  0.077  mV       extracted core, step
Sampled error, falling          250 ns after the full-scale step         0.005  0.009  0.109  mV       extracted core, step
Settling time to 1 mV, falling  2.3 V to 1.0 V step                      85.1   89.8   101.6  ns       extracted core, step
Overload recovery, from below   1 us at VSSA - 0.3 V, then mid-supply    91.4   115.1  138.3  ns       extracted core, recovery
Overload recovery, from above   1 us at VDDA + 0.3 V, then mid-supply    98.4   117.8  117.8  ns       extracted core, recovery
Error span after trim           0.1 V to VDDA - 0.1 V, nominal devices   0.074  0.135  0.558  mV       extracted core, whole
==============================  =======================================  =====  =====  =====  =======  =======================

The error span's project limit is 0.5 mV, which it misses at ff_hot
(0.558 mV; 0.506 mV at ss_hot), where the trim DAC's step at the P trim point
is 0.43 to 0.45 mV and the trim leaves up to half a step (section 11).

Steps of medium size overshoot with the slew boosts: up to +722 mV for a
0.2 V to 1.5 V step and -504 mV for a 2.3 V to 1.0 V step at ff_hot, from the
design review's own decks on the extracted core of an earlier revision, not
from a sign-off bench (section 11). Such steps are sampled within 0.2 mV at
250 ns, but they do not all settle to 1 mV within 150 ns: 0.2 V to 1.5 V
fails it at tt, ss_hot and ff_cold (step decks from rest on the extracted
core of this revision, not a sign-off bench).

The offset figures below come from the trim bench's 20 fixed-seed mismatch
samples at tt (in-loop trim with the logic in d_cosim, then the follower
loop closed) and from the boundary bench with nominal devices.

====================================  ====================================  ===========  =====  ====  ========================
Parameter                             Conditions                            Worst of 20  Sigma  Unit  Source and bench
====================================  ====================================  ===========  =====  ====  ========================
Offset after trim                     VCM 0.3 V (P pair)                    0.19                mV    extracted core, trim
Offset after trim                     VCM VDDA - 0.3 V (N pair)             0.19                mV    extracted core, trim
Offset after trim                     mid-supply, both pairs                0.27                mV    extracted core, trim
Offset after trim                     VDDA - 0.1 V                          0.19                mV    extracted core, trim
Offset before trim                    VCM 0.3 V, codes at mid-scale                      1.45   mV    extracted core, trim
Offset before trim                    VCM VDDA - 0.3 V, codes at mid-scale               1.63   mV    extracted core, trim
Error span after trim                 0.1 V to VDDA - 0.1 V                 0.99                mV    extracted core, trim
Offset after trim, null at code 40.8  VCM 0.3 V, nominal devices            0.035               mV    extracted core, boundary
====================================  ====================================  ===========  =====  ====  ========================

The error span over the 20 samples runs from 0.13 to 0.99 mV. Each
sample's span includes its residues at both trim points, so it is not held
to the nominal row's 0.5 mV.

The model's figures below come from the model bench of the same run, which
fits its parameters to block runs at each corner. The SAR record is a
12-bit, 1 MS/s SAR ADC whose 2 pF sampling capacitor is connected to OUT
through 500 Ohm for 250 ns, over one million random full-scale inputs.

=======================================  ====  =====  ====  ====  ===========================
Parameter                                Min   Typ    Max   Unit  Source and bench
=======================================  ====  =====  ====  ====  ===========================
Model UGF error against the transistors  0.8   1.4    10.0  %     model, extracted core
Trim step at the P trim point                  0.320        mV    model at tt
Trim step at the N trim point                  0.237        mV    model at tt
SAR sampling error, rms                  0.11  0.11   0.19  LSB   model
SAR sampling error, worst of the record  0.53  0.53   0.71  LSB   model
Falling slew rate into the SAR network   22.7  25.8   36.0  V/us  extracted core, model bench
Rising slew rate into the SAR network    32.3  37.5   41.7  V/us  extracted core, model bench
=======================================  ====  =====  ====  ====  ===========================

The model's full-scale steps end within 0.9 LSB of the transistors' at the
sample at every corner (0.83 LSB for the fall at tt, at most 0.32 LSB
elsewhere). The worst sample of the record comes from the sampled noise and
the trimmed offset's shift with common mode; the settling error at the
sample is at most 0.002 LSB with the trim codes at mid-scale. On a trimmed
part, a fall from above the pairs' crossover into the P pair's range is not
acquired in 250 ns, because the P DAC's correction returns late after its
pair has been off. The record does not include this late correction.

7 Typical characteristics
=========================

The curves below are drawn by ``make datasheet`` from the run folders of
the same run as section 6. Each curve is from the extracted core with the other blocks as
schematics, except the drift and SAR curves, which come from the model.

The unity-gain frequency and phase margin of the follower over the input
common mode, at the five corners, are below (cmsweep bench).

.. image:: cmsweep.png

The total input gm of the core over the input common mode, from the core
bench of the drawn core's own configuration, is below.

.. image:: datasheet_gm.png

The response to the 1.0 V to 2.3 V step of the settling row, at the five
corners, is below (settle bench, 1 ns edge through 1 kOhm).

.. image:: datasheet_settle.png

The voltage on the SAR capacitor after the full-scale steps of section 6,
rising and falling, at the five corners, is below (step bench). The dashed
line is the end of the 250 ns acquisition.

.. image:: datasheet_step.png

The trimmed follower's error over a slow sweep of the input from 0.1 V to
VDDA - 0.1 V, nominal devices, at the five corners, is below (whole bench).
The step near 1 V is where the pairs hand over.

.. image:: datasheet_crossover.png

The noise density at the output of the follower at mid-supply, from
``.noise``, is below. The follower has unity gain, so below its UGF this is
the input noise. The kit gives a fully-on nfet_g5v0d10v5 a negative thermal
noise power, so the Miller switches' share reads slightly low.

.. image:: datasheet_noise.png

The follower offset at both trim points before the in-loop trim (signed)
and after it (magnitude), over the 20 mismatch samples at tt, is below
(trim bench).

.. image:: datasheet_offset.png

The offset at both trim points after a trim at 27 C, from -40 C to 105 C,
and the distribution of the SAR sampling error over one million samples at
tt are below (model bench at tt).

.. image:: datasheet_model.png

8 Production trim procedure
===========================

8.1 Test-bus settings
---------------------

The trim runs with the part on its test bus, and the test program sets the
bus as listed below for the whole search.

=========================  ======================================================
Setting                    Value
=========================  ======================================================
Inputs                     INP and INN shorted to one source of about 1 kOhm
Common mode                0.3 V while cm_hi is low, VDDA - 0.3 V while it is high
Follower loop              OUT disconnected from INN while TEST is high
Load on OUT                the application load may stay connected
Clock                      10 MHz on clk
Fuse inputs                the fuse bank as read, 100000 on an unblown part
Temperature and supply     27 C and VDDA 3.3 V; away from the trim's temperature
                           the offset moves by the drift of section 6
=========================  ======================================================

8.2 Sequence
------------

After reset, one pulse on start begins the search. TEST rises, which opens
the Miller branches, switches on the comparator translator and the DACs'
half-step cells. Each decision takes 100 clock cycles (10 us), with PARK
high for the first 10 cycles so that OUT starts near mid-supply, and CMP is
sampled at the end of the decision through a two-stage synchroniser. The
decisions are listed below, with each code tried MSB first from 100000.

=========  ==========  ======  ==================================================
Decision   Time (us)   cm_hi   Action
=========  ==========  ======  ==================================================
0          0 to 10     low     settle at 0.3 V, P code 100000 applied
1 to 6     10 to 70    low     P bits 5 to 0: keep the bit when CMP is high
7          70 to 80    high    settle at VDDA - 0.3 V, N code 100000 applied
8 to 13    80 to 140   high    N bits 5 to 0: keep the bit when CMP is high
=========  ==========  ======  ==================================================

At 140 us done rises, TEST and PARK fall and cm_hi returns low. trim_p and
trim_n hold the found codes until the next reset, so the trimmed follower
can be measured with the loop closed before any fuse is blown.

8.3 Fuse map and check after fusing
-----------------------------------

The two codes are fused as read from trim_p and trim_n after done, as below.

=============  ===============  =====================================
Fuse bank      Bits             Source
=============  ===============  =====================================
fuse_p[5:0]    MSB to LSB       trim_p after done (P pair, 0.3 V)
fuse_n[5:0]    MSB to LSB       trim_n after done (N pair, VDDA - 0.3 V)
=============  ===============  =====================================

After fusing, a reset with no search makes the logic drive the fused codes.
The follower's offset is then measured with the loop closed at 0.3 V and at
VDDA - 0.3 V (at most 0.5 mV each) and at mid-supply and VDDA - 0.1 V (at
most 1 mV each), the limits of section 6.

9 Trim logic
============

The trim logic contains 28 flip-flops with an asynchronous reset. It passes
its self-checking testbench and a reset test in Icarus, and the stock
OpenROAD flow places and routes it on sky130hd at 10 MHz, timed at the slow
and fast corners together with a 5 % derate.

The figures below come from the logic and flow benches of the same run.

==========================================  ===========  ====  ===========================
Figure                                      Value        Unit  Source
==========================================  ===========  ====  ===========================
Testbench cases                             578                logic bench, Icarus
Mismatches against the reference model      0                  logic bench, Icarus
Outputs unknown after reset                 0                  reset test, Icarus
Setup slack, worst of slow and fast         58.62        ns    routed logic, OpenROAD
Hold slack, worst of slow and fast          0.097        ns    routed logic, OpenROAD
Violations after detailed routing           0                  routed logic, OpenROAD
==========================================  ===========  ====  ===========================

The hold figure is the removal check of the asynchronous reset at the fast
corner (ff_n40C_1v95), and setup includes recovery.

10 Layout of the core
=====================

fanrail_core is drawn from SKY130 device cells written by Magic's kit
generators and placed and wired by a gdstk script that reads every size from
the netlist. Each input pair is drawn as a common centroid in one row with
dummies at both ends, and each pair sits in its own well (the NMOS pair in a
deep n-well at its common source).

The figures below come from ``signoff run signoff/fanrail_core.toml`` of
the same CI run.

=========================================  ===================================
Figure                                     Value
=========================================  ===================================
Area                                       97,291 um2 (262.7 x 370.4 um)
DRC, KLayout deck and Magic full rules     no violation
LVS, Magic and netgen                      match
Total gm spread of the extracted core      1.20 (ff_hot) to 1.38 (ss_cold)
=========================================  ===================================

Antenna and density rules were not run, and wire resistance is not
extracted.

.. image:: core_layout.png

11 Open items
=============

The items below are not met, each with its reason. The two stretch rows
are printed by every sign-off and gate nothing, and the other five are
listed in signoff/pending.

==========================  ===============================================================
Item                        State and reason
==========================  ===============================================================
Noise (stretch)             24.8 nV/rtHz at ff_hot against 20 nV/rtHz; printed, gates nothing
Drift (stretch)             19.7 uV/C from the model against 5 uV/C: each DAC's correction
                            grows with absolute temperature, as its pair's gm/I falls
crossover_span              0.552 mV at ff_hot and 0.499 mV at ss_hot against 0.5 mV: at
                            105 C the trim leaves the P pair up to +0.30 mV off, the
                            rounding of its 0.43 to 0.45 mV step; three attempts
dr48_boost_overshoot        medium steps overshoot by 25 to 56 % with the slew boosts, which
                            let go about 0.1 V short of the target; three attempts at the
                            boost sizes cost the slew rate; a trigger on the input error
                            is the planned fix
dr13_fade                   0.3 V null moves 0.14 mV (sf, 105 C) and 0.59 mV (fs, 105 C)
                            with the N code, against 0.05 mV (``make crossings``, fade
                            testbench, schematic); three attempts, out of reach in the
                            specified search order
crossing_ugf_sf_hot         UGF 16.66 and 15.78 MHz at sf, 105 C (3.0 and 3.6 V) with the
                            input within 50 mV of VDDA - 0.1 V, against 20 MHz; a crossing,
                            not a locked corner; the N sense pair nears triode there;
                            three attempts cost the fade or the recovery row
crossing_out_stand_in       the output stage testbench, with a core stand-in of fixed
                            0.8 mS, reads 19.9 MHz at ss, -40 C, 3.6 V and 19.8 MHz at tt
                            with high passives, against 20 MHz; the real core's gm is
                            higher and the follower holds ugf_min
==========================  ===============================================================

The crossings of process, supply, temperature and passives outside the
locked corners are run outside CI (``make crossings``), and their tables
are in the design review. On this revision the follower's UGF falls below
20 MHz at two of them, and fails the ugf_min row's 20 MHz there, in the
last 50 mV below the top of the input range: 16.66 MHz at sf, 105 C, 3.0 V
and 15.78 MHz at sf, 105 C, 3.6 V (open item crossing_ugf_sf_hot). Its
lowest phase margin at an sf or fs crossing is 61.7 degrees (sf, -40 C,
3.6 V, VCM 3.35 V), with the extracted core and 10 uA into IREF. The phase
margin with fast devices at -40 C and 3.0 V, and with slow devices at
-40 C and 3.0 V on low passives, and the UGF with fast devices at 105 C on
high passives (20.34 MHz or more), are in section 6.
