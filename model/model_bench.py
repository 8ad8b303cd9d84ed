#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   Block runs, model fit and model figures
# ----------------------------------------------------------------------------
"""Fit the follower model to block runs at one corner and print its figures.

Run by sign-off as a command bench, once a corner, from the project's root.
Every deck runs in its own folder under $SIGNOFF_DIR, next to links to the
corner's header ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST).
"""
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

# one thread for the linear algebra too, as for every simulation
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fanrail_model as fm  # noqa: E402
import sar  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model")

# Input offset carried by the trimmed part in the drift and SAR figures: a
# pair threshold difference of 3 sigma of the untrimmed follower offset
# (1.38 mV sigma at VDD - 0.3 V, 200 fixed seeds, schematic, make mismatch).
INPUT_OFFSET = 3 * 1.38e-3

# common-mode points of model/grid.inc
GRID_POINTS = 9
LOOP_POINTS = (0, 4, 8)
LOOP_NAMES = ("lo", "mid", "hi")
TRIM_P, TRIM_N = 1, 7
TEMPERATURES = (27, -40, 105)

# ngspice lines that void a run. A stepping attempt that a later one
# recovers is no failure, but a chain that ends in a transient operating
# point is.
FAILURE = re.compile(r"error|warning|singular|too small|converge|failed|abort|cannot|can't|no such|transient op",
                     re.IGNORECASE)
RECOVERED = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)
VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

# input edge of model/steps.sp, and how far its settled start may lie from
# the start level (the untrimmed offset is a few mV)
EDGE = 0.1e-9
START_TOLERANCE = 0.02


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name}: no file {os.environ[name]}")
    return {name: os.environ[name] for name in names}


class Run:
    """One ngspice deck in its own folder, its echoed values and its tables."""

    def __init__(self, name, env, includes=None):
        self.name = name
        self.folder = os.path.join(env["SIGNOFF_DIR"], name)
        if os.path.isdir(self.folder):
            shutil.rmtree(self.folder)
        os.makedirs(self.folder)
        os.symlink(env["SIGNOFF_HEADER"], os.path.join(self.folder, "header.spice"))
        os.symlink(env["SIGNOFF_NETLIST"], os.path.join(self.folder, "cells.spice"))
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                         "set num_threads=1\n"
                         f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
        for file_name, text in (includes or {}).items():
            with open(os.path.join(self.folder, file_name), "w") as handle:
                handle.write(text)
        shutil.copy(os.path.join(DECKS, name + ".sp"), self.folder)
        self.values = {}

    def simulate(self):
        log_path = os.path.join(self.folder, self.name + ".log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", self.name + ".sp"], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(log_path, errors="replace") as log:
            text = log.read().replace("\r", "\n")
        if result.returncode != 0:
            raise BenchError(f"{self.name}: ngspice exited with {result.returncode}")
        for line in text.splitlines():
            if FAILURE.search(line) and not RECOVERED.match(line.strip()):
                raise BenchError(f"{self.name}: {line.strip()}")
            match = VALUE.match(line.strip())
            if match:
                name, value = match.groups()
                try:
                    self.values[name] = float(value)
                except ValueError as error:
                    raise BenchError(f"{self.name}: unparsed value in '{line.strip()}'") from error
        if self.values.get(self.name + "_done") != 1:
            raise BenchError(f"{self.name}: the deck did not finish")
        return self

    def value(self, name):
        if name not in self.values:
            raise BenchError(f"{self.name}: no {name} in the log")
        if not np.isfinite(self.values[name]):
            raise BenchError(f"{self.name}: {name} is not finite")
        return self.values[name]

    def table(self, file_name, columns, rows=None):
        """A wrdata table: a header line, then the scale and the given columns."""
        return read_table(os.path.join(self.folder, file_name), columns, rows)


