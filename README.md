# Fanrail

Fanrail is a trimmed rail-to-rail input and output buffer amplifier for an SKY130 microcontroller. It drives the SAR ADC and the comparator inputs and also serves as a user op-amp pin, holding at least 20 MHz of unity-gain frequency into 5 pF at every corner and common mode. Its complementary input stage uses a level-shift constant-gm technique (a diode-connected nfet_01v8_lvt in its own deep n-well in the NMOS tail delays the NMOS pair's turn-on), and a copy of the NMOS pair's sense current is fed into the PMOS tail's diode, so the PMOS tail falls as the NMOS pair turns on and the total input gm stays within about 1.3 of its lowest value over the common mode. A small successive-approximation logic trims the offset of each input pair itself. The input stage and folded cascode (fanrail_core) are drawn and extracted.

## 1 Block diagram

```
            IREF                 TESTH, PARKH (and complements)
              |                    +--------------------------+
        +-----v------+  bias       |                          |
        |fanrail_bias|--------+    |                          |
        +------------+        |    |                          |
                        +-----v----v----+  GP, GN  +----------v--+
  INP, INN ------------>| fanrail_core  |--------->| fanrail_out |-----+---> OUT
                        | pairs, lvt,   |<---------| AB bias,    |     |
                        | fold, sense   |  Miller  | push-pull   |     |
                        +--^-----^--+---+          +-------------+     |
                    FOLDL, |     |  | ISP, ISN                         |
                    FOLDR  |     |  |                                 |
                     +-----+--+ +-+-v------+     +-------------+       |
                     |trimdac | | trimdac  |     | fanrail_lvl |<------+
                     |   P    | |    N     |     | OUT -> CMP  |
                     +----^---+ +----^-----+     | TEST, PARK  |
                          |TRIMP     |TRIMN      +--^-------+--+
                     +----+----------+------------+--+    |CMP
                     | fanrail_trim (SystemVerilog) |<----+
                     +------------------------------+
```

Every analog block is a hand-written SPICE subcircuit of SKY130 devices under `design/`, tied together by `design/fanrail.spice`. The trim logic is `rtl/fanrail_trim.sv`; in the benches it runs in ngspice through d_cosim (Icarus Verilog), behind sky130_fd_sc_hd buffers on VCCD.

## 2 Results

The table below gives each row of the specification with its worst figure over the corners that the row binds. The figures come from `signoff run signoff/fanrail.toml` in the clean-clone CI run of section 6, at the locked corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 105 C). Every row simulates fanrail_core as extracted from its layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. Rows with samples ran 20 fixed-seed mismatch instances at tt. signoff's own table labels these rows "on the schematic", because the configuration is of kind models, but its netlists (`build/signoff/fanrail/spec/*/*/cells.spice`) hold Magic's extracted core. Every row of the specification is met. The run ended `SIGNOFF OPEN fanrail`, because one of the project's own rows below, crossover_span, is not met; it is listed with its reason in `signoff/pending`, and only SIGNOFF PASS is signed off. The same figures, with minimum, typical and maximum, are in the datasheet (`doc/datasheet.rst`).

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| dc_gain | gain.dc_gain_db | at least 70 dB | 78.4 dB | ff_hot | extracted core |
| ugf_min | cmsweep.ugf_min_mhz | at least 20 MHz | 21.3 MHz | ss_hot | extracted core |
| phase_margin | cmsweep.pm_min_deg | at least 55 deg | 58.1 deg | ff_cold | extracted core |
| ugf_spread | cmsweep.ugf_ratio | at most 2.5 | 1.43 | ff_hot | extracted core |
| settling | settle.t_1mv_ns | at most 150 ns | 60.9 ns | ss_hot | extracted core |
| offset_trimmed_lo | trim.vos_lo_mv | at most 0.5 mV | 0.19 mV | tt sample 13 | extracted core |
| offset_trimmed_hi | trim.vos_hi_mv | at most 0.5 mV | 0.19 mV | tt sample 5 | extracted core |
| offset_untrimmed_lo | trim.vos_untrimmed_lo_mv (sigma) | recorded | 1.45 mV | tt, sigma of 20 samples | extracted core |
| offset_untrimmed_hi | trim.vos_untrimmed_hi_mv (sigma) | recorded | 1.63 mV | tt, sigma of 20 samples | extracted core |
| quiescent | iq.iq_ma | at most 1.7 mA | 1.17 mA | tt | extracted core |
| noise (stretch) | noise.en_100k_nv | at most 20 nV/rtHz | 24.8 nV/rtHz, not met (17.0 to 24.8 over the corners, 21.8 at tt) | ff_hot | extracted core |
| drift (stretch) | model.drift_uv_per_c | at most 5 uV/C | 19.7 uV/C, not met | tt | model, block runs on the extracted core |
| function_tt | whole.err_max_mv | at most 1.0 mV | 0.142 mV | tt | extracted core |
| function | whole.err_max_mv | at most 2.0 mV | 0.30 mV | ss_hot | extracted core |
| startup | startup.t_start_us | at most 10 us | 1.01 us | ff_hot | extracted core |
| model_ugf | model.ugf_err_pct | at most 15 % | 10.0 % | ss_cold | model against the extracted core |
| logic_bench | logic.failures | 0 | 0 | one run | logic (Icarus) |
| logic_reset | logic.unknown_after_reset | 0 | 0 | one run | logic (Icarus) |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 58.62 ns | slow and fast corners | routed logic (OpenROAD) |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.097 ns | slow and fast corners | routed logic (OpenROAD) |
| flow_violations | flow.route_violations | 0 | 0 | slow and fast corners | routed logic (OpenROAD) |

