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
* Phase margin of 57 degrees or more, gain margin of 6.6 dB or more
* Offset after trim below 0.5 mV at both trim points (20 mismatch samples)
* Self-trim in 140 us with a 10 MHz clock, two 6-bit codes for fusing
* Quiescent current near 1 mA at 3.3 V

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

@@TABLE@@

7 Typical characteristics
=========================

The curves below are drawn by ``make datasheet`` from the run folders of
@@RUN@@. Each curve is from the extracted core with the other blocks as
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

The input noise density of the follower at mid-supply, from ``.noise``, is
below. The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise
power, so the Miller switches' share reads slightly low.

.. image:: datasheet_noise.png

The follower offset at both trim points before and after the in-loop trim,
over the 20 mismatch samples at tt, is below (trim bench).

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

@@LOGIC@@

10 Layout of the core
=====================

fanrail_core is drawn from SKY130 device cells written by Magic's kit
generators and placed and wired by a gdstk script that reads every size from
the netlist. Each input pair is drawn as a common centroid in one row with
dummies at both ends, and each pair sits in its own well (the NMOS pair in a
deep n-well at its common source).

@@LAYOUT@@

.. image:: core_layout.png

11 Open items
=============

The items below are not met or not built, each with its reason. They are
listed in signoff/pending.

@@OPEN@@
