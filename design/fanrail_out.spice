*------------------------------------------------------------------
* fanrail_out.spice   Class-AB output stage and Miller branches
*------------------------------------------------------------------

.subckt fanrail_out VDDA VSSA GP GN OUT TESTH TESTHB PARKH PARKHB NBIAS PBIAS

*------------------------------------------------------------------
* Push-pull output
*------------------------------------------------------------------
* The output devices are split into instances of 600 um and 500 um
* because one g5v0d10v5 bin ends at W = 1010 um.
XMP1   OUT   GP     VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=600 L=0.5 nf=10 ad=174 as=174 pd=1200.58 ps=1200.58  $ 2.4 mm, 0.17 uA/um, gm/ID 17, L=0.5 tt table; VDSAT 0.08 V at the top rail
XMP2   OUT   GP     VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=600 L=0.5 nf=10 ad=174 as=174 pd=1200.58 ps=1200.58  $ as XMP1
XMP3   OUT   GP     VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=600 L=0.5 nf=10 ad=174 as=174 pd=1200.58 ps=1200.58  $ as XMP1
XMP4   OUT   GP     VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=600 L=0.5 nf=10 ad=174 as=174 pd=1200.58 ps=1200.58  $ as XMP1
XMN1   OUT   GN     VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=10 ad=145 as=145 pd=1000.58 ps=1000.58  $ 1 mm, 0.4 uA/um, gm/ID 17.5, L=0.5 tt table; gm matched to the PMOS
XMN2   OUT   GN     VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=10 ad=145 as=145 pd=1000.58 ps=1000.58  $ as XMN1

*------------------------------------------------------------------
* Floating class-AB pair
*------------------------------------------------------------------
XMABP  GN    ABP    GP    VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 20 uA of the 45 uA branch, 0.5 uA/um, gm/ID 13, L=1 tt table
XMABN  GP    ABN    GN    VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20 uA of the 45 uA branch, 1.25 uA/um, gm/ID 12.5, L=1 tt table

*------------------------------------------------------------------
* PMOS translinear stack
*------------------------------------------------------------------
* The output replicas are about 1/21 of the output devices, not 1/30,
* because the outputs sit at VDS = VDDA/2 and gain about 40 % from DIBL over
* the diodes at L = 0.5.
XMRP   GPR   GPR    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=111 L=0.5 nf=2 ad=32.19 as=32.19 pd=222.58 ps=222.58  $ sets 0.60 mA quiescent at tt from 20 uA: output gm for the pole pair near 150 MHz
XMRAP1 ABP   ABP    GPR   VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ half of XMABP
XMRAP2 ABP   ABP    GPR   VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ second copy, 20 uA at the density of XMABP
XMSP1  ABP   NBIAS  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA
XMSP2  ABP   NBIAS  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias unit, 10 uA

*------------------------------------------------------------------
* NMOS translinear stack
*------------------------------------------------------------------
XMSN1  ABN   PBIAS  VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ bias unit, 10 uA
XMSN2  ABN   PBIAS  VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ bias unit, 10 uA
XMRAN1 ABN   ABN    GNR   VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half of XMABN
XMRAN2 ABN   ABN    GNR   VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second copy, 20 uA at the density of XMABN
XMRN   GNR   GNR    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=47.5 L=0.5 nf=1 ad=13.775 as=13.775 pd=95.58 ps=95.58  $ sets 0.60 mA quiescent at tt from 20 uA

*------------------------------------------------------------------
* Miller branches
*------------------------------------------------------------------
* Each zero resistance is the poly resistor plus its test switch. The P
* switch sits near VDDA - 1 V, where it gives about 550 ohm at tt, so XRZP is
* short: a longer one puts a pole near 100 MHz with the output PMOS gates.
XCCP   OUT   CCP    sky130_fd_pr__cap_mim_m3_1 W=36   L=36    $ 2.6 pF: 55 degrees or more at ss, -40 C with low passives, where the loop is fastest
XRZP   CCP   RZP    VSSA  sky130_fd_pr__res_high_po W=5.73 L=2   $ about 190 ohm, 730 ohm with XSWPN and XSWPP
XSWPN  RZP   TESTHB GP    VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ near cut-off at GP
XSWPP  RZP   TESTH  GP    VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 550 ohm at tt, part of the P zero

