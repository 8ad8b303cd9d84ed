Fanrail follower step 1.0 V to 2.3 V, settling to 1 mV
*------------------------------------------------------------------
* settle.sp   Follower large-step settling time
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* 1 ns edge through 1 kOhm, follower loop closed
Vin  in_src 0 pwl(0 1.0 50n 1.0 51n 2.3)
Rin  in_src inp 1k
Rfb  out inn 1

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
.endc
.end
