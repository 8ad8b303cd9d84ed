*------------------------------------------------------------------
* fanrail_core.spice   Complementary input pairs and folded cascode
*------------------------------------------------------------------

* OUT rises when more current is sunk from FOLDR (and falls for FOLDL).

.subckt fanrail_core VDDA VSSA INP INN GP GN FOLDL FOLDR ISP ISN NBIAS PBIAS NCAS PCAS TESTHB

*------------------------------------------------------------------
* PMOS input pair
*------------------------------------------------------------------

* tail
XMPTD   PTAIL PTAIL VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=80  L=1   nf=4  ad=23.2  as=23.2  pd=160.58 ps=160.58  $ 30 uA less the steal, low VSG so the tail saturates at 0.1 V
XMPTF   PTAIL NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=2   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58  m=3 mult=3    $ three NBIAS units, 30 uA, fast enough to turn the tail back on
XMPT    CSP   PTAIL VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=80  L=1   nf=4  ad=23.2  as=23.2  pd=160.58 ps=160.58 m=6 mult=6  $ 180 uA tail, six copies of XMPTD, L=1 keeps PTAIL light

* pair, well at source
XMP1    FBR   INP   CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=520 L=0.5 nf=8  ad=150.8 as=150.8 pd=1040.58 ps=1040.58 $ 80 uA, gm/ID 18 at tt, L=0.5 for headroom
XMP2    FBL   INN   CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=520 L=0.5 nf=8  ad=150.8 as=150.8 pd=1040.58 ps=1040.58 $ as XMP1

* sense pair
XMPS1   SENSEP INP  CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=69  L=0.5 nf=1  ad=20.01 as=20.01 pd=138.58 ps=138.58   $ 1/7.5 of XMP1, narrowed with the wider XMQA to hold the P step at 0.30 mV or less at tt
XMPS2   SENSEP INN  CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=69  L=0.5 nf=1  ad=20.01 as=20.01 pd=138.58 ps=138.58   $ as XMPS1

* ISP mirrors
* The sense drains must stay well below CSP, which is only a VSG above VCM,
* while the DAC diode sits up to 1.1 V. A wide NMOS diode in weak inversion
* takes the current low and two mirrors hand it to ISP.
XMQA    SENSEP SENSEP VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5     W=240 L=1   nf=8  ad=69.6  as=69.6  pd=480.58  ps=480.58  $ 0.08 uA/um: VGS near 0.72 V at fs, 105 C keeps the sense pair out of triode at VCM 0.1 V
XMQB    SNMID SENSEP VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5    W=240 L=1   nf=8  ad=69.6  as=69.6  pd=480.58  ps=480.58  $ 1:1 with XMQA
XMQC    PMIRG NCAS  SNMID VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=12  L=1   nf=1  ad=3.48  as=3.48  pd=24.58   ps=24.58   $ cascode, small current
XMRA    PMIRX PMIRG VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58   ps=24.58   $ PBIAS density, low-voltage cascode diode
XMRAC   PMIRG PCAS  PMIRX VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=1   nf=1  ad=3.48  as=3.48  pd=24.58   ps=24.58   $ matches the output VSD
XMRB    PMIRY PMIRG VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58   ps=24.58   $ 1:1 with XMRA
XMRBC   ISP   PCAS  PMIRY VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=1   nf=1  ad=3.48  as=3.48  pd=24.58   ps=24.58   $ as XMRAC

*------------------------------------------------------------------
* NMOS input pair
*------------------------------------------------------------------

* tail
XMNTF   NTAIL PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ PBIAS unit, 10 uA
XMNTD   NTAIL NTAIL VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=32  L=2   nf=2  ad=9.28  as=9.28  pd=64.58  ps=64.58   $ 10 uA, low VGS so the tail saturates at 0.1 V
XMNT    TN    NTAIL VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=39  L=2   nf=2  ad=11.31 as=11.31 pd=78.58  ps=78.58  m=16 mult=16  $ 195 uA, N-only UGF up to the P-only UGF at the rails

* level shift, own deep n-well
XML     CSN   CSN   TN    TN    sky130_fd_pr__nfet_01v8_lvt      W=400 L=0.5 nf=8  ad=116   as=116   pd=800.58  ps=800.58  $ 0.49 uA/um, widen first if headroom is short

* pair, own deep n-well at source
XMN1    FOLDR INP   CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=240 L=0.5 nf=8  ad=34.8  as=43.5  pd=480.58  ps=480.58  $ 88 uA, gm/ID 17 at tt, L=0.5 for headroom, 8 fingers halve the drain on FOLDR
XMN2    FOLDL INN   CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=240 L=0.5 nf=8  ad=34.8  as=43.5  pd=480.58  ps=480.58  $ as XMN1

