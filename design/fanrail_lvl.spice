*------------------------------------------------------------------
* fanrail_lvl.spice   Test-mode level translators, OUT comparator
*------------------------------------------------------------------

.subckt fanrail_lvl VDDA VCCD VSSA IN TEST PARK CMP TESTH TESTHB PARKH PARKHB

*------------------------------------------------------------------
* TEST up-translator
*------------------------------------------------------------------
* input buffers on VCCD
XTI1P  test_ccd_b  TEST        VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ one gate load on TEST
XTI1N  test_ccd_b  TEST        VSSA     VSSA     sky130_fd_pr__nfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ L=0.5 cuts ff_hot leakage to pA
XTI2P  test_ccd    test_ccd_b  VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ drives one latch gate
XTI2N  test_ccd    test_ccd_b  VSSA     VSSA     sky130_fd_pr__nfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ L=0.5 cuts ff_hot leakage to pA

* latch
* The pull-downs see only VCCD on their gates against VDDA on the latch PMOS.
* They are sized at ss, -40 C, VDDA 3.6 V, VCCD 1.62 V, and still flip the
* latch there with VCCD down to 1.2 V.
XTLN1  test_up_b   test_ccd    VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 0.7 V overdrive at ss_cold 1.62 V
XTLN2  test_up     test_ccd_b  VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 0.7 V overdrive at ss_cold 1.62 V
XTLP1  test_up_b   test_up     VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ weak, long L lets the NMOS win
XTLP2  test_up     test_up_b   VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ weak, long L lets the NMOS win

* output buffers
XTOP1  TESTH       test_up_b   VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 1 pF in under 20 ns
XTON1  TESTH       test_up_b   VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 1 pF in under 20 ns
XTOP2  TESTHB      test_up     VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 1 pF in under 20 ns
XTON2  TESTHB      test_up     VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 1 pF in under 20 ns

CWT1   test_ccd_b  VSSA  5f   $ est. wire
CWT2   test_ccd    VSSA  20f  $ est. wire
CWT3   test_up_b   VSSA  5f   $ est. wire
CWT4   test_up     VSSA  5f   $ est. wire

*------------------------------------------------------------------
* PARK up-translator
*------------------------------------------------------------------
* input buffers on VCCD
XPI1P  park_ccd_b  PARK        VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ one gate load on PARK
XPI1N  park_ccd_b  PARK        VSSA     VSSA     sky130_fd_pr__nfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ L=0.5 cuts ff_hot leakage to pA
XPI2P  park_ccd    park_ccd_b  VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ drives one latch gate
XPI2N  park_ccd    park_ccd_b  VSSA     VSSA     sky130_fd_pr__nfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ L=0.5 cuts ff_hot leakage to pA

* latch
XPLN1  park_up_b   park_ccd    VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 0.7 V overdrive at ss_cold 1.62 V
XPLN2  park_up     park_ccd_b  VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 0.7 V overdrive at ss_cold 1.62 V
XPLP1  park_up_b   park_up     VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ weak, long L lets the NMOS win
XPLP2  park_up     park_up_b   VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ weak, long L lets the NMOS win

* output buffers
XPOP1  PARKH       park_up_b   VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 1 pF in under 20 ns
XPON1  PARKH       park_up_b   VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 1 pF in under 20 ns
XPOP2  PARKHB      park_up     VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 1 pF in under 20 ns
XPON2  PARKHB      park_up     VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 1 pF in under 20 ns

CWP1   park_ccd_b  VSSA  5f   $ est. wire
CWP2   park_ccd    VSSA  5f   $ est. wire
CWP3   park_up_b   VSSA  5f   $ est. wire
CWP4   park_up     VSSA  5f   $ est. wire

*------------------------------------------------------------------
* Down-translator, threshold at VDDA/2
*------------------------------------------------------------------
* mid-supply reference
* Two equal PMOS diodes, each with its well tied to its own source, split
* VDDA exactly in half at any corner. The stack also sets the bias current.
XRS1   ref_top     TESTHB      VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ switch, 9 mV drop at tt
XRD1   ref_mid     ref_mid     ref_top  ref_top  sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ 0.2 to 0.9 uA over corners
XRD2   ref_bottom  ref_bottom  ref_mid  ref_mid  sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ copy of XRD1, own well
XRS2   ref_bottom  TESTH       VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ switch, 1 mV drop at tt

* bias
XBM    bias_n      ref_mid     ref_top  ref_top  sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ copy of XRD1
XBD    bias_n      bias_n      VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ diode for tail and sink
XBO    bias_n      TESTHB      VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ holds bias off, minimum

* comparator
XCT    tail        bias_n      VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ 1:1 with XBD
XC1    mirror      IN          tail     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ about 1 uA tail, small gate load on IN
XC2    comp        ref_mid     tail     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ matches XC1
XCL1   mirror      mirror      VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ mirror load
XCL2   comp        mirror      VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ mirror load
XCO    comp        TESTH       VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ holds comp high when off

* second stage
XGP    stage       comp        VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ twice XCL2, balanced with the sink
XGN    stage       bias_n      VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ 1:1 with XBD
XGO    stage       TESTH       VDDA     VDDA     sky130_fd_pr__pfet_g5v0d10v5  W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ holds stage high, so CMP stays low on enable

* down to VCCD
* Thick-oxide inverter on VCCD, because its gate swings to VDDA.
XDP    cmp_ccd     stage       VCCD     VCCD     sky130_fd_pr__pfet_g5v0d10v5  W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ off once stage passes VCCD
XDN    cmp_ccd     stage       VSSA     VSSA     sky130_fd_pr__nfet_g5v0d10v5  W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ static load only

* gate with TEST and drive CMP
XNP1   cmp_nand    cmp_ccd     VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ static load only
XNP2   cmp_nand    test_ccd    VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ static load only
XNN1   cmp_nand    cmp_ccd     nand_mid VSSA     sky130_fd_pr__nfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ doubled for the series pair
XNN2   nand_mid    test_ccd    VSSA     VSSA     sky130_fd_pr__nfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ doubled for the series pair
XOP    CMP         cmp_nand    VCCD     VCCD     sky130_fd_pr__pfet_01v8       W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ one standard-cell load
XON    CMP         cmp_nand    VSSA     VSSA     sky130_fd_pr__nfet_01v8       W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ one standard-cell load

CWD1   ref_top     VSSA  5f   $ est. wire
CWD2   ref_mid     VSSA  10f  $ est. wire
CWD3   ref_bottom  VSSA  5f   $ est. wire
CWD4   bias_n      VSSA  10f  $ est. wire
CWD5   tail        VSSA  5f   $ est. wire
CWD6   mirror      VSSA  5f   $ est. wire
CWD7   comp        VSSA  5f   $ est. wire
CWD8   stage       VSSA  5f   $ est. wire
CWD9   cmp_ccd     VSSA  5f   $ est. wire
CWD10  cmp_nand    VSSA  5f   $ est. wire
CWD11  nand_mid    VSSA  5f   $ est. wire

.ends fanrail_lvl
