Fanrail model block run: core transconductance, offset, trim step and noise
*------------------------------------------------------------------
* core.sp   Core and trim DACs over the common-mode points
*------------------------------------------------------------------
* levels.inc holds the gate levels that output_stage.sp found at each point
* (gp_K, gn_K), written by the model bench between the two runs.
.include header.spice
.include cells.spice
.include model/grid.inc
.include levels.inc
.include model/core_bench.inc
.options sparse

Vdda    vdda   0      {vdd}
Vccd    vccd   0      {vccd}

.csparam vhigh = {vccd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vgp) i(Vgn) i(Visp) i(Visn)

*------------------------------------------------------------------
* Operating point and low-frequency gm at every point
*------------------------------------------------------------------
foreach k 0 1 2 3 4 5 6 7 8
  let vc = vcm_{$k}
  let gp_level = gp_{$k}
  let gn_level = gn_{$k}
  alter Vcm dc = $&vc
  alter Vgp dc = $&gp_level
  alter Vgn dc = $&gn_level
  op
  echo "igp_$k = $&i(Vgp)"
  echo "ign_$k = $&i(Vgn)"
  echo "isp_$k = $&i(Visp)"
  echo "isn_$k = $&i(Visn)"
  alter Vdn acmag = 1
  ac lin 1 1k 1k
  wrdata core_gm_{$k}.txt i(Vgp) i(Vgn)
  alter Vdn acmag = 0
end

*------------------------------------------------------------------
* Loop points: gm against frequency, output conductance, noise
*------------------------------------------------------------------
foreach k 0 4 8
  let vc = vcm_{$k}
  let gp_level = gp_{$k}
  let gn_level = gn_{$k}
  alter Vcm dc = $&vc
  alter Vgp dc = $&gp_level
  alter Vgn dc = $&gn_level

  alter Vdn acmag = 1
  ac dec 10 1meg 1g
  wrdata core_ac_{$k}.txt i(Vgp) i(Vgn)
* The save list would leave .noise with nothing to record, so it is cleared
* for the noise run and set again after it.
  delete all
  noise v(iout) Vdn dec 5 1 1g
  setplot previous
  wrdata noise_{$k}.txt inoise_spectrum
  save i(Vgp) i(Vgn) i(Visp) i(Visn)
  alter Vdn acmag = 0

* both gates moved together, as the floating pair moves them
  alter Vgp acmag = 1
  alter Vgn acmag = 1
  ac lin 1 1k 1k
  wrdata core_y_{$k}.txt i(Vgp) i(Vgn)
  alter Vgp acmag = 0
  alter Vgn acmag = 0
end

*------------------------------------------------------------------
* Trim steps: P DAC at code 63 and 0 at point 1, N DAC at point 7
*------------------------------------------------------------------
let vc = vcm_1
let gp_level = gp_1
let gn_level = gn_1
alter Vcm dc = $&vc
alter Vgp dc = $&gp_level
alter Vgn dc = $&gn_level
foreach bit Vbp0 Vbp1 Vbp2 Vbp3 Vbp4 Vbp5
  alter $bit dc = $&vhigh
end
op
echo "igp_p63 = $&i(Vgp)"
echo "ign_p63 = $&i(Vgn)"
foreach bit Vbp0 Vbp1 Vbp2 Vbp3 Vbp4 Vbp5
  alter $bit dc = 0
end
op
echo "igp_p0 = $&i(Vgp)"
echo "ign_p0 = $&i(Vgn)"
alter Vbp5 dc = $&vhigh

let vc = vcm_7
let gp_level = gp_7
let gn_level = gn_7
alter Vcm dc = $&vc
alter Vgp dc = $&gp_level
alter Vgn dc = $&gn_level
foreach bit Vbn0 Vbn1 Vbn2 Vbn3 Vbn4 Vbn5
  alter $bit dc = $&vhigh
end
op
echo "igp_n63 = $&i(Vgp)"
echo "ign_n63 = $&i(Vgn)"
foreach bit Vbn0 Vbn1 Vbn2 Vbn3 Vbn4 Vbn5
  alter $bit dc = 0
end
op
echo "igp_n0 = $&i(Vgp)"
echo "ign_n0 = $&i(Vgn)"
alter Vbn5 dc = $&vhigh

echo "core_done = 1"
.endc
.end