* sense pair
XMNS1   SENSEN INP  CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=30  L=0.5 nf=1  ad=8.7   as=8.7   pd=60.58   ps=60.58    $ 1/8 of XMN1, 11 uA
XMNS2   SENSEN INN  CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=30  L=0.5 nf=1  ad=8.7   as=8.7   pd=60.58   ps=60.58    $ as XMNS1

* ISN mirror
* A plain PMOS diode would drop SENSEN to VDDA - 1.3 V, below the NMOS pair's
* source at the top of the common-mode range. The follower lifts the diode so
* that SENSEN sits a VSG minus a VGS (about 0.4 V) below VDDA.
* After an overload below VSSA the N pair returns before SGATE has come down,
* and SENSEN would fall 1.8 V. XMSD holds it within a VSG of VDDA, so that the
* follower takes SGATE back before it undershoots and the steal pumps PTAIL.
XMSA    SENSEN SGATE VDDA VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 22 uA at full N current, VSG low enough for PCAS to hold XMSC
XMSD    SENSEN SENSEN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5     W=8   L=0.5 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ clamp, 0.1 uA at rest at ff_hot; L=0.5 for the strength: recovery from below 132 ns at ss_cold, 177 ns without it (extracted)
XMSF    VDDA  SENSEN SGATE SGATE sky130_fd_pr__nfet_g5v0d10v5    W=20  L=1   nf=2  ad=5.8   as=5.8   pd=40.58  ps=40.58   $ own deep n-well, VGS 0.4 V under the VSG of XMSA
XMSK    SGATE NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=1.8 L=2   nf=1  ad=0.522 as=0.522 pd=4.18   ps=4.18    $ 4.5 uA floor, keeps the SGATE pole above the loop's band and brings SGATE down within 50 ns after an overload
XMSKS   SGATE OVG   VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=2   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 2/3 of XMOB, follower current grows with the N sense current; 4/3 and 5/3 lift SENSEN at sf, 105 C but slow the recovery from below at ss_cold past 150 ns
XMSB    SMID  SGATE VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 1:1 with XMSA
XMSC    ISN   PCAS  SMID  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=1   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ holds XMSB near the VSD of XMSA

* folding-node make-up
* Each side gets back from the sense mirror what the N pair draws, so the
* output branch stays near 45 uA whether the N pair is on or off. Without it
* the branch doubles at low VCM and starves the class-AB output.
XMKL    FOLDL SGATE VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=54  L=2   nf=4  ad=15.66 as=15.66 pd=108.58  ps=108.58  $ 4.5 x XMSA, 5.5 put it in triode at ff_hot and its FOLDL/FOLDR split moved the trimmed offset 0.25 mV across the N-only range
XMKR    FOLDR SGATE VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=54  L=2   nf=4  ad=15.66 as=15.66 pd=108.58  ps=108.58  $ as XMKL

* overlap steal
* A copy of the N sense current is fed into the P tail's diode, so the P
* tail falls by as much as the N pair gains and the total gm stays near one
* pair's while the pairs cross over. Taken from CSP instead, a steal that
* overshoots pulls CSP far below the P drains and the follower then settles
* for hundreds of ns; here an excess only turns the P tail off.
XMOA    OVG   SGATE VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58   ps=24.58   $ 1:1 with XMSA
XMOB    OVG   OVG   VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=6   L=2   nf=1  ad=1.74  as=1.74  pd=12.58   ps=12.58   $ 2.3 uA/um, sets the follower current of XMSKS
XMOD    PTAIL SGATE VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=21  L=2   nf=1  ad=6.09  as=6.09  pd=42.58   ps=42.58   $ 1.75 x XMSA, 38 uA at full N current, 1.25 x XMPTF for the cold corners

*------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------

* top sources
XMPL    FOLDL PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=60  L=2   nf=5  ad=17.4  as=17.4  pd=120.58  ps=120.58  $ 5 PBIAS units, 50 uA shared by the branch and the trim current
XMPR    FOLDR PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=60  L=2   nf=5  ad=17.4  as=17.4  pd=120.58  ps=120.58  $ as XMPL

* top cascodes
XMPCL   NREP  PCAS  FOLDL VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=40  L=0.5 nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ L=0.5 puts the fold pole of the N path above 300 MHz
XMPCR   GP    PCAS  FOLDR VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=40  L=0.5 nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ as XMPCL

* replica of the floating pair
* The left cascode drain is held near GP, a VSG below VDDA, so that both top
* cascodes see the same VSD. Left at the mirror gate it costs up to 2 mV of
* systematic offset.
XMRS1   RSTACK RSTACK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5     W=24  L=1   nf=2  ad=6.96  as=6.96  pd=48.58   ps=48.58   $ 0.4 uA/um, VSG of the output PMOS
XMRS2   RGATE RGATE RSTACK RSTACK sky130_fd_pr__pfet_g5v0d10v5   W=6   L=1   nf=1  ad=1.74  as=1.74  pd=12.58   ps=12.58   $ own n-well, density of XMREP at 60 uA
XMRSK   RGATE NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=2   nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ NBIAS unit, 10 uA
XMREP   NMIR  RGATE NREP  NREP  sky130_fd_pr__pfet_g5v0d10v5     W=36  L=1   nf=2  ad=10.44 as=10.44 pd=72.58   ps=72.58   $ own n-well, 40 to 45 uA

