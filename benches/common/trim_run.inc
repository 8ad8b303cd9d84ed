*------------------------------------------------------------------
* trim_run.inc   Logic, test bus, trim search and follower checks
*------------------------------------------------------------------
* reset, then start after the untrimmed checks
Vrstn  rstn_src  0 pwl(0 0 1u 0 1.002u {vccd})
Vstart start_src 0 pwl(0 0 10.5u 0 10.502u {vccd} 11u {vccd} 11.002u 0)

* follower input: untrimmed checks, then the trimmed levels
Vfollow follow_src 0 pwl(0 0.3 5u 0.3 5.05u {vdd-0.3} 10u {vdd-0.3} 10.05u 0.3
+ 155u 0.3 155.05u {vdd/2} 159u {vdd/2} 159.05u {vdd-0.3} 163u {vdd-0.3} 163.05u {vdd-0.1}
+ 167u {vdd-0.1} 167.05u 0.1)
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

.control
set num_threads=1
save v(out) v(follow) v(done) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(test) v(cmp)
* step limit of 50 ns: the levels are read as averages over 2 us windows
tran 10n 171u 0 50n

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
.endc
