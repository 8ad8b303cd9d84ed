# Fanrail

Fanrail is a trimmed rail-to-rail input and output buffer amplifier for an SKY130 microcontroller. It drives the SAR ADC and the comparator inputs and also serves as a user op-amp pin, holding at least 20 MHz of unity-gain frequency into 5 pF at every corner and common mode. Its complementary input stage uses a level-shift constant-gm technique (a diode-connected nfet_01v8_lvt in its own deep n-well in the NMOS tail), and a small successive-approximation logic trims the offset of each input pair itself.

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

The table below gives each row of the specification with its worst figure over the corners that the row binds. Every figure comes from the sign-off run `signoff run signoff/fanrail.toml` of this revision, on the schematic (transistors with junction areas and estimated wire loads; no block is drawn yet), at the locked corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 105 C). Rows with samples ran 20 fixed-seed mismatch instances at tt.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| dc_gain | gain.dc_gain_db | at least 70 dB | 81.1 dB | ff_hot | schematic |
| ugf_min | cmsweep.ugf_min_mhz | at least 20 MHz | 20.7 MHz | ss_hot, VCM 0.1 V | schematic |
| phase_margin | cmsweep.pm_min_deg | at least 55 deg | 58.9 deg | ff_cold | schematic |
| ugf_spread | cmsweep.ugf_ratio | at most 2.5 | 2.32 | ff_hot | schematic |
| settling | settle.t_1mv_ns | at most 150 ns | 91.5 ns | ss_hot | schematic |
| offset_trimmed_lo | trim.vos_lo_mv | at most 0.5 mV | 0.23 mV | tt, 20 samples | schematic |
| offset_trimmed_hi | trim.vos_hi_mv | at most 0.5 mV | 0.18 mV | tt, 20 samples | schematic |
| offset_untrimmed_lo | trim.vos_untrimmed_lo_mv (sigma) | recorded | 3.24 mV | tt, 20 samples | schematic |
| offset_untrimmed_hi | trim.vos_untrimmed_hi_mv (sigma) | recorded | 2.08 mV | tt, 20 samples | schematic |
| quiescent | iq.iq_ma | at most 1.7 mA | 0.96 mA | tt | schematic |
| noise (stretch) | noise.en_100k_nv | at most 20 nV/rtHz | 28.0 nV/rtHz, not met | ff_hot | schematic |
| drift (stretch) | model.drift_uv_per_c | at most 5 uV/C | not built | | model |
| function_tt | whole.err_max_mv | at most 1.0 mV | 0.13 mV | tt | schematic |
| function | whole.err_max_mv | at most 2.0 mV | 0.29 mV | ff_hot | schematic |
| startup | startup.t_start_us | at most 10 us | 1.01 us | ss_hot | schematic |
| model_ugf | model.ugf_err_pct | at most 15 % | not built | | model |
| logic_bench, logic_reset | logic.failures, logic.unknown_after_reset | 0 | not built | | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | flow.* | | not built | | flow |

The project's own rows and figures, from the same run, are below. They cover cases found in reviews of the plan (doc/design_review.rst).

| Row or figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| offset_trimmed_mid (trim.vos_mid_mv) | at most 1.0 mV | 1.60 mV, not met | tt, 20 samples | schematic |
| offset_trimmed_top (trim.vos_top_mv) | at most 1.0 mV | 0.16 mV | tt, 20 samples | schematic |
| park_resolve (resolve.wrong_decisions) | 0 | 0 of 4 wrong | tt | schematic |
| gain.olgain_lo_db, gain.olgain_hi_db (test mode, OUT at mid-supply) | at least 86 dB (plan) | 75.1 dB, 78.0 dB | ff_hot | schematic |
| cmsweep.gm_min_us (lowest total input gm over the sweep) | recorded | 673 uS at VCM 0.6 V (922 uS at ss_cold) | ss_hot | schematic |

The follower's UGF and phase margin over the common-mode sweep are plotted below (`make plot` after a sign-off run).

![UGF and phase margin against input common mode](doc/cmsweep.png)

What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## 3 Set-up

The machine needs ngspice 45 with d_cosim and Icarus Verilog, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Python 3 with numpy, scipy, pytest and matplotlib runs the sizing tables, the plot and the tests (`.ci/run` installs them into `.venv`). Every package that the specification names (numpy, scipy, pytest) was served from PyPI, so none stands in for another; matplotlib draws the plot.

```
make typical    # builds the trim logic, then runs the whole circuit and every bench at tt
make check      # runs the tests, then `signoff run` on each configuration in signoff/
```

`make typical` prints each bench's figures at tt with nominal devices. `make check` ends with the verdict of `signoff run signoff/fanrail.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the pending list, `signoff/pending`, which CI prints. `make tables` writes the gm/ID tables that the size comments cite (to `build/gmid/`). `make crossings` runs the block testbenches at the crossings of process, supply, temperature and passives that the locked corners leave out, and the follower's cmsweep at the sf and fs ones, outside CI (results in section 2 of the design review).

## 4 Trim procedure

In production the part is reset, `start` is pulsed and the logic runs its search in test mode: the chip's test bus shorts INP and INN to one source and opens the follower loop, TEST opens the Miller branches and switches on the comparator translator and the DACs' half-step cells. The P pair is trimmed at 0.3 V and the N pair at VDDA - 0.3 V, MSB first, one decision every 10 us (100 cycles of 10 MHz) with PARK high for the first 1 us. After 14 decisions (140 us) `done` rises, TEST, PARK and `cm_hi` fall and `trim_p`, `trim_n` hold the found codes until reset, so the trimmed follower can be measured before the codes are fused. After a reset with no search the logic drives the fused codes.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top level, and the generator of the DAC netlist |
| `rtl/` | trim logic (SystemVerilog) |
| `benches/` | sign-off benches, one a row family; `benches/blocks/` holds the block testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | corner header, gm/ID tables, cmsweep plot |
| `tests/` | pytest tests of the project's own measurement code |
| `doc/` | design review table, design notes, plots |

## 6 Continuous integration

`.ci/run` installs what it uses (apt packages where missing, Python packages into `.venv`), checks that ngspice, Icarus Verilog, `signoff` and the SKY130 kit are present, prints `signoff/pending` and calls `make check`. It passes with an empty HOME. Its last run on a clean clone took about 50 minutes on 8 cores (make check 2961 s), over the 30-minute aim, most of it the 20 mismatch samples of the in-loop trim bench (about 9 minutes of one core each).
