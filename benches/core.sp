Fanrail core input-stage transconductance over the input common-mode range
*------------------------------------------------------------------
* core.sp   Total input gm of the core against VCM
*------------------------------------------------------------------
* The core is the cell under test. Its bias block, output stage and trim
* DACs are the schematics of the other blocks.
.include design/fanrail_bias.spice
.include design/fanrail_out.spice
.include design/fanrail_trimdac.spice
.include benches/common/supplies.inc

*------------------------------------------------------------------
* Core and its neighbours
*------------------------------------------------------------------
Xbias VDDA 0 IREF NBIAS PBIAS NCAS PCAS fanrail_bias
Xcore VDDA 0 INP INN GP GN FOLDL FOLDR ISP ISN NBIAS PBIAS NCAS PCAS TESTHB fanrail_core
Xout  VDDA 0 GPH GNH OUT TESTH TESTHB PARKH PARKHB NBIAS PBIAS fanrail_out
Xdacp VDDA 0 VCCD ISP TESTH TP0 TP1 TP2 TP3 TP4 TP5 FOLDR FOLDL fanrail_trimdac
Xdacn VDDA 0 VCCD ISN TESTH TN0 TN1 TN2 TN3 TN4 TN5 FOLDR FOLDL fanrail_trimdac

* test and park off, as the translators leave them in use
Rtesth  TESTH  0    1k
Rtesthb TESTHB VDDA 1k
Rparkh  PARKH  0    1k
Rparkhb PARKHB VDDA 1k

* mid-scale codes
Rtp0 TP0 0    1k
Rtp1 TP1 0    1k
Rtp2 TP2 0    1k
Rtp3 TP3 0    1k
Rtp4 TP4 0    1k
Rtp5 TP5 VCCD 1k
Rtn0 TN0 0    1k
Rtn1 TN1 0    1k
Rtn2 TN2 0    1k
Rtn3 TN3 0    1k
Rtn4 TN4 0    1k
Rtn5 TN5 VCCD 1k

*------------------------------------------------------------------
* Follower at DC, gm at AC
*------------------------------------------------------------------
* GP and GN reach the output stage through 0 V sources into 1 F, so
* their AC current is what the input stage delivers and the loop is
* open for AC while the follower sets the operating point.
Vin   IN_SRC 0 dc 1.65 ac 1
Rin   IN_SRC INP 1k
Lfb   OUT INN 1g
Cfb   INN 0 1
Vgp   GP GPH 0
Cgp   GPH 0 1
Vgn   GN GNH 0
Cgn   GNH 0 1

.csparam vdd_top={vdd-0.1}

.control
set num_threads=1
save v(inp) v(inn) i(Vgp) i(Vgn)
let vcm = 0.1
let vtop = vdd_top + 1e-6
let gm_min_us = 1e9
let gm_max_us = 0
let vcm_gm_min = -1
let points = 0
let failed = 0
* Every point's plot is destroyed, so a point whose analysis fails
* reads no vector of the last one and voids the run.
while vcm <= vtop
  alter Vin dc = $&vcm
  ac lin 1 100k 100k
  let gm = 1e6*abs(i(Vgp) + i(Vgn))/abs(v(inp) - v(inn))
  set gm_text = "$&gm"
  destroy all
  let gmus = $gm_text
  echo "point vcm=$&vcm gm_us=$&gmus"
  if gmus le 0
    let failed = failed + 1
  end
  if gmus lt gm_min_us
    let gm_min_us = gmus
    let vcm_gm_min = vcm
  end
  if gmus gt gm_max_us
    let gm_max_us = gmus
  end
  let points = points + 1
  let vcm = vcm + 0.05
end

* A missing figure fails the row, so nothing is printed after a bad point.
if failed gt 0 | points lt 2
  echo "error: $&failed of $&points points gave no gm"
else
  let gm_ratio = gm_max_us/gm_min_us
  echo "gm_ratio = $&gm_ratio"
  echo "gm_min_us = $&gm_min_us"
  echo "gm_max_us = $&gm_max_us"
  echo "vcm_at_gm_min = $&vcm_gm_min"
  echo "sweep_points = $&points"
end
.endc
.end
