Fanrail follower loop gain at the model's three common modes
*------------------------------------------------------------------
* loop.sp   Transistor loop gain by double injection, three points
*------------------------------------------------------------------
* The same break, source impedance and load as benches/cmsweep.sp, at
* 0.1 V, mid-supply and VDD - 0.1 V only.
.include header.spice
.include cells.spice
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc
.include model/grid.inc

Vin    in_src 0 dc {vdd/2}
Rin    in_src inp 1k

* voltage injection, v(inn) - v(out)
Vinjv  inn out dc 0 ac 1

* current injection into the INN side of a second follower
Rinb   in_src inpb 1k
Vinji  innb outb dc 0
Iinji  0 innb dc 0 ac 1
Irefb  vdda irefb 10u
Rrefb  vdda irefb 10meg
Rloadb outb mid 10k
Cloadb outb 0 5p
Xdutb vdda 0 vccd inpb innb outb irefb test park tp0 tp1 tp2 tp3 tp4 tp5
+     tn0 tn1 tn2 tn3 tn4 tn5 cmpb fanrail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inn) i(Vinji)
foreach k 0 4 8
  let vc = vcm_{$k}
  alter Vin dc = $&vc
  ac dec 16 1meg 1g
  wrdata loop_{$k}.txt v(out) v(inn) i(Vinji)
end
echo "loop_done = 1"
.endc
.end