def read_table(path, columns, rows=None):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    if len(lines[0]) != columns + 1:
        raise BenchError(f"{path}: {len(lines[0])} columns in the header, {columns + 1} expected")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line") from error
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise BenchError(f"{path}: rows of unequal length")
    if rows is not None and data.shape[0] != rows:
        raise BenchError(f"{path}: {data.shape[0]} rows, {rows} expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data


def complex_column(data, column):
    """Complex value whose real part is in the given column and imaginary in the next."""
    return data[:, column] + 1j * data[:, column + 1]


# ----------------------------------------------------------------------------
# Loop comparison
# ----------------------------------------------------------------------------

def output_stages(output_run):
    stages = {}
    for point in LOOP_POINTS:
        miller = output_run.table(f"miller_{point}.txt", 4)
        frequency = miller[:, 0]
        branch_p = fm.fit_miller_branch(frequency, complex_column(miller, 1))
        branch_n = fm.fit_miller_branch(frequency, complex_column(miller, 3))
        responses = []
        for side in ("p", "n"):
            data = output_run.table(f"out_{side}_{point}.txt", 6)
            if not np.array_equal(data[:, 0], frequency):
                raise BenchError(f"out_{side}_{point}.txt: frequencies differ from the Miller run")
            responses.append(tuple(complex_column(data, column) for column in (1, 3, 5)))
        stages[point] = fm.fit_output_stage(frequency, *responses, branch_p, branch_n, fm.Load())
    return stages


def low_frequency_gm(core_run, point):
    data = core_run.table(f"core_gm_{point}.txt", 4, rows=1)
    return data[0, 1], data[0, 3]


def first_stages(core_run):
    stages = {}
    for point in LOOP_POINTS:
        into_p, into_n = low_frequency_gm(core_run, point)
        admittance = core_run.table(f"core_y_{point}.txt", 4, rows=1)
        conductance = -(admittance[0, 1] + admittance[0, 3])
        data = core_run.table(f"core_ac_{point}.txt", 4)
        stages[point] = fm.fit_first_stage(into_p, into_n, conductance, data[:, 0],
                                           complex_column(data, 1), complex_column(data, 3))
    return stages


def transistor_loop(loop_run, point):
    data = loop_run.table(f"loop_{point}.txt", 6)
    gain = fm.middlebrook(complex_column(data, 1), complex_column(data, 3), complex_column(data, 5))
    return data[:, 0], gain


# ----------------------------------------------------------------------------
# Offset, trim and drift
# ----------------------------------------------------------------------------

def offset_points(core_run, output_run):
    points = []
    for point in range(GRID_POINTS):
        into_p, into_n = low_frequency_gm(core_run, point)
        points.append(fm.OffsetPoint(
            common_mode=output_run.value(f"out_{point}"),
            imbalance=core_run.value(f"igp_{point}") + core_run.value(f"ign_{point}"),
            gm=into_p + into_n,
            sense_p=core_run.value(f"isp_{point}"),
            sense_n=core_run.value(f"isn_{point}")))
    return points


def dac_gains(core_run, points):
    def total(code):
        return core_run.value(f"igp_{code}") + core_run.value(f"ign_{code}")

    gain_p = fm.dac_gain(total("p63"), total("p0"), points[TRIM_P].sense_p)
    gain_n = fm.dac_gain(total("n63"), total("n0"), points[TRIM_N].sense_n)
    return gain_p, gain_n


def drift(env, code_p, code_n):
    """Offsets at both trim points at each temperature, codes found at 27 C."""
    levels = Run("drift_levels", env).simulate()
    lines = [f".csparam vos_in = {INPUT_OFFSET:.9g}",
             f".csparam code_p = {code_p}",
             f".csparam code_n = {code_n}"]
    for point in (TRIM_P, TRIM_N):
        for index in range(len(TEMPERATURES)):
            for gate in ("gp", "gn"):
                name = f"{gate}_{point}_{index}"
                lines.append(f".csparam {name} = {levels.value(name):.9g}")
    run = Run("drift", env, {"trim.inc": "\n".join(lines) + "\n"}).simulate()

    offsets = {}
    for point in (TRIM_P, TRIM_N):
        values = []
        for index in range(len(TEMPERATURES)):
            data = run.table(f"drift_{point}_{index}.txt", 2, rows=2)
            current = data[:, 1] + data[:, 2]
            gm = (current[1] - current[0]) / (data[1, 0] - data[0, 0])
            if not gm > 0:
                raise BenchError(f"drift_{point}_{index}.txt: core gm is not positive")
            values.append(-(current[0] + current[1]) / 2 / gm)
        offsets[point] = values
    return offsets


# ----------------------------------------------------------------------------
# SAR record
# ----------------------------------------------------------------------------

def step_levels(vdd):
    """Start and end of each transistor step, in the order of model/steps.sp."""
    low, high = 0.1, vdd - 0.1
    return {"fall": (high, low), "rise": (low, high), "mid_fall": (vdd / 2, low)}


def crossing_time(time, value, level):
    """First time the waveform reaches level, interpolated."""
    side = np.sign(value - level)
    if side[0] == 0:
        return float(time[0])
    reached = np.nonzero(side != side[0])[0]
    if reached.size == 0:
        raise BenchError(f"the step never reaches {level:.4g} V")
    k = reached[0]
    return float(time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1]))