The project's own rows, from the same run, are below. They cover cases found in reviews of the plan, of the first cut and of later changes (doc/design_review.rst). phase_margin_ff_3v0 and phase_margin_ss_low_rc run the follower's sweep where the loop is fastest and the locked corners do not reach: fast devices at -40 C and 3.0 V, and slow devices at -40 C and 3.0 V with low resistors and capacitors, whose bench `cmsweep_low_rc` runs the cmsweep deck with the ss_cold header's passive files swapped (`tools/rescap_bench.py`). ugf_ff_high_rc and ugf_ff_high_rc_3v0 run the same sweep where the UGF is lowest: fast devices at 105 C with high resistors and capacitors (bench `cmsweep_high_rc`), at 3.6 V and 3.0 V. At VCM 0.1 V the output sits 0.1 V above VSSA and the output NMOS nears triode, so the output stage's gain there sets the lowest UGF. The cmsweep deck feeds exactly 10 uA into IREF; the other benches feed it from 10 uA with 10 MOhm beside it, 10.2 to 10.3 uA at the pin.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| offset_trimmed_mid (trim.vos_mid_mv) | at most 1.0 mV | 0.27 mV | tt sample 14 | extracted core |
| offset_trimmed_top (trim.vos_top_mv) | at most 1.0 mV | 0.19 mV | tt sample 16 | extracted core |
| trim_boundary (boundary.vos_lo_mv) | at most 0.15 mV | 0.035 mV | tt | extracted core |
| park_resolve (resolve.wrong_decisions) | 0 | 0 | tt | extracted core |
| gain_margin (cmsweep.gain_margin_min_db) | at least 6 dB | 7.37 dB | ss_cold | extracted core |
| phase_margin_ff_3v0 (cmsweep.pm_min_deg at ff_cold with VDDA 3.0 V, VCCD 1.62 V) | at least 55 deg | 59.0 deg | ff, -40 C, 3.0 V, VCM 2.15 V | extracted core |
| phase_margin_ss_low_rc (cmsweep_low_rc.pm_min_deg, ss_cold with low resistors and capacitors) | at least 55 deg | 56.4 deg | ss, -40 C, 3.0 V, low passives, VCM 1.45 V | extracted core |
| ugf_ff_high_rc (cmsweep_high_rc.ugf_min_mhz, ff_hot with high resistors and capacitors, 10 uA into IREF) | at least 20 MHz | 20.36 MHz | ff, 105 C, 3.6 V, high passives, VCM 0.1 V | extracted core |
| ugf_ff_high_rc_3v0 (the same at VDDA 3.0 V, VCCD 1.62 V) | at least 20 MHz | 20.34 MHz | ff, 105 C, 3.0 V, high passives, VCM 0.1 V | extracted core |
| slew_rise (step.slew_rise_v_per_us), 10 to 90 % of 0.2 V to VDDA - 0.2 V | at least 25 V/us | 31.8 V/us | ss_hot | extracted core |
| slew_fall (step.slew_fall_v_per_us), 10 to 90 % of VDDA - 0.2 V to 0.2 V. Each fall follows a rise by about 2 us. From an input held high the fall is slower: 21.7 V/us at ss_cold (step deck held high, extracted core, not a sign-off bench) | at least 25 V/us | 26.6 V/us | ss_cold | extracted core |
| fullscale_rise (step.fullscale_rise_err_mv), sampled 250 ns after the rising step | at most 0.4 mV | 0.077 mV | ss_hot | extracted core |
| fullscale_fall (step.fullscale_fall_err_mv), sampled 250 ns after the falling step | at most 0.4 mV | 0.109 mV | ff_hot | extracted core |
| settling_fall (step.t_1mv_fall_ns), 2.3 V to 1.0 V to 1 mV, about 2 us after a rise. From an input held high it takes up to 148.6 ns, at ss_cold (same deck) | at most 150 ns | 101.6 ns | ss_hot | extracted core |
| recovery (recovery.t_recover_ns), 1 us at 0.3 V beyond a rail, then mid-supply | at most 150 ns | 138.3 ns | ss_cold, from below | extracted core |
| sar_rms (model.sar_rms_lsb) | at most 0.5 LSB | 0.189 LSB | ss_hot | model, fitted to the extracted core |
| sar_worst (model.sar_worst_lsb) | at most 1 LSB | 0.707 LSB | ss_hot | model, fitted to the extracted core |
| quiescent_budget (iq.iq_ma) | at most 1.2 mA | 1.17 mA | tt | extracted core |
| crossover_span (whole.crossover_span_mv), nominal devices, 0.1 V to VDDA - 0.1 V | at most 0.5 mV | 0.558 mV, not met (0.506 at ss_hot, 0.07 to 0.14 at tt and the cold corners) | ff_hot | extracted core |
| crossover_span_samples (trim.crossover_span_mv) | recorded | 0.13 to 0.99 mV over the 20 samples | tt | extracted core |

