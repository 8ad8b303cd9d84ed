Fanrail model block run: trimmed offset at -40, 27 and 105 C
*------------------------------------------------------------------
* drift.sp   Core and trim DACs at the trim points, three temperatures
*------------------------------------------------------------------
* trim.inc holds the input offset (vos_in), the codes found at 27 C
* (code_p, code_n) and the gate levels of drift_levels.sp (gp_K_J, gn_K_J,
* J the index of temp_J), all written by the model bench.
.include header.spice
.include cells.spice
.include model/grid.inc
.include trim.inc
.include model/core_bench.inc
.options sparse

Vdda    vdda   0      {vdd}
Vccd    vccd   0      {vccd}

.csparam vhigh  = {vccd}
.csparam temp_0 = 27
.csparam temp_1 = -40
.csparam temp_2 = 105

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vgp) i(Vgn)

* codes and input offset
alter Vos dc = $&vos_in
let code = code_p
foreach bit Vbp0 Vbp1 Vbp2 Vbp3 Vbp4 Vbp5
  let level = vhigh*(code - 2*floor(code/2))
  alter $bit dc = $&level
  let code = floor(code/2)
end
let code = code_n
foreach bit Vbn0 Vbn1 Vbn2 Vbn3 Vbn4 Vbn5
  let level = vhigh*(code - 2*floor(code/2))
  alter $bit dc = $&level
  let code = floor(code/2)
end

foreach j 0 1 2
  let celsius = temp_{$j}
  option temp = $&celsius
  foreach k 1 7
    let vc = vcm_{$k}
    let gp_level = gp_{$k}_{$j}
    let gn_level = gn_{$k}_{$j}
    alter Vcm dc = $&vc
    alter Vgp dc = $&gp_level
    alter Vgn dc = $&gn_level
    dc Vdn -0.5m 0.5m 1m
    wrdata drift_{$k}_{$j}.txt i(Vgp) i(Vgn)
  end
end
echo "drift_done = 1"
.endc
.end