def slew_rate(time, value, start, end):
    """Mean rate of OUT between 10 % and 90 % of the step."""
    early = crossing_time(time, value, start + 0.1 * (end - start))
    late = crossing_time(time, value, start + 0.9 * (end - start))
    if not late > early:
        raise BenchError("the step's 90 % point comes before its 10 % point")
    return 0.8 * abs(end - start) / (late - early)


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"the step's record ends before {at * 1e9:.4g} ns")
    return float(np.interp(at, time, value))


@dataclass(frozen=True)
class StepRecord:
    slew: float                 # V/s of OUT, 10 % to 90 %
    error: float                # sample node at the end of acquisition less its settled value


def transistor_steps(env, network):
    """Slew rate and sampling error of each full-scale step on the transistors."""
    levels = step_levels(float(env["SIGNOFF_VDD"]))
    lines = [f".param switch_resistance = {network.resistance:.9g}",
             f".param sample_capacitance = {network.capacitance:.9g}"]
    for index, (start, end) in enumerate(levels.values()):
        lines += [f".csparam start_{index} = {start:.9g}", f".csparam end_{index} = {end:.9g}"]
    run = Run("steps", env, {"steps.inc": "\n".join(lines) + "\n"}).simulate()

    # acquisition counted from the middle of the input edge
    sampled = EDGE / 2 + network.acquisition
    records = {}
    for index, (name, (start, end)) in enumerate(levels.items()):
        data = run.table(f"step_{index}.txt", 2)
        time, out, sample = data[:, 0], data[:, 1], data[:, 2]
        if np.any(np.diff(time) <= 0):
            raise BenchError(f"step_{index}.txt: time is not increasing")
        if abs(out[0] - start) > START_TOLERANCE:
            raise BenchError(f"step_{index}.txt: OUT starts at {out[0]:.4g} V, not at {start:.4g} V")
        records[name] = StepRecord(slew=slew_rate(time, out, start, end),
                                   error=value_at(time, sample, sampled) - run.value(f"final_{index}"))
    return levels, records


