Fanrail translator block bench
*------------------------------------------------------------------
* lvl.sp   Up-translator delays, comparator threshold and delay
*------------------------------------------------------------------
.include build/hdr/tt.spice
.include design/fanrail_lvl.spice

* supply levels, set apart from the corner for the crossing runs
.param vdda_level = {vdd}
.param vccd_level = {vccd}
.param mid        = {vdda_level/2}

*------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------
VDDA   vdda   0   {vdda_level}
VCCD   vccd   0   {vccd_level}

VTEST  test   0   PWL(0 0  2u 0  2.002u {vccd_level}  93u {vccd_level}  93.002u 0)
VPARK  park   0   PWL(0 0  6u 0  6.002u {vccd_level}  7u {vccd_level}  7.002u 0)

* high, step through the threshold both ways, then slow ramps at 20 mV/us
VIN    in     0   PWL(0 {mid+0.3}  4u {mid+0.3}  4.01u {mid-0.1}  8u {mid-0.1}  8.01u {mid+0.1}
+                     10u {mid+0.1}  10.01u {mid-0.4}  11u {mid-0.4}  51u {mid+0.4}  91u {mid-0.4})

XLVL vdda vccd 0 in test park cmp testh testhb parkh parkhb fanrail_lvl

* loads: switch gates on the VDDA outputs, one cell input on CMP
CTH    testh  0   1p
CTHB   testhb 0   1p
CPH    parkh  0   1p
CPHB   parkhb 0   1p
CCMP   cmp    0   5f

.control
set num_threads=1
set failures = 0
tran 2n 100u
let vdda_value = vdda[0]
let vccd_value = vccd[0]
let half_a = vdda_value / 2
let half_d = vccd_value / 2

*------------------------------------------------------------------
* Up-translator delays
*------------------------------------------------------------------
let testh_rise = 1
let testhb_fall = 1
let parkh_rise = 1
let parkh_fall = 1
let parkhb_rise = 1
let testh_fall = 1
meas tran testh_rise  trig v(test) val=$&half_d rise=1 targ v(testh)  val=$&half_a rise=1
meas tran testhb_fall trig v(test) val=$&half_d rise=1 targ v(testhb) val=$&half_a fall=1
meas tran parkh_rise  trig v(park) val=$&half_d rise=1 targ v(parkh)  val=$&half_a rise=1
meas tran parkh_fall  trig v(park) val=$&half_d fall=1 targ v(parkh)  val=$&half_a fall=1
meas tran parkhb_rise trig v(park) val=$&half_d fall=1 targ v(parkhb) val=$&half_a rise=1
meas tran testh_fall  trig v(test) val=$&half_d fall=1 targ v(testh)  val=$&half_a fall=1
foreach delay testh_rise testhb_fall parkh_rise parkh_fall parkhb_rise testh_fall
  if $delay >= 1 or $delay < 0 or $delay > 200n
    set failures = 1
    echo "fail: $delay"
  end
end

*------------------------------------------------------------------
* Comparator
*------------------------------------------------------------------
let cmp_off = 1
let cmp_enable = 1
let cmp_fall = 1
let cmp_rise = 1
let threshold_up = 0
let threshold_down = 0
meas tran cmp_off        max v(cmp) from=0.1u to=1.99u
meas tran cmp_enable     trig v(test) val=$&half_d rise=1 targ v(cmp) val=$&half_d rise=1
meas tran cmp_fall       trig v(in) val=$&half_a fall=1 targ v(cmp) val=$&half_d fall=1
meas tran cmp_rise       trig v(in) val=$&half_a rise=1 td=7u targ v(cmp) val=$&half_d rise=2
meas tran threshold_up   find v(in) when v(cmp)=$&half_d rise=3
meas tran threshold_down find v(in) when v(cmp)=$&half_d fall=3
let threshold_error = (threshold_up + threshold_down) / 2 - half_a
let hysteresis = threshold_up - threshold_down
let cmp_after = v(cmp)[length(v(cmp)) - 1]
if cmp_off > 0.1 * vccd_value or cmp_after > 0.1 * vccd_value
  set failures = 1
  echo "fail: CMP high with TEST low"
end
foreach delay cmp_enable cmp_fall cmp_rise
  if $delay >= 1 or $delay < 0 or $delay > 1u
    set failures = 1
    echo "fail: $delay"
  end
end
if abs(threshold_error) > 0.3 or threshold_up = 0 or threshold_down = 0
  set failures = 1
  echo "fail: threshold"
end

*------------------------------------------------------------------
* Supply currents, TEST low and TEST high
*------------------------------------------------------------------
meas tran vdda_idle_before avg i(VDDA) from=1u to=1.9u
meas tran vccd_idle_before avg i(VCCD) from=1u to=1.9u
meas tran vdda_test        avg i(VDDA) from=30u to=31u
meas tran vdda_idle_after  avg i(VDDA) from=98u to=99.9u
meas tran vccd_idle_after  avg i(VCCD) from=98u to=99.9u
let vdda_idle = max(-vdda_idle_before, -vdda_idle_after)
let vccd_idle = max(-vccd_idle_before, -vccd_idle_after)
let vdda_test_current = -vdda_test
if vdda_idle > 1u or vccd_idle > 1u
  set failures = 1
  echo "fail: idle current"
end

echo "vdda = $&vdda_value"
echo "vccd = $&vccd_value"
echo "testh_rise = $&testh_rise"
echo "testhb_fall = $&testhb_fall"
echo "testh_fall = $&testh_fall"
echo "parkh_rise = $&parkh_rise"
echo "parkh_fall = $&parkh_fall"
echo "parkhb_rise = $&parkhb_rise"
echo "cmp_off = $&cmp_off"
echo "cmp_enable = $&cmp_enable"
echo "cmp_fall = $&cmp_fall"
echo "cmp_rise = $&cmp_rise"
echo "threshold_up = $&threshold_up"
echo "threshold_down = $&threshold_down"
echo "threshold_error = $&threshold_error"
echo "hysteresis = $&hysteresis"
echo "vdda_idle = $&vdda_idle"
echo "vccd_idle = $&vccd_idle"
echo "vdda_test_current = $&vdda_test_current"
echo "failures = $failures"
.endc
.end