* bottom cascodes, non-output side tied to the mirror gate
XMNCL   NMIR  NCAS  FBL   VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=40  L=1   nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ L=1 for gm/gds near 150, W kept small for the fold pole
XMNCR   GN    NCAS  FBR   VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=40  L=1   nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ as XMNCL

* bottom mirror
XMNL    FBL   NMIR  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=16  L=1.5 nf=4  ad=4.64  as=4.64  pd=32.58   ps=32.58   $ 45 to 125 uA over VCM, L=1.5 holds the flicker noise, W=16 lightens NMIR for the mirror pole
XMNR    FBR   NMIR  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=16  L=1.5 nf=4  ad=4.64  as=4.64  pd=32.58   ps=32.58   $ as XMNL

*------------------------------------------------------------------
* Slew boost
*------------------------------------------------------------------
* Each boost is off at rest and adds a limited current to GP (OUT falls)
* or sinks one from GN (OUT rises). The rising boost is kept off the mirror
* path (NREP, NMIR), because 50 fF on NREP costs 1 dB of gain margin.
* TESTHB low (test mode) opens every limit. With the boosts live, the null
* search of the trim has a second operating point with the P side boost on.

* P pair drives, FBR high
XMBLR   BLM   NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=7   L=2   nf=1  ad=2.03  as=2.03  pd=14.58   ps=14.58   $ 1.75 NBIAS units, 17.5 uA limit below the switch, 2 uA of it to the bleed
XMBTR   BLR   TESTHB BLM  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ test-mode switch on the limit's drain, where its few mV leave the limit's VGS alone
XMBSR   BDR   FBR   BLR   VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ off at the rest FBR of 0.40 V at ff_hot, on once XMNCR cuts off
XMBDR   BDR   BDR   VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ short L keeps the BDR pole near 4 ns
XMBOR   GP    BDR   VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58  m=16 mult=16  $ about 250 uA into GP, past XMPCR, whose VSD would not hold it
XMBKR   BDR   PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=2.4 L=2   nf=1  ad=0.696 as=0.696 pd=5.38    ps=5.38   $ 2 uA bleed, turns XMBOR off within about 20 ns of the release and soaks up XMBSR's leakage at ff_hot

* N pair drives, mirror input starved
* XMN2 takes the left branch's current in a falling step where the steal
* holds the P tail off, so FBR never rises there.
XMDC    DN    NMIR  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ L=1 trips near 13 uA of mirror current at ss_cold (36 uA or more at rest), L=1.5 near 20 uA left DN in its high-gain range
XMDR    DN    PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=6   L=2   nf=1  ad=1.74  as=1.74  pd=12.58   ps=12.58   $ half a PBIAS unit, 5.5 uA
XMDS    BDR   DN    BLR   VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=1   nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ shares the limit of XMBSR

* N pair drives, cross-coupled on the collapsed drain
XMXB    BB    BB    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ own limit diode, so that the switching sources do not kick PBIAS
XMXBS   BBS   NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=2   nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ NBIAS unit, 10 uA
XMXBT   BB    TESTHB BBS  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ test-mode switch, opens the diode's current
XMXBP   BB    TESTHB VDDA VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58    $ test mode, holds BB at VDDA so that both limits are off
XMXLR   XR    BB    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58  m=14 mult=14  $ 140 uA limit
XMXSR   GP    FOLDL XR    VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=8   L=0.5 nf=1  ad=2.32  as=2.32  pd=16.58   ps=16.58   $ off at VSG 0.49 V at rest, small gate on FOLDL
XMXLL   XL    BB    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58  m=14 mult=14  $ as XMXLR
XMXSL   XD    FOLDR XL    VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=8   L=0.5 nf=1  ad=2.32  as=2.32  pd=16.58   ps=16.58   $ FOLDR falls to near 0.45 V in a rising step from the bottom
XMXD    XD    XD    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58  m=6 mult=6  $ takes the cross boost off the mirror path, 0.3 V overdrive at 140 uA
XMXO    GN    XD    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58  m=6 mult=6  $ 1:1 with XMXD, sinks the boost straight from GN, which sits 0.6 V or more above VSSA
XMXI    XR    XD    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58    ps=8.58  m=6 mult=6  $ interlock, the rising boost drains the falling cross boost's limit so that the two never fight

.ends fanrail_core
