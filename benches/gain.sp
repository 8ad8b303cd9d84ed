Fanrail open-loop gain, follower point and test-mode trim points
*------------------------------------------------------------------
* gain.sp   Open-loop DC gain at mid-supply and trim points
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* follower operating point, loop open for AC
Vin   in_src 0 dc {vdd/2} ac 1
Rin   in_src inp 1k
Lloop out inn 1g
Cloop inn 0 1

* test mode at both trim points: inputs shorted but for the sweep, OUT free
Vtlo  tlo_src  0 0.3
Vthi  thi_src  0 {vdd-0.3}
Vdiff dif      0 0
Elo   plo_src tlo_src dif 0 1
Ehi   phi_src thi_src dif 0 1
Rplo  plo_src plo 1k
Rnlo  tlo_src nlo 1k
Rphi  phi_src phi 1k
Rnhi  thi_src nhi 1k
Rtst  tst vccd 1k
Rlo   outlo mid 10k
Clo   outlo 0 5p
Rhi   outhi mid 10k
Chi   outhi 0 5p
Xlo vdda 0 vccd plo nlo outlo iref tst park tp0 tp1 tp2 tp3 tp4 tp5
+   tn0 tn1 tn2 tn3 tn4 tn5 cmplo fanrail
Xhi vdda 0 vccd phi nhi outhi iref tst park tp0 tp1 tp2 tp3 tp4 tp5
+   tn0 tn1 tn2 tn3 tn4 tn5 cmphi fanrail

.csparam vdd_half={vdd/2}

.control
set num_threads=1
ac dec 10 1 1g
let adb = db(v(out)/v(inp))
meas ac gain_1hz find adb at=1
let dc_gain_db = gain_1hz
echo "dc_gain_db = $&dc_gain_db"

dc Vdiff -20m 20m 20u
let glo = deriv(v(outlo))
let ghi = deriv(v(outhi))
let dlo = v(outlo) - vdd_half
let dhi = v(outhi) - vdd_half
meas dc xlo when dlo=0 cross=1
meas dc xhi when dhi=0 cross=1
meas dc slo find glo at=xlo
meas dc shi find ghi at=xhi
let olgain_lo_db = db(slo)
let olgain_hi_db = db(shi)

echo "olgain_lo_db = $&olgain_lo_db"
echo "olgain_hi_db = $&olgain_hi_db"
.endc
.end
