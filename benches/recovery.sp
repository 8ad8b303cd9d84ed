Fanrail follower recovery from inputs beyond either rail
*------------------------------------------------------------------
* recovery.sp   Overload recovery to mid-supply
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc
.include benches/common/sar_network.inc

* input through 1 kOhm with 1 ns edges, follower loop closed
* 0.3 V below VSSA from 0.2 us, mid-supply at 1.2 us; 0.3 V above VDDA from
* 2.4 us, mid-supply at 3.4 us
Vin  in_src 0 pwl(0 {vdd/2} 0.2u {vdd/2} 0.201u -0.3 1.2u -0.3 1.201u {vdd/2}
+ 2.4u {vdd/2} 2.401u {vdd+0.3} 3.4u {vdd+0.3} 3.401u {vdd/2})
Rin  in_src inp 1k
Rfb  out    inn 1

* sampling switch closed throughout
Vsaron  sar_on_src  0 {vdd}
Vsaroff sar_off_src 0 0

.csparam vmid={vdd/2}

.control
set num_threads=1
save v(out) v(in_src) v(xdut.gp) v(xdut.gn)
tran 0.1n 4.6u 0 0.25n

* from below VSSA
meas tran out_held_low avg v(out) from=1.0u to=1.2u
meas tran t_up when v(in_src)=vmid/2 rise=1 from=1.1u to=1.3u
meas tran up_final avg v(out) from=2.2u to=2.4u
let out_err = abs(v(out) - up_final)
meas tran t_up_last when out_err=1m cross=last from=1.2u to=2.4u
let recovery_low_ns = 1e9*(t_up_last - t_up)

* from above VDDA
meas tran out_held_high avg v(out) from=3.2u to=3.4u
meas tran t_down when v(in_src)=vmid*1.5 fall=1 from=3.3u to=3.5u
meas tran down_final avg v(out) from=4.4u to=4.6u
let out_err = abs(v(out) - down_final)
meas tran t_down_last when out_err=1m cross=last from=3.4u to=4.6u
let recovery_high_ns = 1e9*(t_down_last - t_down)

* gate levels held during each overload
meas tran gp_held_low avg v(xdut.gp) from=1.0u to=1.2u
meas tran gn_held_low avg v(xdut.gn) from=1.0u to=1.2u
meas tran gp_held_high avg v(xdut.gp) from=3.2u to=3.4u
meas tran gn_held_high avg v(xdut.gn) from=3.2u to=3.4u

let t_recover_ns = recovery_low_ns
if recovery_high_ns gt t_recover_ns
  let t_recover_ns = recovery_high_ns
end
echo "recovery_low_ns = $&recovery_low_ns"
echo "recovery_high_ns = $&recovery_high_ns"
echo "t_recover_ns = $&t_recover_ns"
echo "out_held_low = $&out_held_low"
echo "out_held_high = $&out_held_high"
echo "gp_held_low = $&gp_held_low"
echo "gn_held_low = $&gn_held_low"
echo "gp_held_high = $&gp_held_high"
echo "gn_held_high = $&gn_held_high"
.endc
.end
