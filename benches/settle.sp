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

* small steps after the large one: 10 mV up at each common mode, 400 ns
* apart, across the pairs' crossover and both ends of the range
Vsmall step_src 0 pwl(0 0
+ 0.7u  0            0.701u {0.1-2.3}  1.0u  {0.1-2.3}  1.001u {0.11-2.3}
+ 1.4u  {0.11-2.3}   1.401u {0.5-2.3}  1.7u  {0.5-2.3}  1.701u {0.51-2.3}
+ 2.1u  {0.51-2.3}   2.101u {1.0-2.3}  2.4u  {1.0-2.3}  2.401u {1.01-2.3}
+ 2.8u  {1.01-2.3}   2.801u {1.2-2.3}  3.1u  {1.2-2.3}  3.101u {1.21-2.3}
+ 3.5u  {1.21-2.3}   3.501u {1.3-2.3}  3.8u  {1.3-2.3}  3.801u {1.31-2.3}
+ 4.2u  {1.31-2.3}   4.201u {1.4-2.3}  4.5u  {1.4-2.3}  4.501u {1.41-2.3}
+ 4.9u  {1.41-2.3}   4.901u {1.5-2.3}  5.2u  {1.5-2.3}  5.201u {1.51-2.3}
+ 5.6u  {1.51-2.3}   5.601u {1.6-2.3}  5.9u  {1.6-2.3}  5.901u {1.61-2.3}
+ 6.3u  {1.61-2.3}   6.301u {1.8-2.3}  6.6u  {1.8-2.3}  6.601u {1.81-2.3}
+ 7.0u  {1.81-2.3}   7.001u {2.2-2.3}  7.3u  {2.2-2.3}  7.301u {2.21-2.3}
+ 7.7u  {2.21-2.3}   7.701u {2.6-2.3}  8.0u  {2.6-2.3}  8.001u {2.61-2.3}
+ 8.4u  {2.61-2.3}   8.401u {vdd-0.11-2.3} 8.7u {vdd-0.11-2.3} 8.701u {vdd-0.1-2.3}
+ 9.1u  {vdd-0.1-2.3})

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

* overshoot of each 10 mV step against its own settled level
* A second run with a coarser step limit covers the small steps, which
* need only their first 400 ns each.
tran 0.1n 9.1u 0 0.5n
let overshoot_pct = 0
let vcm_at_overshoot = 0
let steps = 0
foreach start 1.0u 1.7u 2.4u 3.1u 3.8u 4.5u 5.2u 5.9u 6.6u 7.3u 8.0u 8.7u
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
