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

* test mode at both trim points: inputs shorted but for a slow servo that
* holds OUT at mid-supply, as the trim search leaves it
Vtlo  tlo_src 0 0.3
Vthi  thi_src 0 {vdd-0.3}
Elo   plo_srv tlo_src mid outlo_dc 1
Ehi   phi_srv thi_src mid outhi_dc 1
Vaclo plo_src plo_srv dc 0 ac 1
Vachi phi_src phi_srv dc 0 ac 1
Llo   outlo outlo_dc 1g
Clo2  outlo_dc 0 1
Lhi   outhi outhi_dc 1g
Chi2  outhi_dc 0 1
Rplo  plo_src plo 1k
Rnlo  tlo_src nlo 1k
Rphi  phi_src phi 1k
Rnhi  thi_src nhi 1k
Rtst  tst vccd 1k
Ireflo vdda ireflo 10u
Rreflo vdda ireflo 10meg
Irefhi vdda irefhi 10u
Rrefhi vdda irefhi 10meg
Rlo   outlo mid 10k
Clo   outlo 0 5p
Rhi   outhi mid 10k
Chi   outhi 0 5p
Xlo vdda 0 vccd plo nlo outlo ireflo tst park tp0 tp1 tp2 tp3 tp4 tp5
+   tn0 tn1 tn2 tn3 tn4 tn5 cmplo fanrail
Xhi vdda 0 vccd phi nhi outhi irefhi tst park tp0 tp1 tp2 tp3 tp4 tp5
+   tn0 tn1 tn2 tn3 tn4 tn5 cmphi fanrail

.control
set num_threads=1
ac dec 10 1 1g
let adb = db(v(out)/v(inp))
meas ac gain_1hz find adb at=1
let dc_gain_db = gain_1hz
echo "dc_gain_db = $&dc_gain_db"

meas ac glo find vdb(outlo) at=1
meas ac ghi find vdb(outhi) at=1
let olgain_lo_db = glo
let olgain_hi_db = ghi
echo "olgain_lo_db = $&olgain_lo_db"
echo "olgain_hi_db = $&olgain_hi_db"
.endc
.end
