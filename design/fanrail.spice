*------------------------------------------------------------------
* fanrail.spice   Fanrail top level, blocks and trim loop
*------------------------------------------------------------------
* The leaf blocks are listed cells of the sign-off configuration and come
* from their own files; benches include this file and the leaves separately.

.subckt fanrail VDDA VSSA VCCD INP INN OUT IREF TEST PARK
+ TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 CMP

* bias
xbias VDDA VSSA IREF NBIAS PBIAS NCAS PCAS fanrail_bias

* input pairs and summing stage
xcore VDDA VSSA INP INN GP GN FOLDL FOLDR ISP ISN NBIAS PBIAS NCAS PCAS TESTHB fanrail_core

* output stage
xout VDDA VSSA GP GN OUT TESTH TESTHB PARKH PARKHB NBIAS PBIAS fanrail_out

* trim DACs
* A set bit sinks its current from FOLDL, which lowers OUT, so a higher code
* answers CMP = 1 (more code needed).
xdacp VDDA VSSA VCCD ISP TESTH TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 FOLDR FOLDL fanrail_trimdac
xdacn VDDA VSSA VCCD ISN TESTH TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 FOLDR FOLDL fanrail_trimdac

* translators
xlvl VDDA VCCD VSSA OUT TEST PARK CMP TESTH TESTHB PARKH PARKHB fanrail_lvl

* block-to-block wiring
CGP     GP     VSSA 20f  $ est. wire
CGN     GN     VSSA 20f  $ est. wire
CFOLDL  FOLDL  VSSA 30f  $ est. wire
CFOLDR  FOLDR  VSSA 30f  $ est. wire
CISP    ISP    VSSA 30f  $ est. wire
CISN    ISN    VSSA 30f  $ est. wire
CNBIAS  NBIAS  VSSA 50f  $ est. wire
CPBIAS  PBIAS  VSSA 50f  $ est. wire
CNCAS   NCAS   VSSA 40f  $ est. wire
CPCAS   PCAS   VSSA 40f  $ est. wire
CTESTH  TESTH  VSSA 40f  $ est. wire
CTESTHB TESTHB VSSA 20f  $ est. wire
CPARKH  PARKH  VSSA 20f  $ est. wire
CPARKHB PARKHB VSSA 20f  $ est. wire

.ends fanrail
