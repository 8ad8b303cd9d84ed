*------------------------------------------------------------------
* output_bench.inc   Output stage driven as the core drives it
*------------------------------------------------------------------
* Nets vdda, mid and the parameter vdd come from the deck.

* bias
Irefo   vdda   irefo  10u
Rrefo   vdda   irefo  10meg
Xbiaso  vdda   0      irefo  nbiaso pbiaso ncaso  pcaso  fanrail_bias

* stage under test, Miller branches closed, park switches open
Xout    vdda   0      gpo    gno    outo   0      vdda   0      vdda   nbiaso pbiaso fanrail_out
Rloado  outo   mid    10k
Cloado  outo   0      5p

* folded-cascode stand-in
* The branch current enters GP and leaves GN as in the core. A servo through
* a 1 TH choke holds OUT at vset for the operating point and is open for AC,
* where the test current enters GP (Iacp) or GN (Iacn).
Itop    vdda   gpo    45u
Ibot    gno    0      45u
Vset    vset   0      {vdd/2}
Lsense  outo   sense  1T
Csense  sense  0      1
Gservp  0      gpo    sense  vset   1m
Gservn  0      gno    sense  vset   1m
Iacp    0      gpo    dc 0   ac 0
Iacn    0      gno    dc 0   ac 0

* Miller branch probe
* A second stage has its gates held at the first one's levels and its OUT
* driven, so the AC current into each gate is that side's Miller branch and
* gate-drain capacitance.
Xoutm   vdda   0      gpm    gnm    outm   0      vdda   0      vdda   nbiaso pbiaso fanrail_out
Vgpm    gpm    0      {vdd-0.9}
Vgnm    gnm    0      0.8
Voutm   outm   0      dc {vdd/2} ac 0
