Fanrail follower loop gain over the input common-mode range
*------------------------------------------------------------------
* cmsweep.sp   Unity-gain frequency and phase margin against VCM
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* follower, loop open for AC only
Vin   in_src 0 dc 1.65 ac 1
Rin   in_src inp 1k
Lloop out inn 1g
Cloop inn 0 1

* transconductance copy: its gates held at AC ground, the current that the
* input stage delivers into them is the total input gm (dead-zone check)
Irefg vdda irefg 10u
Rrefg vdda irefg 10meg
Rgin  in_src ginp 1k
Lgl   outg ginn 1g
Cgl   ginn 0 1
Rgl   outg mid 10k
Cgo   outg 0 5p
Xg vdda 0 vccd ginp ginn outg irefg test park tp0 tp1 tp2 tp3 tp4 tp5
+  tn0 tn1 tn2 tn3 tn4 tn5 cmpg fanrail
Vgp   xg.gp gpc 0
Cgp   gpc 0 1
Vgn   xg.gn gnc 0
Cgn   gnc 0 1

.csparam vdd_top={vdd-0.1}

.control
set num_threads=1
save v(out) v(inp) v(ginp) v(ginn) i(Vgp) i(Vgn)
let vcm = 0.1
let vtop = vdd_top + 1e-6
let ugf_min_mhz = 1e6
let ugf_max_mhz = 0
let pm_min_deg = 360
let points = 0
let gm_min_us = 1e9
let vcm_gm_min = 0
let vcm_ugf_min = 0
let vcm_pm_min = 0
while vcm <= vtop
  alter Vin dc = $&vcm
  ac dec 20 100k 2g
  let tloop = v(out)/v(inp)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let fmhz = fu/1e6
  let gmv = abs(i(Vgp) + i(Vgn))/abs(v(ginp) - v(ginn))
  meas ac gmt find gmv at=100k
  let gmus = 1e6*gmt
  let pm = 180 + phu
  echo "point vcm=$&vcm ugf_mhz=$&fmhz pm_deg=$&pm gm_us=$&gmus"
  if fmhz < ugf_min_mhz
    let ugf_min_mhz = fmhz
    let vcm_ugf_min = vcm
  end
  if fmhz > ugf_max_mhz
    let ugf_max_mhz = fmhz
  end
  if pm < pm_min_deg
    let pm_min_deg = pm
    let vcm_pm_min = vcm
  end
  if gmus < gm_min_us
    let gm_min_us = gmus
    let vcm_gm_min = vcm
  end
  let points = points + 1
  let vcm = vcm + 0.05
end
let ugf_ratio = ugf_max_mhz/ugf_min_mhz
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "ugf_ratio = $&ugf_ratio"
echo "pm_min_deg = $&pm_min_deg"
echo "vcm_at_ugf_min = $&vcm_ugf_min"
echo "vcm_at_pm_min = $&vcm_pm_min"
echo "gm_min_us = $&gm_min_us"
echo "vcm_at_gm_min = $&vcm_gm_min"
echo "sweep_points = $&points"
.endc
.end