def sar_record(env, core_run, firsts, stages, points, trimmed, network, slew):
    vdd = float(env["SIGNOFF_VDD"])
    load = fm.Load()
    loop_modes = [points[point].common_mode for point in LOOP_POINTS]
    grid_modes = [point.common_mode for point in points]
    gms = [point.gm for point in points]
    shares = [low_frequency_gm(core_run, index)[1] / points[index].gm for index in range(GRID_POINTS)]

    def first_at(value):
        stage = sar.interpolate_stage(loop_modes, [firsts[point] for point in LOOP_POINTS], value)
        return fm.FirstStage(gm=float(np.interp(value, grid_modes, gms)),
                             share_n=float(np.interp(value, grid_modes, shares)),
                             pole_a=stage.pole_a, pole_b=stage.pole_b, conductance=stage.conductance)

    def output_at(value):
        return sar.interpolate_stage(loop_modes, [stages[point] for point in LOOP_POINTS], value)

    # inputs over the specified common-mode range, ADC reference at VDDA
    low, high = 0.1, vdd - 0.1
    table_grid = np.linspace(low, high, 25)
    table = sar.settling_table(table_grid, first_at, output_at, slew, load, network)

    noise_rms = []
    for point in LOOP_POINTS:
        data = core_run.table(f"noise_{point}.txt", 1)
        response = fm.closed_loop(firsts[point], stages[point], load, data[:, 0])
        noise_rms.append(sar.sampled_noise(data[:, 0], data[:, 1], response, network,
                                           float(env["SIGNOFF_TEMP"])))
    lsb = vdd / 2 ** network.bits
    result = sar.record(table_grid, table, grid_modes, trimmed, loop_modes, noise_rms, low, high, lsb)
    return result, table_grid, table, lsb


