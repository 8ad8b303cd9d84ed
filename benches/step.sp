Fanrail follower full-scale steps into the SAR sampling network
*------------------------------------------------------------------
* step.sp   Slew rate, SAR acquisition and falling settling
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc
.include benches/common/sar_network.inc

* input through 1 kOhm with 1 ns edges, follower loop closed
* 0.2 V to VDDA - 0.2 V at 1 us, back at 3.4 us, up to 2.3 V at 5.4 us and
* down to 1.0 V at 7.4 us
Vin  in_src 0 pwl(0 0.2 1u 0.2 1.001u {vdd-0.2} 3.4u {vdd-0.2} 3.401u 0.2
+ 5.4u 0.2 5.401u 2.3 7.4u 2.3 7.401u 1.0)
Rin  in_src inp 1k
Rfb  out    inn 1

* sampling switch: open for 400 ns before each step, closed at the step
Vsaron  sar_on_src  0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 1u 0 1.001u {vdd}
+ 3.0u {vdd} 3.001u 0 3.4u 0 3.401u {vdd} 7.0u {vdd} 7.001u 0 7.4u 0 7.401u {vdd})
Vsaroff sar_off_src 0 pwl(0 0 0.6u 0 0.601u {vdd} 1u {vdd} 1.001u 0
+ 3.0u 0 3.001u {vdd} 3.4u {vdd} 3.401u 0 7.0u 0 7.001u {vdd} 7.4u {vdd} 7.401u 0)

.csparam vlow=0.2
.csparam vhigh={vdd-0.2}

.control
set num_threads=1
save v(out) v(sample) v(in_src)
tran 0.1n 9.4u 0 0.25n

let span = vhigh - vlow

* rising full-scale step
meas tran t_rise when v(in_src)=1.5 rise=1 from=0.9u to=1.1u
meas tran rise_final avg v(sample) from=2.8u to=3.0u
let level_10 = vlow + 0.1*span
let level_90 = vlow + 0.9*span
meas tran t_rise_10 when v(out)=level_10 rise=1 from=1u to=3u
meas tran t_rise_90 when v(out)=level_90 rise=1 from=1u to=3u
let slew_rise_v_per_us = 0.8*span/(t_rise_90 - t_rise_10)/1e6
let t_rise_acq = t_rise + 250n
meas tran rise_at_acq find v(sample) at=t_rise_acq
let fullscale_rise_signed_mv = 1000*(rise_at_acq - rise_final)
let fullscale_rise_err_mv = abs(fullscale_rise_signed_mv)
let sample_err = abs(v(sample) - rise_final)
meas tran t_rise_half_lsb when sample_err=0.4m cross=last from=1u to=3.0u
let fullscale_rise_t_ns = 1e9*(t_rise_half_lsb - t_rise)

* falling full-scale step
meas tran t_fall when v(in_src)=1.5 fall=1 from=3.3u to=3.5u
meas tran fall_final avg v(sample) from=5.2u to=5.4u
meas tran t_fall_90 when v(out)=level_90 fall=1 from=3.4u to=5.4u
meas tran t_fall_10 when v(out)=level_10 fall=1 from=3.4u to=5.4u
let slew_fall_v_per_us = 0.8*span/(t_fall_10 - t_fall_90)/1e6
let t_fall_acq = t_fall + 250n
meas tran fall_at_acq find v(sample) at=t_fall_acq
let fullscale_fall_signed_mv = 1000*(fall_at_acq - fall_final)
let fullscale_fall_err_mv = abs(fullscale_fall_signed_mv)
let sample_err = abs(v(sample) - fall_final)
meas tran t_fall_half_lsb when sample_err=0.4m cross=last from=3.4u to=5.4u
let fullscale_fall_t_ns = 1e9*(t_fall_half_lsb - t_fall)

* slowest tenth of each step, over the whole swing from 10 % to 90 %
let slew_rise_min_v_per_us = 1e6
let slew_fall_min_v_per_us = 1e6
foreach decile 1 2 3 4 5 6 7 8
  let level_a = vlow + 0.1*$decile*span
  let level_b = level_a + 0.1*span
  meas tran t_ra when v(out)=level_a rise=1 from=1u to=3u
  meas tran t_rb when v(out)=level_b rise=1 from=1u to=3u
  meas tran t_fb when v(out)=level_b fall=1 from=3.4u to=5.4u
  meas tran t_fa when v(out)=level_a fall=1 from=3.4u to=5.4u
  let rate_rise = 0.1*span/(t_rb - t_ra)/1e6
  let rate_fall = 0.1*span/(t_fa - t_fb)/1e6
  if rate_rise lt slew_rise_min_v_per_us
    let slew_rise_min_v_per_us = rate_rise
  end
  if rate_fall lt slew_fall_min_v_per_us
    let slew_fall_min_v_per_us = rate_fall
  end
end

* falling 1.3 V step, 2.3 V to 1.0 V
meas tran t_drop when v(in_src)=1.65 fall=1 from=7.3u to=7.5u
meas tran drop_final avg v(out) from=9.2u to=9.4u
let out_err = abs(v(out) - drop_final)
meas tran t_drop_last when out_err=1m cross=last from=7.4u to=9.4u
let t_1mv_fall_ns = 1e9*(t_drop_last - t_drop)

echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
echo "slew_rise_min_v_per_us = $&slew_rise_min_v_per_us"
echo "slew_fall_min_v_per_us = $&slew_fall_min_v_per_us"
echo "fullscale_rise_err_mv = $&fullscale_rise_err_mv"
echo "fullscale_fall_err_mv = $&fullscale_fall_err_mv"
echo "fullscale_rise_signed_mv = $&fullscale_rise_signed_mv"
echo "fullscale_fall_signed_mv = $&fullscale_fall_signed_mv"
echo "fullscale_rise_t_ns = $&fullscale_rise_t_ns"
echo "fullscale_fall_t_ns = $&fullscale_fall_t_ns"
echo "t_1mv_fall_ns = $&t_1mv_fall_ns"

* step waveforms for the datasheet's curve
wrdata step_wave.txt v(out) v(sample) v(in_src)
.endc
.end
