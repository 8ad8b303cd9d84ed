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
unity-gain frequency into 5 pF at every corner and common mode. A small
successive-approximation logic trims the offset of each input pair at
power-up test, and the two codes are then fused.

The IP consists of five analog blocks (bias, input stage and summing stage,
class-AB output stage, two trim DACs, test-mode translators), all of SKY130
g5v0d10v5 devices on VDDA, and the trim logic on VCCD. The input stage
(fanrail_core) is drawn and extracted.

2 Features
==========

The features below hold at every corner of section 5 unless a row of
section 6 says otherwise.

* Input and output from 0.1 V to VDDA - 0.1 V, VDDA 3.0 to 3.6 V
* Unity-gain frequency of 24 MHz or more into 5 pF and 10 kOhm
* Phase margin of 57.8 degrees or more, gain margin of 6.6 dB or more
* Offset after trim below 0.5 mV at both trim points (20 mismatch samples)
* Self-trim in 140 us with a 10 MHz clock, two 6-bit codes for fusing
* Quiescent current of 0.91 mA at 3.3 V and 27 C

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

Every figure of this datasheet holds under the conditions below, which are
also those of the sign-off benches.

=====================  ===========================================================
Condition              Value
=====================  ===========================================================
VDDA                   3.0 V (slow corners), 3.3 V (tt), 3.6 V (fast corners)
VCCD                   1.62, 1.8 and 1.95 V with the same corners
Temperature            -40 C to 105 C
Process corners        tt, ss, ff (locked); sf, fs and passives in crossing runs
IREF                   10 uA
Source impedance       1 kOhm at INP
Load                   5 pF to ground and 10 kOhm to mid-supply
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
Open-loop DC gain               follower operating point at mid-supply   73.2   84.0   92.1   dB       extracted core, gain
Unity-gain frequency            lowest over VCM 0.1 V to VDDA - 0.1 V    24.3   34.2   46.5   MHz      extracted core, cmsweep
Phase margin                    lowest over the same sweep               57.8   65.0   70.6   deg      extracted core, cmsweep
Gain margin                     lowest over the same sweep               6.68   8.39   8.75   dB       extracted core, cmsweep
UGF spread                      highest over lowest UGF of the sweep     1.23   1.23   1.35            extracted core, cmsweep
Settling time to 1 mV           1.0 V to 2.3 V step, 1 ns edge           65.8   75.7   101.6  ns       extracted core, settle
Quiescent current               whole IP, OUT at mid-supply                     0.91          mA       extracted core, iq
Start-up time                   supplies and IREF ramped in 1 us         1.01   1.01   1.02   us       extracted core, startup
Input noise density             100 kHz, from .noise                     17.2   22.1   25.3   nV/rtHz  extracted core, noise
Follower error after trim       0.1, 0.3, mid, VDDA - 0.3, VDDA - 0.1 V  0.057  0.104  0.563  mV       extracted core, whole
Offset drift after a 27 C trim  4.14 mV trimmed, -40 C to 105 C                 18.7          uV/C     model at tt
==============================  =======================================  =====  =====  =====  =======  =======================

The offset figures below come from the trim bench's 20 fixed-seed mismatch
samples at tt (in-loop trim with the logic in d_cosim, then the follower
loop closed) and from the boundary bench with nominal devices.

====================================  ====================================  ===========  =====  ====  ========================
Parameter                             Conditions                            Worst of 20  Sigma  Unit  Source and bench
====================================  ====================================  ===========  =====  ====  ========================
Offset after trim                     VCM 0.3 V (P pair)                    0.17                mV    extracted core, trim
Offset after trim                     VCM VDDA - 0.3 V (N pair)             0.21                mV    extracted core, trim
Offset after trim                     mid-supply, both pairs                0.29                mV    extracted core, trim
Offset after trim                     VDDA - 0.1 V                          0.22                mV    extracted core, trim
Offset before trim                    VCM 0.3 V, codes at mid-scale                      1.42   mV    extracted core, trim
Offset before trim                    VCM VDDA - 0.3 V, codes at mid-scale               1.02   mV    extracted core, trim
Offset after trim, null at code 40.8  VCM 0.3 V, nominal devices            0.050               mV    extracted core, boundary
====================================  ====================================  ===========  =====  ====  ========================

The model's figures below come from the model bench of the same run, which
fits its parameters to block runs at each corner. The SAR record is a
12-bit, 1 MS/s SAR ADC whose 2 pF sampling capacitor is connected to OUT
through 500 Ohm for 250 ns, over one million random full-scale inputs.

=======================================  ====  =====  ====  ====  ===========================
Parameter                                Min   Typ    Max   Unit  Source and bench
=======================================  ====  =====  ====  ====  ===========================
Model UGF error against the transistors  3.8   6.1    7.0   %     model, extracted core
Trim step at the P trim point                  0.298        mV    model at tt
Trim step at the N trim point                  0.234        mV    model at tt
SAR sampling error, rms                  0.11  0.13   8.44  LSB   model
SAR sampling error, worst of the record  0.64  2.58   315   LSB   model
Falling slew rate into the SAR network   10.2  13.6   17.9  V/us  extracted core, model bench
Rising slew rate into the SAR network    21.4  27.7   37.3  V/us  extracted core, model bench
=======================================  ====  =====  ====  ====  ===========================

Note that a falling full-scale step is slew-limited near 10 V/us at
ss_cold, so an input that falls by most of the range between two samples
is not settled within 250 ns there. The SAR model follows the transistors'
full-scale steps within 30 % or 1 LSB at ss_cold, ss_hot and ff_hot, but
not the slow last 0.3 V of a falling step at tt and ff_cold (section 11).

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
Area                                       56,031 um2
DRC, KLayout deck and Magic full rules     no violation
LVS, Magic and netgen                      match
Total gm spread of the extracted core      1.17 (tt) to 1.32 (ss_cold)
=========================================  ===================================

Antenna and density rules were not run, and wire resistance is not
extracted.

.. image:: core_layout.png

11 Open items
=============

The items below are not met, each with its reason. The two stretch rows
are printed by every sign-off and gate nothing, and the other two are
listed in signoff/pending.

==========================  ===============================================================
Item                        State and reason
==========================  ===============================================================
Noise (stretch)             25.3 nV/rtHz at ff_hot against 20 nV/rtHz; printed, gates nothing
Drift (stretch)             18.7 uV/C from the model against 5 uV/C: each DAC's correction
                            grows with absolute temperature, as its pair's gm/I falls
dr13_fade                   0.3 V null moves 0.13 mV (sf, 105 C) and 0.35 mV (fs, 105 C)
                            with the N code, against 0.05 mV; three attempts, out of reach
                            in the specified search order
sar_falling_step            the SAR model misses the slow last 0.3 V of a falling step at
                            tt and ff_cold; three attempts
==========================  ===============================================================

The crossings of process, supply, temperature and passives outside the
locked corners are run outside CI (``make crossings``), and their tables
are in the design review.