XCCN   OUT   CCN    sky130_fd_pr__cap_mim_m3_1 W=34.2 L=34.2  $ 2.37 pF: sets the UGF at VCM 0.1 V, where the output NMOS nears triode; 20 MHz or more at ff, 105 C with high passives
XRZN   CCN   RZN    VSSA  sky130_fd_pr__res_high_po W=5.73 L=9.4 $ about 605 ohm, 745 ohm with the switches: the zero follows XCCN, phase lead near the UGF, 7 dB of gain margin at ss_cold
XSWNN  RZN   TESTHB GN    VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 140 ohm at tt with XSWNP
XSWNP  RZN   TESTH  GN    VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XSWNN

*------------------------------------------------------------------
* Park switches
*------------------------------------------------------------------
XPKP   GP    PARKHB GPR   VDDA  sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ GP within 5 mV in 0.35 us; GP stays 1.7 V or more above VSSA
XPKN   GN    PARKH  GNR   VSSA  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ GN within 5 mV in 0.35 us; GN stays 1.3 V or more below VDDA

*------------------------------------------------------------------
* Gate clamps
*------------------------------------------------------------------
* Each clamp holds the driving gate while OUT is held at a rail: GN under
* GNR + 0.45 V at VSSA, GP over GPR - 0.45 V at VDDA. The idle gate is left
* to the floating pair, which carries the core's whole current there and so
* stays within 0.2 V of its own level. Each compares its gate with GNR or GPR
* through a pair degenerated on the reference side, so the clamp device's
* gate sits within 0.11 V of a rail at rest and its leakage into GP or GN
* stays under 1 nA over the output range.
* In test mode the Miller branches are open and the GN clamp loop has two
* high-impedance nodes, GN and CLNGATE. XCCLN feeds the tail, which follows
* GN, into CLNGATE to damp that loop without loading GN in normal mode.

* GN clamp
XMCLNT  CLNTAIL PBIAS   VDDA    VDDA    sky130_fd_pr__pfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2  $ two PBIAS units, 20 uA tail
XMCLNA  VSSA    GN      CLNTAIL CLNTAIL sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ own n-well, cuts off once GN rises past the trip
XRCLN   CLNTAIL CLNDEG  VSSA    sky130_fd_pr__res_high_po W=1 L=137  $ 45 kOhm: trip 10 uA x 45 kOhm over GNR
XMCLNB  CLNGATE GNR     CLNDEG  CLNDEG  sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ own n-well, reference side
XMCLNS  CLNGATE NBIAS   VSSA    VSSA    sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NBIAS unit, half the tail sets the trip
XMCLN   GN      CLNGATE VSSA    VSSA    sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sink from GN, 210 uA with its gate near 1.5 V, L=1 keeps its leakage at rest under 1 nA at ff_hot
XCCLN   CLNGATE CLNTAIL sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ 0.4 pF: damping 0.3 or more in test mode at every corner; bottom plate (c1) on the low-impedance tail

* GP clamp
XMCLPT  CLPTAIL NBIAS   VSSA    VSSA    sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2  $ two NBIAS units, 20 uA tail
XMCLPA  VDDA    GP      CLPTAIL CLPTAIL sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own deep n-well, cuts off once GP falls past the trip
XRCLP   CLPDEG  CLPTAIL VSSA    sky130_fd_pr__res_high_po W=1 L=137  $ 45 kOhm: trip 10 uA x 45 kOhm under GPR
XMCLPB  CLPGATE GPR     CLPDEG  CLPDEG  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own deep n-well, reference side
XMCLPS  CLPGATE PBIAS   VDDA    VDDA    sky130_fd_pr__pfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ PBIAS unit, half the tail sets the trip
XMCLP   GP      CLPGATE VDDA    VDDA    sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ source into GP, 250 uA with its gate 1.4 V under VDDA

*------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------
CWGPR  GPR   VSSA   5f   $ est. wire
CWGNR  GNR   VSSA   5f   $ est. wire
CWABP  ABP   VSSA   5f   $ est. wire
CWABN  ABN   VSSA   5f   $ est. wire
CWCCP  CCP   VSSA   20f  $ est. wire
CWCCN  CCN   VSSA   20f  $ est. wire
CWRZP  RZP   VSSA   5f   $ est. wire
CWRZN  RZN   VSSA   5f   $ est. wire
CWCLNT CLNTAIL VSSA 5f  $ est. wire
CWCLNG CLNGATE VSSA 5f  $ est. wire
CWCLPT CLPTAIL VSSA 5f  $ est. wire
CWCLPG CLPGATE VSSA 5f  $ est. wire

.ends fanrail_out