def table_entry(grid, table, start, end):
    """The settling table's value for a step between two of its grid points."""
    row = np.nonzero(np.isclose(grid, start, rtol=0, atol=1e-9))[0]
    column = np.nonzero(np.isclose(grid, end, rtol=0, atol=1e-9))[0]
    if row.size != 1 or column.size != 1:
        raise BenchError(f"the settling table has no step from {start:.4g} to {end:.4g} V")
    return float(table[row[0], column[0]])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    env = environment()
    figures = {}

    output_run = Run("output_stage", env).simulate()
    levels = "".join(f".csparam {gate}_{point} = {output_run.value(f'{gate}_{point}'):.9g}\n"
                     for point in range(GRID_POINTS) for gate in ("gp", "gn"))
    core_run = Run("core", env, {"levels.inc": levels}).simulate()
    loop_run = Run("loop", env).simulate()

    # unity-gain frequency, model against transistors
    stages = output_stages(output_run)
    firsts = first_stages(core_run)
    errors = []
    for point, name in zip(LOOP_POINTS, LOOP_NAMES):
        model = fm.model_unity_gain_frequency(firsts[point], stages[point], fm.Load())
        frequency, gain = transistor_loop(loop_run, point)
        transistor = fm.unity_gain_frequency(frequency, gain)
        errors.append(fm.relative_error_pct(model, transistor))
        model_frequency = np.logspace(5, 10, 1001)
        model_gain = fm.loop_gain(firsts[point], stages[point], fm.Load(), model_frequency)
        figures[f"ugf_model_{name}_mhz"] = model / 1e6
        figures[f"ugf_transistor_{name}_mhz"] = transistor / 1e6
        figures[f"ugf_err_{name}_pct"] = errors[-1]
        figures[f"pm_model_{name}_deg"] = fm.phase_margin(model_frequency, model_gain, model)
        figures[f"pm_transistor_{name}_deg"] = fm.phase_margin(frequency, gain, transistor)
        figures[f"gm1_{name}_ms"] = firsts[point].gm * 1e3
        figures[f"a2_{name}"] = stages[point].gain()
    figures["ugf_err_pct"] = abs(fm.worst_error(errors)[0])
    middle = stages[LOOP_POINTS[1]]
    figures["cc_pf"] = (middle.miller_p.capacitance + middle.miller_n.capacitance) * 1e12
    figures["rz_p_ohm"] = middle.miller_p.resistance
    figures["rz_n_ohm"] = middle.miller_n.resistance

    # offset before and after trim, input offset included
    points = offset_points(core_run, output_run)
    gain_p, gain_n = dac_gains(core_run, points)
    code_p, code_n = fm.trim(points[TRIM_P], points[TRIM_N], INPUT_OFFSET, gain_p, gain_n)
    untrimmed = [fm.follower_offset(point, INPUT_OFFSET, gain_p, gain_n, fm.MID_CODE, fm.MID_CODE)
                 for point in points]
    trimmed = [fm.follower_offset(point, INPUT_OFFSET, gain_p, gain_n, code_p, code_n)
               for point in points]
    figures["input_offset_mv"] = INPUT_OFFSET * 1e3
    figures["trim_step_p_mv"] = fm.trim_step(points[TRIM_P], gain_p, points[TRIM_P].sense_p) * 1e3
    figures["trim_step_n_mv"] = fm.trim_step(points[TRIM_N], gain_n, points[TRIM_N].sense_n) * 1e3
    figures["code_p"] = code_p
    figures["code_n"] = code_n
    figures["vos_untrimmed_lo_mv"] = untrimmed[TRIM_P] * 1e3
    figures["vos_untrimmed_hi_mv"] = untrimmed[TRIM_N] * 1e3
    figures["vos_trimmed_lo_mv"] = trimmed[TRIM_P] * 1e3
    figures["vos_trimmed_hi_mv"] = trimmed[TRIM_N] * 1e3
    figures["vos_trimmed_span_mv"] = (max(trimmed) - min(trimmed)) * 1e3

    # drift at typical only, where its row binds
    if env["SIGNOFF_CORNER"] == "tt":
        offsets = drift(env, code_p, code_n)
        slopes = []
        for point, name in ((TRIM_P, "lo"), (TRIM_N, "hi")):
            slopes.append(fm.drift_slope(TEMPERATURES, offsets[point]) * 1e6)
            figures[f"drift_{name}_uv_per_c"] = slopes[-1]
            for temperature, offset in zip(TEMPERATURES, offsets[point]):
                label = f"m{-temperature}" if temperature < 0 else str(temperature)
                figures[f"vos_trimmed_{label}c_{name}_mv"] = offset * 1e3
        figures["drift_uv_per_c"] = abs(fm.worst_error(slopes)[0])

    # input noise from .noise
    for point, name in zip(LOOP_POINTS, LOOP_NAMES):
        data = core_run.table(f"noise_{point}.txt", 1)
        figures[f"en_100k_{name}_nv"] = fm.density_at(data[:, 0], data[:, 1], 1e5) * 1e9

    # SAR sampling error, slew rates from the transistor steps
    network = sar.SamplingNetwork()
    levels, steps = transistor_steps(env, network)
    slew = sar.SlewRate(fall=steps["fall"].slew, rise=steps["rise"].slew)
    result, table_grid, table, lsb = sar_record(env, core_run, firsts, stages, points, trimmed, network, slew)
    figures["sar_rms_lsb"] = result.rms_lsb
    figures["sar_worst_lsb"] = result.worst_lsb
    figures["sar_settling_worst_lsb"] = result.settling_worst_lsb
    figures["sar_offset_worst_lsb"] = result.offset_worst_lsb
    figures["sar_noise_rms_lsb"] = result.noise_rms_lsb
    figures["sar_samples"] = result.samples
    figures["sar_slew_fall_v_per_us"] = slew.fall * 1e-6
    figures["sar_slew_rise_v_per_us"] = slew.rise * 1e-6
    for name, (start, end) in levels.items():
        figures[f"sar_{name}_model_lsb"] = table_entry(table_grid, table, start, end) / lsb
        figures[f"sar_{name}_transistor_lsb"] = steps[name].error / lsb

    write_curves(figures, result)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def write_curves(figures, result):
    """Drift and SAR curves for the datasheet, beside the run's log."""
    curves = {"sar": {"edges_lsb": list(result.histogram_edges),
                      "counts": list(result.histogram_counts)}}
    if "drift_uv_per_c" in figures:
        labels = [f"m{-temperature}" if temperature < 0 else str(temperature)
                  for temperature in sorted(TEMPERATURES)]
        curves["drift"] = {
            "temperatures": sorted(TEMPERATURES),
            "offset_lo_uv": [figures[f"vos_trimmed_{label}c_lo_mv"] * 1e3 for label in labels],
            "offset_hi_uv": [figures[f"vos_trimmed_{label}c_hi_mv"] * 1e3 for label in labels],
        }
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "model_curves.json"), "w") as handle:
        json.dump(curves, handle, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fm.ModelError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
