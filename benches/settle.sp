Fanrail follower step 1.0 V to 2.3 V, settling to 1 mV
*------------------------------------------------------------------
* settle.sp   Follower large-step settling time
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* 1 ns edge through 1 kOhm, follower loop closed
Vin  in_src step_src pwl(0 1.0 50n 1.0 51n 2.3)
Rin  in_src inp 1k
Rfb  out inn 1

* small steps after the large one: 10 mV up at each common mode, 600 ns
* after the move there, across the pairs' crossover and both ends of the range
Vsmall step_src 0 pwl(0 0
+ 0.7u  0
+ 0.701u {0.1-2.3}  1.3u {0.1-2.3}  1.301u {0.11-2.3}
+ 1.7u {0.11-2.3}  1.701u {0.5-2.3}  2.3u {0.5-2.3}  2.301u {0.51-2.3}
+ 2.7u {0.51-2.3}  2.701u {1.0-2.3}  3.3u {1.0-2.3}  3.301u {1.01-2.3}
+ 3.7u {1.01-2.3}  3.701u {1.2-2.3}  4.3u {1.2-2.3}  4.301u {1.21-2.3}
+ 4.7u {1.21-2.3}  4.701u {1.3-2.3}  5.3u {1.3-2.3}  5.301u {1.31-2.3}
+ 5.7u {1.31-2.3}  5.701u {1.4-2.3}  6.3u {1.4-2.3}  6.301u {1.41-2.3}
+ 6.7u {1.41-2.3}  6.701u {1.5-2.3}  7.3u {1.5-2.3}  7.301u {1.51-2.3}
+ 7.7u {1.51-2.3}  7.701u {1.6-2.3}  8.3u {1.6-2.3}  8.301u {1.61-2.3}
+ 8.7u {1.61-2.3}  8.701u {1.8-2.3}  9.3u {1.8-2.3}  9.301u {1.81-2.3}
+ 9.7u {1.81-2.3}  9.701u {2.2-2.3}  10.3u {2.2-2.3}  10.301u {2.21-2.3}
+ 10.7u {2.21-2.3}  10.701u {2.6-2.3}  11.3u {2.6-2.3}  11.301u {2.61-2.3}
+ 11.7u {2.61-2.3}  11.701u {vdd-0.11-2.3}  12.3u {vdd-0.11-2.3}  12.301u {vdd-0.1-2.3}
+ 12.7u {vdd-0.1-2.3})

.control
set num_threads=1
save v(out) v(inp) v(in_src)
tran 0.05n 650n 0 0.1n
meas tran t_in when v(in_src)=1.65 rise=1
meas tran v_final avg v(out) from=600n to=650n
let err = abs(v(out) - v_final)
meas tran t_last when err=1m fall=last
let t_1mv_ns = 1e9*(t_last - t_in)
let final_err_mv = 1000*(v_final - 2.3)
echo "t_1mv_ns = $&t_1mv_ns"
echo "final_err_mv = $&final_err_mv"

* step waveform for the datasheet's curve
wrdata settle_step.txt v(out) v(in_src)

* overshoot of each 10 mV step against its own settled level
* A second run with a coarser step limit covers the small steps, which
* need only their first 400 ns each.
tran 0.2n 12.7u 0 1n
let overshoot_pct = 0
let vcm_at_overshoot = 0
let steps = 0
foreach start 1.3u 2.3u 3.3u 4.3u 5.3u 6.3u 7.3u 8.3u 9.3u 10.3u 11.3u 12.3u
  let t_step = $start
  let t_end = t_step + 390n
  let t_settled = t_step + 300n
  let v_top = -1
  let v_end = -1
  let v_base = -1
  meas tran v_top max v(out) from=$&t_step to=$&t_end
  meas tran v_end avg v(out) from=$&t_settled to=$&t_end
  let t_before = t_step - 50n
  meas tran v_base avg v(out) from=$&t_before to=$&t_step
  if v_end lt 0
    echo "note: no settled level after the step at $&t_step"
    let overshoot_pct = 1000
  else
    let over = 100*(v_top - v_end)/(v_end - v_base)
    echo "step vcm=$&v_base overshoot_pct=$&over"
    if over gt overshoot_pct
      let overshoot_pct = over
      let vcm_at_overshoot = v_base
    end
  end
  let steps = steps + 1
end
echo "small_overshoot_pct = $&overshoot_pct"
echo "vcm_at_small_overshoot = $&vcm_at_overshoot"
echo "small_steps = $&steps"
.endc
.end