The step, recovery and model benches drive the follower through 1 kOhm with 1 ns edges into 5 pF, 10 kOhm to mid-supply and the SAR network (2 pF of cap_mim_m3_1 through a kit switch of about 500 Ohm that closes at the input's step). Each slew row is met at every corner: rising 31.8 to 41.9 V/us and falling 26.6 to 35.9 V/us. crossover_span is limited at 105 C by the trim DAC's resolution: the in-loop trim leaves the P pair +0.25 to +0.30 mV off there, the rounding of its 0.43 to 0.45 mV step, and the N pair about -0.2 mV (three attempts in the design notes, section 3.2).

Other figures of the same run are recorded without a limit. The test-mode open-loop gain at mid-supply (gain.olgain_lo_db, gain.olgain_hi_db) is lowest at ff_hot, 76.3 and 75.3 dB, against the plan's 86 dB. 10 mV steps at twelve common modes overshoot by up to 7.5 % (ff_cold, VCM 1.8 V; 2.2 % at ss_cold, settle.small_overshoot_pct). The slowest tenth of a full-scale step runs at 9.9 V/us falling (ss_cold) and 26.1 V/us rising (ss_hot), where the pairs hand over (step.slew_fall_min_v_per_us, step.slew_rise_min_v_per_us). The recovery from above the top rail takes 98.4 to 117.8 ns and from below the bottom rail 91.4 to 138.3 ns (recovery.recovery_high_ns, recovery.recovery_low_ns). Medium steps overshoot with the slew boosts, up to +722 mV for 0.2 V to 1.5 V at ff_hot in the design review's own decks on the extracted core of an earlier revision; no bench of the project holds that case, and it is open in `signoff/pending` as dr48_boost_overshoot (design review, section 1.7). The noise figure is the sum of every device with positive noise power (tools/noise_split.py); the kit gives a fully-on nfet_g5v0d10v5 negative noise power, and the bench prints that power and each Miller switch's share beside the figure.

The follower's UGF and phase margin over the common-mode sweep are plotted below (`make datasheet` after a sign-off run; the datasheet holds the other curves).

![UGF and phase margin against input common mode](doc/cmsweep.png)

What is not met is listed, with its reason, in `signoff/pending` (crossover_span, the boosts' overshoot dr48_boost_overshoot, the fade dr13_fade, the UGF near the top rail at the sf, 105 C crossings, crossing_ugf_sf_hot, and the output stage testbench's UGF with its core stand-in, crossing_out_stand_in), as is the CI's CPU time on this machine (ci_cpu_time, section 6), and the stretch rows (noise, drift) are printed unmet.

## 3 Set-up

The machine needs ngspice 45 with d_cosim and Icarus Verilog, Magic with the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command, which runs KLayout's and Magic's DRC and netgen's LVS on the drawn core. Python 3 with numpy, scipy, pytest, matplotlib and gdstk runs the model, the sizing tables, the plots, the layout script and the tests; the Makefile creates `.venv` from `requirements.txt` on first use, so the two commands below do all the set-up on a fresh clone. The trim logic's flow needs Yosys, OpenROAD and KLayout with the OpenROAD flow scripts under `FLOW_HOME`. Every package that the specification names (numpy, scipy, pytest) was served from PyPI, so none stands in for another; matplotlib draws the plots.

```
make typical    # builds the trim logic and the core's layout, then runs every bench at tt
make check      # runs the tests, draws the core, then `signoff run` on each configuration in signoff/
```

`make typical` prints each bench's figures at tt with nominal devices (the model, the logic bench and the flow included). It runs its fourteen benches side by side through `signoff sim -j` on every core (`JOBS=N` sets another count) and ends with one table of the typical figures against their limits; on an earlier revision, on an otherwise idle 8-core machine with the core already drawn, it took 2 minutes 13 seconds of wall time and 11 core-minutes of CPU. `make check` prints the verdict of `signoff run signoff/fanrail.toml` (every row of the specification, with the core extracted) and then of `signoff run signoff/fanrail_core.toml` (the drawn core: DRC, LVS and its gm row). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the pending list, `signoff/pending`, which CI prints. `make tables` writes the gm/ID tables that the size comments cite (to `build/gmid/`). `make crossings` runs the block testbenches at the crossings of process, supply, temperature and passives that the locked corners leave out, and the follower's cmsweep at the sf and fs ones, outside CI (results in section 2 of the design review).

## 4 Trim procedure

In production the part is reset at 27 C and VDDA 3.3 V, `start` is pulsed and the logic runs its search in test mode: the chip's test bus shorts INP and INN to one source and opens the follower loop, TEST opens the Miller branches and switches on the comparator translator and the DACs' half-step cells. The P pair is trimmed at 0.3 V and the N pair at VDDA - 0.3 V, MSB first, one decision every 10 us (100 cycles of 10 MHz) with PARK high for the first 1 us. After 14 decisions (140 us) `done` rises, TEST, PARK and `cm_hi` fall and `trim_p`, `trim_n` hold the found codes until reset, so the trimmed follower can be measured before the codes are fused. After a reset with no search the logic drives the fused codes. The datasheet (section 8) gives the test-bus settings, the decision table, the fuse map and the check after fusing.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top level, and the generator of the DAC netlist |
| `layout/` | Magic device cells and the gdstk drawing script of fanrail_core, and its picture |
| `rtl/` | trim logic (SystemVerilog) |
| `benches/` | sign-off benches, one a row family; `benches/blocks/` holds the block testbenches and `benches/logic/` the trim logic's testbench and reset test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | corner header, gm/ID tables, plots, noise split, mismatch runs, crossing runs, a bench deck with the corner's passives swapped |
| `flow/` | OpenROAD flow settings, constraints and script of the trim logic |
| `model/` | error and noise model of the follower, its block-run decks and its sign-off bench |
| `tests/` | pytest tests of the project's own measurement code; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design notes, plots |

## 6 Continuous integration

`.ci/run` installs the system packages that it uses where they are missing, checks that ngspice, Icarus Verilog, Magic, Yosys, OpenROAD, KLayout, `signoff`, the SKY130 kit and the OpenROAD flow scripts are present, prints `signoff/pending` and calls `make check`, which creates `.venv` from `requirements.txt`, runs the tests, draws the core and runs `signoff run` on both configurations. It passes with an empty HOME and prints its own CPU time (user and system, with its children) and wall time at the end.

Two runs on clean clones of this revision, commit f1c5b23 and commit 2ebfc52 (which differ only in this section and `signoff/pending`), beside the locked limits, with an empty HOME, with nothing else running on the 8-core machine, each ended `SIGNOFF OPEN fanrail` (every row of the specification met; the project's row crossover_span not met and listed in `signoff/pending`) and `SIGNOFF PASS fanrail_core`, with every planted fault caught and the same figures. The first took 1653 s of wall time and 9704 s (162 core-minutes) of CPU, over the 150 core-minutes of CPU; the second took 1466 s and 7935 s (132 core-minutes). A third run, on commit f4e0098 (this section's previous text), took 1525 s and 8835 s (147 core-minutes) with the same verdicts and figures. All are within the specification's 60 minutes of wall time and over its 30-minute aim. Because one of the runs missed the CPU budget, it is listed in `signoff/pending` as ci_cpu_time. The same benches took 968 s and 86 core-minutes in the CI run of commit 7b652c9 on another machine of the same kind; here the trim, cmsweep and step benches, whose times that run recorded, ran 1.2 to 2.2 times as long a run, the trim deck of the earlier circuit and of this one took the same 120 s side by side here, and the CPU time of one deck moved by up to a third between repeats. This revision adds two cmsweep runs (ugf_ff_high_rc and ugf_ff_high_rc_3v0), about 7 to 8 core-minutes. The CPU time grows with the machine's load: one cmsweep deck took 121 s of CPU with two copies at once, 138 s with four and 155 s with eight. The three slowest benches are below, as the time of one run with eight runs at once in the first and the second run, taken from the times of each run folder's deck and log.

| Bench | Runs | Time a run | Core-minutes |
|---|---|---|---|
| trim (in-loop trim search, 171 us) | 20 samples at tt | 173 s, 123 s | 58, 41 |
| cmsweep, cmsweep_low_rc and cmsweep_high_rc (57 to 69 points, two followers) | 5 corners, ff_cold at 3.0 V, ss_cold with low passives, ff_hot with high passives at 3.6 and 3.0 V | 214 s, 181 s | 32, 27 |
| whole (in-loop trim, then the follower error over the input range) | 5 corners | 160 s, 126 s | 13, 11 |

The trim deck's clock is a sine source through 1 kOhm into the logic's bridge; a pulse clock's breakpoints held the time step near 5 ns and the same CI took 167 core-minutes (design notes, section 2.3).

## 7 Core layout

fanrail_core is drawn from SKY130 device cells written by Magic's kit generators, one cell for each distinct unit, and a gdstk script places, wires and labels them (`layout/core_cells.tcl`, `layout/draw_core.py`). Every W, L, nf, m and terminal is read from `design/fanrail_core.spice` when the core is built, and the script holds only the floorplan, so `make layout` redraws the core after a resize. The build stops on a device that the floorplan does not place, and it notes any unit whose finger width differs from the netlist's. `make layout-png` writes the picture below.

Every unit carries its own guard ring. The source, drain, gate pads and ring of a unit are strapped in metal 2. Each net drops in metal 3 to a metal-2 bus in the channel below its row, and nets that leave a row run on metal-3 spines along the left edge. Ports are labelled on their spine, or on their bus where the net stays within one row. Each deep n-well ring is tied to VDDA, and XMRS2 and XMREP sit in their own n-wells at RSTACK and NREP.

The rows are listed below from the VDDA side down. A and B are the two halves of an input pair, a and b its sense devices, and D a dummy with every terminal on the pair's common source.

| Row | Devices | Order |
|---|---|---|
| 1 Folding sources | XMPL, XMPR, XMKL, XMKR | L R R L R L R L L R, then KL KR KR KL |
| 2 Top cascodes and PMOS mirrors | XMPCL, XMPCR, replica, sense and steal mirrors, the SENSEN clamp XMSD | CL CR CR CL, then mirror halves side by side |
| 3 Slew boost limits | the cross boosts' limits XMXLR (14 units) and XMXLL (14 units), their switches XMXSR and XMXSL, the limit diode XMXB with its test-mode switches | XMXLR split 7 and 7 around the rest, XMXLL in the middle |
| 4 Slew boost outputs | the P side falling boost's switch XMBSR, limit XMBLR, test-mode switch XMBTR and bleed XMBKR, its second switch XMDS and DN's load XMDR, its diode XMBDR and output XMBOR (16 units) | single devices, then XMBOR split around XMBDR |
| 5 PMOS tail | XMPT, XMPTD | one unit for each copy of XMPT, half on each side of XMPTD |
| 6 PMOS pair, n-well at CSP | XMP1, XMP2, XMPS1, XMPS2 | D A B B A a b b a A B B A D |
| 7 NMOS pair, level shift, follower | XMN1, XMN2, XMNS1, XMNS2 in one deep n-well at CSN; XML in its own at TN; XMSF in its own at SGATE | D A B B A a b b a A B B A D |
| 8 NMOS tail | XMNT, XMNTD | as row 5 |
| 9 Bottom cascodes, mirrors, NBIAS units, rising boost | XMNCL, XMNCR, XMNL, XMNR, XMQA, XMQB, NBIAS units, the falling boost's trigger XMDC, the rising boost's mirror XMXD and XMXO and the interlock XMXI (6 units each) | CL CR CR CL, L R R L, A B B A, single devices, then XMXO, XMXD and XMXI in groups of six |

![Layout of fanrail_core](doc/core_layout.png)

The figures below come from `signoff run signoff/fanrail_core.toml` in the CI run of section 6, on the extracted core, with the bias block, output stage and trim DACs as schematics.

| Figure | Value |
|---|---|
| Area | 97,291 um2 (262.7 x 370.4 um) |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | match |
| core_gm_spread (at most 2.5) | 1.237 tt, 1.379 ss_cold, 1.219 ss_hot, 1.346 ff_cold, 1.203 ff_hot |
| Planted layout fault (body vias left out) | caught by LVS |

Antenna and density rules were not run, and wire resistance is not extracted. The sense devices are drawn with fingers of half the netlist's width, so that each can be split across the common centroid. The matching is in one dimension only, within each row, and the wiring is not symmetric.

## 8 Offset, trim range and mismatch

`make mismatch` (outside CI) runs 200 fixed-seed mismatch samples of the untrimmed follower at tt, codes at mid-scale, each from a 12 us transient, and the DAC's range at three corners with nominal devices. The run below is on the schematic of this revision (the core's netlist without wire loads), 3 minutes 1 second on four workers.

