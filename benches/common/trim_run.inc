*------------------------------------------------------------------
* trim_run.inc   Logic, test bus, trim search and follower checks
*------------------------------------------------------------------
* reset, then start after the untrimmed checks
Vrstn  rstn_src  0 pwl(0 0 1u 0 1.002u {vccd})
Vstart start_src 0 pwl(0 0 10.5u 0 10.502u {vccd} 11u {vccd} 11.002u 0)

* follower input: untrimmed checks, then the trimmed levels
Vfollow follow_src 0 pwl(0 0.3 5u 0.3 5.05u {vdd-0.3} 10u {vdd-0.3} 10.05u 0.3
+ 155u 0.3 155.05u {vdd/2} 159u {vdd/2} 159.05u {vdd-0.3} 163u {vdd-0.3} 163.05u {vdd-0.1}
+ 167u {vdd-0.1} 167.05u 0.1
+ 171.5u 0.1 171.55u 0.06 172u 0.06 187u {vdd-0.06} 202u 0.06)
Rfollow follow_src follow 1k

* trim common mode of the test bus, selected by cm_hi
Vtrimlo trimlo_src 0 0.3
Vtrimhi trimhi_src 0 {vdd-0.3}
Rtrimlo trimlo_src trimlo 1k
Rtrimhi trimhi_src trimhi 1k

* chip test bus: its own translator, then switches
xbus vdda vccd 0 0 test cm_hi bus_cmp bus_test bus_testb bus_hi bus_hib fanrail_lvl
xslo trimlo  trimcm bus_hib bus_hi  vdda bus_switch
xshi trimhi  trimcm bus_hi  bus_hib vdda bus_switch
xsin follow  inp    bus_testb bus_test vdda bus_switch
xstp trimcm  inp    bus_test bus_testb vdda bus_switch
xsfb out     inn    bus_testb bus_test vdda bus_switch
xsin2 inp    inn    bus_test bus_testb vdda bus_switch

.subckt bus_switch a b on off well
xn a on  b 0    sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xp a off b well sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends bus_switch

.csparam vccd_half={vccd/2}
.csparam vdd_level={vdd}

.control
set num_threads=1
save v(out) v(follow) v(done) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(test) v(cmp)
* step limit of 50 ns: the levels are read as averages over 2 us windows
tran 10n 202u 0 50n

let err = v(out) - v(follow)

* untrimmed, mid-scale codes
meas tran e_ulo avg err from=3u   to=5u
meas tran e_uhi avg err from=8u   to=10u

* after the search
let done_level = v(done) - vccd_half
meas tran done_at when done_level=0 rise=1
meas tran e_lo  avg err from=153u to=155u
meas tran e_mid avg err from=157u to=159u
meas tran e_hi  avg err from=161u to=163u
meas tran e_top avg err from=165u to=167u
meas tran e_bot avg err from=169u to=171u

* codes held after done
meas tran p0 find v(tp0) at=152u
meas tran p1 find v(tp1) at=152u
meas tran p2 find v(tp2) at=152u
meas tran p3 find v(tp3) at=152u
meas tran p4 find v(tp4) at=152u
meas tran p5 find v(tp5) at=152u
meas tran n0 find v(tn0) at=152u
meas tran n1 find v(tn1) at=152u
meas tran n2 find v(tn2) at=152u
meas tran n3 find v(tn3) at=152u
meas tran n4 find v(tn4) at=152u
meas tran n5 find v(tn5) at=152u

let half = vccd_half
let code_p = (p0 gt half) + 2*(p1 gt half) + 4*(p2 gt half) + 8*(p3 gt half) + 16*(p4 gt half) + 32*(p5 gt half)
let code_n = (n0 gt half) + 2*(n1 gt half) + 4*(n2 gt half) + 8*(n3 gt half) + 16*(n4 gt half) + 32*(n5 gt half)

let vos_untrimmed_lo_mv = 1000*e_ulo
let vos_untrimmed_hi_mv = 1000*e_uhi
let vos_lo_mv  = 1000*abs(e_lo)
let vos_hi_mv  = 1000*abs(e_hi)
let vos_mid_mv = 1000*abs(e_mid)
let vos_top_mv = 1000*abs(e_top)
let vos_bot_mv = 1000*abs(e_bot)
let err_max_mv = vecmax(vos_lo_mv)
if vos_hi_mv > err_max_mv
  let err_max_mv = vos_hi_mv
end
if vos_mid_mv > err_max_mv
  let err_max_mv = vos_mid_mv
end
if vos_top_mv > err_max_mv
  let err_max_mv = vos_top_mv
end
if vos_bot_mv > err_max_mv
  let err_max_mv = vos_bot_mv
end
let done_us = 1e6*done_at

* error over the whole input range, trimmed
* The input ramps from 0.06 V to VDD-0.06 V in 15 us and back. The mean of
* the error on the way up and on the way down at the same input cancels the
* loop's lag, which is near 1 mV at this rate.
let ramp_start = 172u
let ramp_time = 15u
let ramp_low = 0.06
let ramp_rate = (vdd_level - 2*ramp_low)/ramp_time
let level = 0.1
let xover_min = 1
let xover_max = -1
let xover_min_at = 0
let xover_max_at = 0
let xover_lag = 0
let xover_points = 0
while level le vdd_level - 0.1 + 1e-6
  let t_up = ramp_start + (level - ramp_low)/ramp_rate
  let t_down = ramp_start + ramp_time + (vdd_level - ramp_low - level)/ramp_rate
  let e_up = 10
  let e_down = 10
  meas tran e_up find err at=$&t_up
  meas tran e_down find err at=$&t_down
  if abs(e_up) gt 1
    echo "error: no ramp error at $&level V"
    let xover_points = -1000
  end
  let e_static = (e_up + e_down)/2
  let e_lag = abs(e_up - e_down)/2
  let e_static_mv = 1000*e_static
  echo "crossover vcm=$&level err_mv=$&e_static_mv"
  if e_static lt xover_min
    let xover_min = e_static
    let xover_min_at = level
  end
  if e_static gt xover_max
    let xover_max = e_static
    let xover_max_at = level
  end
  if e_lag gt xover_lag
    let xover_lag = e_lag
  end
  let xover_points = xover_points + 1
  let level = level + 0.05
end
let crossover_span_mv = 1000*(xover_max - xover_min)
let crossover_lag_mv = 1000*xover_lag

echo "vos_untrimmed_lo_mv = $&vos_untrimmed_lo_mv"
echo "vos_untrimmed_hi_mv = $&vos_untrimmed_hi_mv"
echo "vos_lo_mv = $&vos_lo_mv"
let e_lo_signed_mv = 1000*e_lo
let e_hi_signed_mv = 1000*e_hi
echo "e_lo_signed_mv = $&e_lo_signed_mv"
echo "e_hi_signed_mv = $&e_hi_signed_mv"
echo "vos_hi_mv = $&vos_hi_mv"
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_top_mv = $&vos_top_mv"
echo "vos_bot_mv = $&vos_bot_mv"
echo "err_max_mv = $&err_max_mv"
echo "code_p = $&code_p"
echo "code_n = $&code_n"
echo "done_us = $&done_us"
echo "crossover_span_mv = $&crossover_span_mv"
echo "crossover_min_at = $&xover_min_at"
echo "crossover_max_at = $&xover_max_at"
echo "crossover_lag_mv = $&crossover_lag_mv"
echo "crossover_points = $&xover_points"
.endc
