Fanrail trim DAC block bench
*------------------------------------------------------------------
* trimdac.sp   Trim DAC transfer, DNL, INL and full scale
*------------------------------------------------------------------
.include build/hdr/tt.spice
.include design/fanrail_trimdac.spice

*------------------------------------------------------------------
* Supplies and stand-ins
*------------------------------------------------------------------
VDDA    vdda    0       {vdd}
VCCD    vccd    0       {vccd}
VTESTH  testh   0       0
ISENSE  0       isense  10u
VOUTL   ioutl   0       {vdd-0.5}
VOUTR   ioutr   0       {vdd-0.5}

* The code is a swept voltage decoded into VCCD-level bits.
VCODE   code    0       0
BB0     b0      0       V = {vccd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
BB1     b1      0       V = {vccd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
BB2     b2      0       V = {vccd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
BB3     b3      0       V = {vccd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
BB4     b4      0       V = {vccd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
BB5     b5      0       V = {vccd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))

XDAC vdda 0 vccd isense testh b0 b1 b2 b3 b4 b5 ioutl ioutr fanrail_trimdac

.control
set num_threads=1
set failures = 0
let vdd_value = @vdda[dc]

*------------------------------------------------------------------
* Operating point at mid code
*------------------------------------------------------------------
alter VCODE = 32
op
let isense_voltage = v(isense)
let tail0_voltage = v(xdac.tail0)
let tail5_voltage = v(xdac.tail5)
let vdda_current = -i(VDDA)
let vccd_current = -i(VCCD)
echo "isense_voltage = $&isense_voltage"
echo "tail0_voltage = $&tail0_voltage"
echo "tail5_voltage = $&tail5_voltage"
echo "vdda_current = $&vdda_current"
echo "vccd_current = $&vccd_current"

*------------------------------------------------------------------
* Bit currents
*------------------------------------------------------------------
* Each bit's current is the rise of IOUTR from code 0 to that bit alone, at
* ISENSE 10 uA with the half step off.
alter ISENSE = 10u
alter VTESTH = 0
dc VCODE 0 32 1
let right = -i(VOUTR)
let bit0_current = right[1] - right[0]
let bit1_current = right[2] - right[0]
let bit2_current = right[4] - right[0]
let bit3_current = right[8] - right[0]
let bit4_current = right[16] - right[0]
let bit5_current = right[32] - right[0]
echo "bit0_current = $&bit0_current"
echo "bit1_current = $&bit1_current"
echo "bit2_current = $&bit2_current"
echo "bit3_current = $&bit3_current"
echo "bit4_current = $&bit4_current"
echo "bit5_current = $&bit5_current"

* half step: the rise of IOUTL at code 0 when TESTH is raised
alter VCODE = 0
op
let half_off = -i(VOUTL)
set half_off_value = $&half_off
alter VTESTH = {vdd_value}
op
let half_current = -i(VOUTL) - $half_off_value
alter VTESTH = 0
echo "half_current = $&half_current"

*------------------------------------------------------------------
* Code sweeps
*------------------------------------------------------------------
* step is the change of IOUTR - IOUTL for one code (two units)
foreach current 10u 5u
  foreach test 0 1
    alter ISENSE = $current
    alter VTESTH = {$test*vdd_value}
    dc VCODE 0 63 1
    let left = -i(VOUTL)
    let right = -i(VOUTR)
    let difference = right - left
    let total = right + left
    let step = (difference[63] - difference[0]) / 63
    let dnl = vecmax(abs((difference[1,63] - difference[0,62]) / step - 1))
    let inl = vecmax(abs((difference - difference[0] - step * v(code)) / step))
    let unit = total[0] / (63 + $test)
    let ratio = $current / unit
    let half_step = -(difference[0] + difference[63]) / (2 * step)
    let spread = vecmax(total) - vecmin(total)
    echo "--- isense $current testh $test"
    echo "step = $&step"
    echo "unit = $&unit"
    echo "isense_over_unit = $&ratio"
    echo "dnl_max = $&dnl"
    echo "inl_max = $&inl"
    echo "half_step = $&half_step"
    echo "total_spread = $&spread"
    if dnl > 0.1
      set failures = 1
    end
    if abs(half_step - 0.5 * $test) > 0.05
      set failures = 1
    end
  end
end

*------------------------------------------------------------------
* Full scale against ISENSE
*------------------------------------------------------------------
alter VTESTH = 0
alter VCODE = 63
dc ISENSE 0 15u 0.5u
let full_scale = -i(VOUTR) + i(VOUTL)
let full_scale_0u = full_scale[0]
let gain_1u = full_scale[2] / 1u
let gain_5u = full_scale[10] / 5u
let gain_10u = full_scale[20] / 10u
let gain_15u = full_scale[30] / 15u
echo "--- code 63, IOUTR - IOUTL over ISENSE (nominal 63/91 = 0.692)"
echo "full_scale_0u = $&full_scale_0u"
echo "gain_1u = $&gain_1u"
echo "gain_5u = $&gain_5u"
echo "gain_10u = $&gain_10u"
echo "gain_15u = $&gain_15u"
if abs(gain_10u / 0.692 - 1) > 0.05
  set failures = 1
end

echo "failures = $failures"
.endc
.end