| Input | Mean | Sigma | Worst | Inside the DAC's reach |
|---|---|---|---|---|
| 0.3 V (P pair) | -0.23 mV | 1.34 mV | -4.44 mV | 100 % |
| 1.65 V (both corrections) | 0.19 mV | 1.30 mV | -4.17 mV | 100 % |
| 3.0 V (N pair) | 0.21 mV | 1.29 mV | -4.11 mV | 100 % |

The DAC's range, code 0 to code 63, is referred to the input below, with half of it over the tt sigma at that trim point. The step at the P trim point at tt is 0.32 mV.

| Corner | P range at 0.3 V | N range at VDD - 0.3 V | P in sigma | N in sigma |
|---|---|---|---|---|
| tt | 20.11 mV | 15.24 mV | 7.51 | 5.90 |
| ss_cold | 14.55 mV | 11.51 mV | 5.43 | 4.45 |
| ff_hot | 28.13 mV | 19.39 mV | 10.50 | 7.50 |

The follower offset's sensitivity to each device's threshold at tt, run on the schematic of an earlier revision (make-up sources at five sense units), puts the summing stage (folding sources, bottom mirror, make-up sources, cascodes) at 0.76 mV sigma referred to the P pair and 0.70 mV referred to the N pair, over the 0.4 mV goal; it was not run again. The bottom mirror dominates, and a larger one costs phase margin (design notes, section 2.2). Where both pairs conduct, each DAC's correction falls with its own pair's share of the gm, so the summing stage is no longer corrected twice at mid-supply (offset_trimmed_mid in section 2).

