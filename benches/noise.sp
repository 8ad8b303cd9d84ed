Fanrail input-referred noise density, follower at mid-supply
*------------------------------------------------------------------
* noise.sp   Input voltage noise at 100 kHz from .noise
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc

* source impedance kept for the operating point, its own noise left out
Vin  in_src 0 dc {vdd/2} ac 1
Rin  in_src inp 1k noisy=0
Rfb  out inn 1 noisy=0

.control
set num_threads=1
noise v(out) Vin lin 1 100k 100k 1
setplot noise1
let en_out_nv = 1e9*onoise_spectrum
echo "en_out_100k_nv = $&en_out_nv"

* every device's share, for tools/noise_split.py
print all > noise_all.txt

* density from 1 kHz to 100 MHz for the datasheet's curve
noise v(out) Vin dec 10 1k 100meg
setplot previous
wrdata noise_density.txt onoise_spectrum
.endc
.end
