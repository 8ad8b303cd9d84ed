*------------------------------------------------------------------
* core_bench.inc   Core and both trim DACs, gates held
*------------------------------------------------------------------
* Nets vdda, vccd and the parameters vdd, vccd come from the deck. GP and GN
* are held by Vgp and Vgn, whose currents are the core's output currents.

* bias
Irefc   vdda   irefc  10u
Rrefc   vdda   irefc  10meg
Xbiasc  vdda   0      irefc  nbias  pbias  ncas   pcas   fanrail_bias

* inputs: INP through the source's 1 kOhm, INN driven as OUT drives it
* Vos stands for a threshold difference of the pairs.
Vcm     cm     0      {vdd/2}
Vos     cmos   cm     0
Rsrc    cmos   inp    1k  noisy=0
Vdn     inn    cm     dc 0 ac 0

Xcore   vdda   0      inp    inn    gp     gn     foldl  foldr  isp    isn
+       nbias  pbias  ncas   pcas   vdda   fanrail_core
Vgp     gp     0      dc {vdd-0.9} ac 0
Vgn     gn     0      dc 0.8       ac 0

* trim DACs on their pair's sense current, half step off
Visp    isp    ispd   0
Visn    isn    isnd   0
Xdacp   vdda   0      vccd   ispd   0      bp0    bp1    bp2    bp3    bp4    bp5    foldr  foldl  fanrail_trimdac
Xdacn   vdda   0      vccd   isnd   0      bn0    bn1    bn2    bn3    bn4    bn5    foldr  foldl  fanrail_trimdac

* code pins through 1 kOhm, mid-scale
Vbp0    sbp0   0      0
Vbp1    sbp1   0      0
Vbp2    sbp2   0      0
Vbp3    sbp3   0      0
Vbp4    sbp4   0      0
Vbp5    sbp5   0      {vccd}
Vbn0    sbn0   0      0
Vbn1    sbn1   0      0
Vbn2    sbn2   0      0
Vbn3    sbn3   0      0
Vbn4    sbn4   0      0
Vbn5    sbn5   0      {vccd}
Rbp0    sbp0   bp0    1k
Rbp1    sbp1   bp1    1k
Rbp2    sbp2   bp2    1k
Rbp3    sbp3   bp3    1k
Rbp4    sbp4   bp4    1k
Rbp5    sbp5   bp5    1k
Rbn0    sbn0   bn0    1k
Rbn1    sbn1   bn1    1k
Rbn2    sbn2   bn2    1k
Rbn3    sbn3   bn3    1k
Rbn4    sbn4   bn4    1k
Rbn5    sbn5   bn5    1k

* output current as a voltage, for .noise
Bout    iout   0      V = 1k*(i(Vgp) + i(Vgn))
