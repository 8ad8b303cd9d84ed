Fanrail model block run: full-scale steps into the SAR sampling network
*------------------------------------------------------------------
* steps.sp   Follower steps into the ADC's switch and capacitor
*------------------------------------------------------------------
* steps.inc holds the switch and capacitor (switch_resistance,
* sample_capacitance) and the levels of each step (start_K, end_K), written
* by the model bench. The capacitor stays connected, so each transient's
* operating point is the settled start that the previous sample leaves.
.include header.spice
.include cells.spice
.include design/fanrail.spice
.include benches/common/supplies.inc
.include benches/common/static_pins.inc
.include benches/common/dut.inc
.include steps.inc

* 0.1 ns edge at t = 0 through the source's 1 kOhm, follower loop closed
Vin     in_src 0      pwl(0 0.1 0.1n 0.1)
Rin     in_src inp    1k
Rfb     out    inn    1

* sampling network
Rswitch out    sample {switch_resistance}
Csample sample 0      {sample_capacitance}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(sample)

foreach k 0 1 2
  let start = start_{$k}
  let end = end_{$k}
  alter @Vin[pwl] = [ 0 $&start 0.1n $&end ]
  tran 0.1n 260n 0 0.5n
  wrdata step_{$k}.txt v(out) v(sample)

* settled value at the end level
  alter @Vin[pwl] = [ 0 $&end 0.1n $&end ]
  op
  echo "final_$k = $&v(sample)"
end

echo "steps_done = 1"
.endc
.end
