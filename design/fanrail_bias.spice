*------------------------------------------------------------------
* fanrail_bias.spice   Reference mirror and cascode gate biases
*------------------------------------------------------------------

.subckt fanrail_bias VDDA VSSA IREF NBIAS PBIAS NCAS PCAS

* NMOS reference
* NBIAS is taken from the reference diode through poly, which carries no
* DC current, so the gate line also gets a low-pass filter against IREF noise.
XMNREF  IREF  IREF  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  W=4   L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NBIAS unit, 10 uA at 2.5 uA/um
XRNB    IREF  NBIAS VSSA        sky130_fd_pr__res_high_po     W=1   L=30                                             $ about 10 kOhm, filter with the gate load

* PMOS reference
XMNP    PBIAS NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  W=4   L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ copy of the NBIAS unit
XMPREF  PBIAS PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  W=12  L=2  nf=1  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ PBIAS unit, 10 uA at 0.83 uA/um

* NMOS cascode gate
XMPNC   NCAS  PBIAS VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  W=12  L=2  nf=1  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 10 uA from the PBIAS unit
XMNCAS  NCAS  NCAS  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  W=1.5 L=2  nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58   $ 6.7 uA/um, VGS one cascode plus 0.4 V

* PMOS cascode gate
XMNPC   PCAS  NBIAS VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  W=4   L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 10 uA from the NBIAS unit
XMPCAS  PCAS  PCAS  VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  W=3   L=2  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 3.3 uA/um, VSG one cascode plus 0.45 V

.ends fanrail_bias
