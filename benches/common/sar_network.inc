*------------------------------------------------------------------
* sar_network.inc   SAR ADC sampling switch and capacitor on OUT
*------------------------------------------------------------------
* The deck drives sar_on_src and sar_off_src at VDDA levels. The capacitor
* holds the previous sample while the switch is open.
Rsaron  sar_on_src  sar_on  100
Rsaroff sar_off_src sar_off 100
XSWSN   out    sar_on  sample 0    sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 500 Ohm near the rails
XSWSP   out    sar_off sample vdda sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 500 Ohm near the rails
XCSAMP  sample 0       sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5                                              $ 2 pF
