Fanrail quiescent current, follower at mid-supply
*------------------------------------------------------------------
* iq.sp   Supply current from a transient
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc

Vin  in_src 0 {vdd/2}
Rin  in_src inp 1k
Rfb  out inn 1

.control
set num_threads=1
save i(Vdda) i(Vccd) i(Vmid) v(out)
tran 10n 20u
let isupply = -i(Vdda) - i(Vccd)
meas tran i_avg avg isupply from=15u to=20u
meas tran i_load avg i(Vmid) from=15u to=20u
let iq_ma = 1000*i_avg
let load_ua = 1e6*i_load
echo "iq_ma = $&iq_ma"
echo "load_ua = $&load_ua"
.endc
.end
