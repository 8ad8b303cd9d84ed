Fanrail model block run: output stage and Miller branches
*------------------------------------------------------------------
* output_stage.sp   Gate levels, transimpedance and Miller branches
*------------------------------------------------------------------
.include header.spice
.include cells.spice
.include model/grid.inc
.include model/output_bench.inc

Vdda    vdda   0      {vdd}
Vccd    vccd   0      {vccd}
Vmid    mid    0      {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outo) v(gpo) v(gno) i(Vgpm) i(Vgnm)

* gate levels with OUT at each common-mode point
foreach k 0 1 2 3 4 5 6 7 8
  let vc = vcm_{$k}
  alter Vset dc = $&vc
  op
  echo "out_$k = $&v(outo)"
  echo "gp_$k = $&v(gpo)"
  echo "gn_$k = $&v(gno)"
end

* small-signal runs at the loop points
foreach k 0 4 8
  let vc = vcm_{$k}
  alter Vset dc = $&vc
  op
  set gp_level = "$&v(gpo)"
  set gn_level = "$&v(gno)"

* test current into GP, then into GN
  alter Iacp acmag = 1
  ac dec 10 1meg 1g
  wrdata out_p_{$k}.txt v(outo) v(gpo) v(gno)
  alter Iacp acmag = 0
  alter Iacn acmag = 1
  ac dec 10 1meg 1g
  wrdata out_n_{$k}.txt v(outo) v(gpo) v(gno)
  alter Iacn acmag = 0

* Miller branches, OUT driven
  alter Vgpm dc = $gp_level
  alter Vgnm dc = $gn_level
  let vc = vcm_{$k}
  alter Voutm dc = $&vc
  alter Voutm acmag = 1
  ac dec 10 1meg 1g
  wrdata miller_{$k}.txt i(Vgpm) i(Vgnm)
  alter Voutm acmag = 0
end
echo "output_stage_done = 1"
.endc
.end
