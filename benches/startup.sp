Fanrail start-up from supply and reference ramps
*------------------------------------------------------------------
* startup.sp   Supplies and IREF ramped from zero in 1 us
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* ramped supplies and reference
Vdda  vdda 0 pwl(0 0 1u {vdd})
Vccd  vccd 0 pwl(0 0 1u {vccd})
Iref  vdda iref pwl(0 0 1u 10u)
Riref vdda iref 10meg

* load to mid-supply of the ramped rail
Vmid  mid 0 pwl(0 0 1u {vdd/2})
Rload out mid 10k
Cload out 0 5p

* follower at mid-supply
Vin   in_src 0 pwl(0 0 1u {vdd/2})
Rin   in_src inp 1k
Rfb   out inn 1

.control
set num_threads=1
save v(out) v(inp) v(in_src)
tran 5n 30u 0 20n uic
let err = abs(v(out) - v(in_src))
meas tran t_last when err=1m fall=last
meas tran err_end avg err from=28u to=30u
let t_start_us = 1e6*t_last
let err_end_mv = 1000*err_end

* a follower still outside 1 mV at the end never started
if err_end_mv >= 1
  echo "note: output still $&err_end_mv mV from its input at 30 us"
  let t_start_us = 1000
end
echo "t_start_us = $&t_start_us"
echo "err_end_mv = $&err_end_mv"
.endc
.end