## 9 Crossing runs and planted faults

`make crossings` (outside CI) runs every block testbench at the crossings of process, supply, temperature and passives that the locked corners leave out, and the follower's loop gain at the sf and fs crossings. The tables are in section 2 of the design review. Every cmsweep crossing meets phase_margin and ugf_spread, and all but two meet ugf_min: at sf, 105 C the UGF falls to 16.66 MHz (3.0 V, VCM 2.9 V) and 15.78 MHz (3.6 V, VCM 3.5 V) in the last 50 mV below the top of the input range, where the N sense pair nears triode; the lowest phase margin is 61.7 degrees at sf, -40 C, 3.6 V, VCM 3.35 V (`make crossings` on this revision: extracted core, decks of the locked corner of the same supply with the crossing's models, 10 uA into IREF). The sf, 105 C case is open in `signoff/pending` as crossing_ugf_sf_hot after three attempts, each of which cost the fade at fs, 105 C or the recovery row at ss_cold (design notes, section 3.5). Fast devices at 105 C with high passives are not a crossing of `make crossings`; the rows ugf_ff_high_rc and ugf_ff_high_rc_3v0 hold them in every sign-off run. The output stage testbench, whose core stand-in has a fixed 0.8 mS, reads 19.9 MHz at ss, -40 C, 3.6 V and 19.8 MHz at tt with high passives, under ugf_min's 20 MHz; that case is listed in `signoff/pending` as crossing_out_stand_in. The whole amplifier's resolve bench made no wrong decision at the locked corners or at any crossing on an earlier revision, before the slew boosts; it was not rerun at the crossings. The fade of the N correction at the P trim point (dr13_fade) is open and listed in `signoff/pending`: 0.59 mV at fs, 105 C on this revision (fade testbench, schematic). A design review found two trim-range cases at the hot sf and fs crossings: the P range at 0.1 V at fs, 105 C was mended (DR-28), and the N range near the top at sf, 105 C was accepted because it stays within the function row (DR-29).

