Fanrail follower loop gain over the input common-mode range
*------------------------------------------------------------------
* cmsweep.sp   Follower UGF and phase margin by injection
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* Supplies and load as in benches/common/supplies.inc, except that IREF
* receives the datasheet's 10 uA exactly: the loop's UGF follows the bias
* current, and the 10 MOhm beside the shared source adds 0.2 to 0.3 uA.
Vdda   vdda 0 {vdd}
Vccd   vccd 0 {vccd}
Iref   vdda iref 10u
Vmid   mid  0 {vdd/2}
Rload  out  mid 10k
Cload  out  0   5p

* The loop is broken at OUT to INN, where the follower closes it, and INP is
* fed through the source's 1 kOhm, so the source and the pairs' gate
* capacitance stay inside the measured loop. Two equal followers share the
* input: the first takes the voltage injection, the second the current
* injection (Middlebrook's double injection).
Vin    in_src 0 dc 1.65
Rin    in_src inp 1k

* voltage injection, v(inn) - v(out)
Vinjv  inn out dc 0 ac 1

* current injection into the INN side of the break
Rinb   in_src inpb 1k
Vinji  innb outb dc 0
Iinji  0 innb dc 0 ac 1
Irefb  vdda irefb 10u
Rloadb outb mid 10k
Cloadb outb 0 5p
Xdutb vdda 0 vccd inpb innb outb irefb test park tp0 tp1 tp2 tp3 tp4 tp5
+     tn0 tn1 tn2 tn3 tn4 tn5 cmpb fanrail

.csparam vdd_top={vdd-0.1}

.control
set num_threads=1
save v(out) v(inn) i(Vinji)
let vcm = 0.1
let vtop = vdd_top + 1e-6
let ugf_min_mhz = 1e6
let ugf_max_mhz = 0
let pm_min_deg = 360
let gm_min_db = 100
let vcm_gm_min = 0
let points = 0
let crossing_faults = 0
let vcm_ugf_min = 0
let vcm_pm_min = 0
while vcm le vtop
  alter Vin dc = $&vcm
  ac dec 16 1meg 1g

* loop gain from both injections
  let tv = -v(out)/v(inn)
  let iy = i(Vinji)
  let ti = iy/(1 - iy)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let lf = log10(real(frequency))
  let nf = length(lf)

* every 0 dB crossing and every -180 degree crossing of the sweep,
* interpolated in log frequency
  let crossings = 0
  let fu = 0
  let pm = 360
  let gmargin = 100
  let k = 1
  while k lt nf
    let j = k - 1
    if tdb[j]*tdb[k] lt 0
      let x = tdb[j]/(tdb[j] - tdb[k])
      let fx = 10^(lf[j] + x*(lf[k] - lf[j]))
      let px = 180 + tph[j] + x*(tph[k] - tph[j])
      let crossings = crossings + 1
      if crossings eq 1
        let fu = fx
      end
      if px lt pm
        let pm = px
      end
    end
    let pj = tph[j] + 180
    let pk = tph[k] + 180
    if pj*pk lt 0
      let x = pj/(pj - pk)
      let gx = -(tdb[j] + x*(tdb[k] - tdb[j]))
      if gx lt gmargin
        let gmargin = gx
      end
    end
    let k = k + 1
  end

* a point with no crossing, or more than one, reads zero
  if crossings ne 1
    let crossing_faults = crossing_faults + 1
    let fu = 0
    let pm = 0
  end
  let fmhz = fu/1e6
  echo "point vcm=$&vcm ugf_mhz=$&fmhz pm_deg=$&pm crossings=$&crossings gain_margin_db=$&gmargin"
  if gmargin lt gm_min_db
    let gm_min_db = gmargin
    let vcm_gm_min = vcm
  end
  if fmhz lt ugf_min_mhz
    let ugf_min_mhz = fmhz
    let vcm_ugf_min = vcm
  end
  if fmhz gt ugf_max_mhz
    let ugf_max_mhz = fmhz
  end
  if pm lt pm_min_deg
    let pm_min_deg = pm
    let vcm_pm_min = vcm
  end
  let points = points + 1
  let vcm = vcm + 0.05
end

* a zero UGF makes the ratio unbounded, so it reads as a large figure
let ugf_ratio = 1e3
if ugf_min_mhz gt 0
  let ugf_ratio = ugf_max_mhz/ugf_min_mhz
end
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "ugf_ratio = $&ugf_ratio"
echo "pm_min_deg = $&pm_min_deg"
echo "vcm_at_ugf_min = $&vcm_ugf_min"
echo "vcm_at_pm_min = $&vcm_pm_min"
echo "gain_margin_min_db = $&gm_min_db"
echo "vcm_at_gain_margin_min = $&vcm_gm_min"
echo "crossing_faults = $&crossing_faults"
echo "sweep_points = $&points"
.endc
.end
