Fanrail model block run: output stage gate levels at three temperatures
*------------------------------------------------------------------
* drift_levels.sp   Gate levels at the trim points, -40, 27, 105 C
*------------------------------------------------------------------
.include header.spice
.include cells.spice
.include model/grid.inc
.include model/output_bench.inc

Vdda    vdda   0      {vdd}
Vccd    vccd   0      {vccd}
Vmid    mid    0      {vdd/2}

.csparam temp_0 = 27
.csparam temp_1 = -40
.csparam temp_2 = 105

.control
set num_threads=1
save v(gpo) v(gno)
foreach j 0 1 2
  let celsius = temp_{$j}
  option temp = $&celsius
  foreach k 1 7
    let vc = vcm_{$k}
    alter Vset dc = $&vc
    op
    echo "gp_{$k}_{$j} = $&v(gpo)"
    echo "gn_{$k}_{$j} = $&v(gno)"
  end
end
echo "drift_levels_done = 1"
.endc
.end