Five faults are planted, each a patch applied by signoff to a copy of the project, and every one was caught in the CI run of section 6:

| Fault | Patch | Caught by |
|---|---|---|
| fault_circuit | the class-AB stack's NMOS replica entered as W=4.75 in place of W=47.5 | quiescent, 3.48 mA at tt |
| fault_circuit_model | the top level's GP wire load entered as 20p in place of 20f, which the model's block runs do not include | model_ugf, 24.4 to 26.3 % over the five corners |
| fault_layout | the body vias left out where the body is the source (signoff/fanrail_core.toml) | LVS |
| fault_logic | the N search's bit index in rtl/fanrail_trim.sv counted up from the LSB in place of down from the MSB | logic_bench, 1089 failures |
| fault_slew | the gate of the falling slew boost's limit XMBLR wired to VSSA in place of NBIAS (the core is redrawn from the patched netlist) | slew_fall, 8.7 V/us at ss_cold (8.7 to 16.8 over the five corners) |

## 10 Error and noise model

`model/fanrail_model.py` is the follower's small-signal model: the core's gm against common mode with its split between GP and GN and the poles of the source and the folding nodes, the output stage as a three-node circuit with both Miller branches (Cc, Rz and the switches), the class-AB pair, the output devices and the load. It also holds the offset before and after trim, with each DAC's correction following its own pair's sense current, and the input noise density from `.noise`. The sign-off bench `model` runs its own block simulations at the corner through the sign-off header and netlist (core gm and output conductance at nine common modes, the output stage's gain and poles, trim-point operating points, `.noise`), fits the model, and compares its UGF with a three-point double-injection run of the transistors at 0.1 V, mid-supply and VDD - 0.1 V. At tt it also trims a part that carries 4.14 mV (3 sigma of the 200-seed spread of an earlier revision) at 27 C and takes the offsets at -40 C and 105 C with those codes (drift). `model/sar.py` runs a 12-bit, 1 MS/s SAR ADC (2 pF through 500 Ohm, 250 ns acquisition) over one million random full-scale samples from a fixed seed, driven through the follower, with settling from the previous sample, the sampled noise, the trimmed offset and its shift with common mode.

## 11 Trim logic: bench, reset test and flow

The logic bench (`benches/logic/`, command bench `logic`) runs fanrail_trim in Icarus against a behavioural amplifier and comparator with a signed offset for each pair, and compares every output with a reference model of the search in the middle of every clock cycle. Its cases are 400 fixed-seed offsets, a null 0.01 step below and above every code boundary of both pairs, the range ends and beyond, reset and start during a search, and the fused codes after a reset with no search (design review, section 1.2). The reset test drives reset with every input unknown, then random, and counts outputs that are X or Z after reset.

`flow/run_flow.sh` (command bench `flow`, or `make flow`) runs the stock OpenROAD flow under `$FLOW_HOME` on the logic for sky130hd at 10 MHz. Synthesis maps to the typical Liberty and every later step times and repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners together, with a 5 % derate on early and late paths. Slack is read from a per-corner report written after the final parasitics are loaded, and the routing violations from the detailed router's last pass. Hold includes the removal check of the asynchronous reset, and setup includes recovery. The flow writes only under `build/flow`.

The figures of the model bench in the CI run of section 6 are below, at tt and as the worst over the five corners.

| Figure | tt | Worst | Where |
|---|---|---|---|
| model_ugf (largest UGF error of the three points) | 1.4 % | 10.0 % | ss_cold |
| drift (stretch, 4.14 mV trimmed at 27 C) | 19.7 uV/C, not met | | tt only |
| SAR sampling error, rms (sar_rms) | 0.111 LSB | 0.189 LSB | ss_hot |
| SAR sampling error, worst of one million samples (sar_worst) | 0.53 LSB | 0.71 LSB | ss_hot |
| Model's full-scale fall at the sample against the transistors' (step bench) | 0.83 LSB apart | 0.83 LSB apart | tt |

The drift misses its stretch limit because each DAC's correction follows its pair's sense current over the pair's gm, which grows with absolute temperature in weak inversion: a 4 mV correction alone moves by about 13 uV/C. With the slew boosts the follower slews a full-scale step at 22.7 to 36.0 V/us falling and 32.3 to 41.7 V/us rising into the SAR network (model bench), and the worst sample of the record is the sampled noise and the trimmed offset's shift with common mode, not settling (at most 0.002 LSB of settling error with the trim codes at mid-scale). On a trimmed part, a fall from above the pairs' crossover into the P pair's range is not acquired in 250 ns, because the P DAC's correction returns late after its pair has been off. The record does not include this late correction. The model's full-scale steps end within 0.9 LSB of the transistors' at the sample at every corner (0.83 LSB falling at tt, at most 0.32 LSB elsewhere).

The logic and flow figures of the same run are below.

| Figure | Value |
|---|---|
| Logic bench cases, failures | 578 cases, 0 failures |
| Outputs unknown after reset | 0 |
| Setup slack, slow and fast corners | 58.62 ns (slow) |
| Hold slack, slow and fast corners | 0.097 ns (fast, removal of rst_n) |
| Violations after detailed routing | 0 |

