*------------------------------------------------------------------
* fanrail_core.spice   Complementary input pairs and folded cascode
*------------------------------------------------------------------

* OUT rises when more current is sunk from FOLDR (and falls for FOLDL).

.subckt fanrail_core VDDA VSSA INP INN GP GN FOLDL FOLDR ISP ISN NBIAS PBIAS NCAS PCAS

*------------------------------------------------------------------
* PMOS input pair
*------------------------------------------------------------------

* tail
XMPTD   PTAIL PTAIL VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=80  L=2   nf=4  ad=23.2  as=23.2  pd=160.58 ps=160.58  $ 10 uA, low VSG so the tail saturates at 0.1 V
XMPTF   PTAIL NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=2   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ NBIAS unit, 10 uA
XMPT    CSP   PTAIL VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=80  L=2   nf=4  ad=23.2  as=23.2  pd=160.58 ps=160.58 m=10  $ 100 uA tail, copies need no matching

* pair, well at source
XMP1    FBR   INP   CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=520 L=0.5 nf=8  ad=150.8 as=150.8 pd=1040.58 ps=1040.58 $ 44 uA, gm/ID 18.8, L=0.5 for headroom
XMP2    FBL   INN   CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=520 L=0.5 nf=8  ad=150.8 as=150.8 pd=1040.58 ps=1040.58 $ as XMP1

* sense, 1/8 of the pair
XMPS1   SENSEP INP  CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=72  L=0.5 nf=1  ad=20.88 as=20.88 pd=144.58 ps=144.58   $ 1/7 of XMP1, sense VSD is lower than the pair's
XMPS2   SENSEP INN  CSP   CSP   sky130_fd_pr__pfet_g5v0d10v5     W=72  L=0.5 nf=1  ad=20.88 as=20.88 pd=144.58 ps=144.58   $ as XMPS1

* ISP mirrors
* The sense drains must stay well below CSP, which is only a VSG above VCM,
* while the DAC diode sits up to 1.1 V. A wide NMOS diode in weak inversion
* takes the current low and two mirrors hand it to ISP.
XMQA    SENSEP SENSEP VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5     W=60  L=1   nf=2  ad=17.4  as=17.4  pd=120.58  ps=120.58  $ 0.18 uA/um, VGS 0.8 V keeps the sense pair saturated
XMQB    SNMID SENSEP VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5    W=60  L=1   nf=2  ad=17.4  as=17.4  pd=120.58  ps=120.58  $ 1:1 with XMQA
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
XMNT    TN    NTAIL VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=32  L=2   nf=2  ad=9.28  as=9.28  pd=64.58  ps=64.58  m=10  $ 100 uA tail, copies need no matching

* level shift, own deep n-well
XML     CSN   CSN   TN    TN    sky130_fd_pr__nfet_01v8_lvt      W=400 L=0.5 nf=8  ad=116   as=116   pd=800.58  ps=800.58  $ 0.25 uA/um, widen first if headroom is short

* pair, own deep n-well at source
XMN1    FOLDR INP   CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=240 L=0.5 nf=4  ad=69.6  as=69.6  pd=480.58  ps=480.58  $ 44 uA, gm/ID 18, L=0.5 for headroom
XMN2    FOLDL INN   CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=240 L=0.5 nf=4  ad=69.6  as=69.6  pd=480.58  ps=480.58  $ as XMN1

* sense, 1/8 of the pair
XMNS1   SENSEN INP  CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=30  L=0.5 nf=1  ad=8.7   as=8.7   pd=60.58   ps=60.58    $ pair density, 5.5 uA
XMNS2   SENSEN INN  CSN   CSN   sky130_fd_pr__nfet_g5v0d10v5     W=30  L=0.5 nf=1  ad=8.7   as=8.7   pd=60.58   ps=60.58    $ as XMNS1

* ISN mirror
* A plain PMOS diode would drop SENSEN to VDDA - 1.3 V, below the NMOS pair's
* source at the top of the common-mode range. The follower lifts the diode so
* that SENSEN sits a VSG minus a VGS (about 0.4 V) below VDDA.
XMSA    SENSEN SGATE VDDA VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ PBIAS density, so PCAS fits the output
XMSF    VDDA  SENSEN SGATE SGATE sky130_fd_pr__nfet_g5v0d10v5    W=10  L=1   nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ own deep n-well, VGS 0.4 V under the VSG of XMSA
XMSK    SGATE NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=4   L=2   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ NBIAS unit, 10 uA
XMSB    SMID  SGATE VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 1:1 with XMSA
XMSC    ISN   PCAS  SMID  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=12  L=1   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ holds XMSB near the VSD of XMSA

*------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------

* top sources
XMPL    FOLDL PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=120 L=2   nf=10 ad=34.8  as=34.8  pd=240.58  ps=240.58  $ 10 PBIAS units, 100 uA: pair 44, trim 10, branch 46
XMPR    FOLDR PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=120 L=2   nf=10 ad=34.8  as=34.8  pd=240.58  ps=240.58  $ as XMPL

* top cascodes
XMPCL   NMIR  PCAS  FOLDL VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=40  L=0.5 nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ short, the fold pole sets the excess phase
XMPCR   GP    PCAS  FOLDR VDDA  sky130_fd_pr__pfet_g5v0d10v5     W=40  L=0.5 nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ as XMPCL

* bottom cascodes, non-output side tied straight to the mirror gate
XMNCL   NMIR  NCAS  FBL   VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=40  L=0.5 nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ short, the fold pole sets the excess phase
XMNCR   GN    NCAS  FBR   VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=40  L=0.5 nf=2  ad=11.6  as=11.6  pd=80.58   ps=80.58   $ as XMNCL

* bottom mirror
XMNL    FBL   NMIR  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=48  L=1.5 nf=4  ad=13.92 as=13.92 pd=96.58   ps=96.58   $ 50 to 145 uA over VCM, L trades matching for the mirror pole
XMNR    FBR   NMIR  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5     W=48  L=1.5 nf=4  ad=13.92 as=13.92 pd=96.58   ps=96.58   $ as XMNL

*------------------------------------------------------------------
* Wire load
*------------------------------------------------------------------

CW1     CSP    VSSA  30f   $ est. wire
CW2     CSN    VSSA  30f   $ est. wire
CW3     TN     VSSA  10f   $ est. wire
CW4     PTAIL  VSSA  5f    $ est. wire
CW5     NTAIL  VSSA  5f    $ est. wire
CW6     FBL    VSSA  20f   $ est. wire
CW7     FBR    VSSA  20f   $ est. wire
CW8     NMIR   VSSA  20f   $ est. wire
CW9     SENSEN VSSA  20f   $ est. wire
CW10    SGATE  VSSA  10f   $ est. wire
CW11    SMID   VSSA  5f    $ est. wire
CW12    SENSEP VSSA  20f   $ est. wire
CW13    SNMID  VSSA  5f    $ est. wire
CW14    PMIRG  VSSA  10f   $ est. wire
CW15    PMIRX  VSSA  5f    $ est. wire
CW16    PMIRY  VSSA  5f    $ est. wire

.ends fanrail_core
