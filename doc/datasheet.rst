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
