#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Draw the datasheet's typical curves from the run folders of one sign-off run."""
import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
GM_POINT = re.compile(r"^point vcm=(\S+) gm_us=(\S+)\s*$")
CROSSOVER_POINT = re.compile(r"^crossover vcm=(\S+) err_mv=(\S+)\s*$")
STEP_RISE = 1.0e-6             # input edges of benches/step.sp
STEP_FALL = 3.4e-6
STEP_WINDOW = 400e-9


class RunError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}") from error


def read_figures(path):
    """Every `name = number` line of a run log; a log without one fails."""
    figures = {}
    for line in read_lines(path):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    if not figures:
        raise RunError(f"{path}: no figures")
    return figures


def read_columns(path, columns):
    """Rows of a whitespace table with exactly `columns` numbers a line."""
    lines = read_lines(path)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise RunError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RunError(f"{path}:{number}: bad number") from error
    if not rows:
        raise RunError(f"{path}: empty")
    return rows


def trim_samples(run):
    """Untrimmed and trimmed offsets of every mismatch sample of the trim bench."""
    names = ("vos_untrimmed_lo_mv", "vos_untrimmed_hi_mv", "vos_lo_mv", "vos_hi_mv")
    folders = sorted(Path(run, "trim").glob("tt_sample_*"))
    if not folders:
        raise RunError(f"{run}/trim: no mismatch samples")
    samples = []
    for folder in folders:
        figures = read_figures(folder / "run.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise RunError(f"{folder}/run.log: missing {', '.join(missing)}")
        samples.append({name: figures[name] for name in names})
    return samples


def pairs(path, prefix, pattern):
    """(x, y) of every line that starts with `prefix`; a garbled one fails."""
    lines = read_lines(path)
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.startswith(prefix):
            continue
        match = pattern.match(line)
        if not match:
            raise RunError(f"{path}:{number}: unparsed {prefix.strip()} line")
        try:
            rows.append((float(match.group(1)), float(match.group(2))))
        except ValueError as error:
            raise RunError(f"{path}:{number}: bad number") from error
    if not rows:
        raise RunError(f"{path}: no {prefix.strip()} lines")
    return rows


def gm_points(path):
    """(vcm, gm in uS) of every point line of a core bench log."""
    return pairs(path, "point ", GM_POINT)


def crossover_points(path):
    """(vcm, error in mV) of the trimmed follower's ramp in a trim deck log."""
    return pairs(path, "crossover ", CROSSOVER_POINT)


def step_window(rows, start):
    """Time from `start` in ns and the sampled voltage, over the step window."""
    window = [row for row in rows if start <= row[0] <= start + STEP_WINDOW]
    if not window:
        raise RunError(f"no samples after {start * 1e9:.0f} ns")
    return [1e9 * (row[0] - start) for row in window], [row[3] for row in window]


def model_curves(path):
    """Drift and SAR curves that the model bench writes beside its log."""
    try:
        curves = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read {path}") from error
    for key in ("drift", "sar"):
        if key not in curves:
            raise RunError(f"{path}: no {key} curve")
    return curves


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def finish(figure, axis, output, legend=True):
    if legend:
        axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_gm(plt, run, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        rows = gm_points(Path(run, "core", corner, "run.log"))
        axis.plot([row[0] for row in rows], [row[1] / 1000 for row in rows], label=corner)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("total input gm (mS)")
    axis.set_ylim(bottom=0)
    finish(figure, axis, output)


def plot_model(plt, run, output):
    curves = model_curves(Path(run, "model", "tt", "model_curves.json"))
    drift, sar = curves["drift"], curves["sar"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.2))
    left.plot(drift["temperatures"], drift["offset_lo_uv"], "o-", label="0.3 V (P)")
    left.plot(drift["temperatures"], drift["offset_hi_uv"], "s-", label="VDD - 0.3 V (N)")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("offset after a 27 C trim (uV)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    edges, counts = sar["edges_lsb"], sar["counts"]
    right.stairs(counts, edges)
    right.set_xscale("log")
    right.set_yscale("log")
    right.set_xlabel("|sampling error| (LSB)")
    right.set_ylabel("samples")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)



def plot_settle(plt, run, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        rows = read_columns(Path(run, "settle", corner, "settle_step.txt"), 4)
        time = [1e9 * row[0] for row in rows if row[0] <= 300e-9]
        out = [row[1] for row in rows if row[0] <= 300e-9]
        axis.plot(time, out, label=corner, linewidth=1)
    rows = read_columns(Path(run, "settle", "tt", "settle_step.txt"), 4)
    axis.plot([1e9 * row[2] for row in rows if row[2] <= 300e-9],
              [row[3] for row in rows if row[2] <= 300e-9],
              color="grey", linestyle="--", linewidth=0.8, label="source")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUT (V)")
    finish(figure, axis, output)


def plot_noise(plt, run, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        rows = read_columns(Path(run, "noise", corner, "noise_density.txt"), 2)
        axis.loglog([row[0] for row in rows], [1e9 * row[1] for row in rows], label=corner)
    axis.axvline(100e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise of the follower (nV/rtHz)")
    finish(figure, axis, output)


def plot_offset(plt, run, output):
    samples = trim_samples(run)
    figure, (low, high) = plt.subplots(1, 2, figsize=(6, 3.2), sharey=True)
    index = range(1, len(samples) + 1)
    for axis, side, title in ((low, "lo", "VCM 0.3 V, P pair"), (high, "hi", "VCM VDD - 0.3 V, N pair")):
        axis.plot(index, [sample[f"vos_untrimmed_{side}_mv"] for sample in samples], "o",
                  markersize=4, label="before trim")
        axis.plot(index, [sample[f"vos_{side}_mv"] for sample in samples], "s",
                  markersize=4, label="after trim")
        axis.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("mismatch sample")
        axis.grid(alpha=0.3)
    low.set_ylabel("offset (mV)")
    low.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_step(plt, run, output):
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(6, 3.2), sharex=True)
    for corner in CORNERS:
        rows = read_columns(Path(run, "step", corner, "step_wave.txt"), 6)
        for axis, start in ((rise, STEP_RISE), (fall, STEP_FALL)):
            time, sample = step_window(rows, start)
            axis.plot(time, sample, label=corner, linewidth=1)
    for axis, title in ((rise, "0.2 V to VDDA - 0.2 V"), (fall, "VDDA - 0.2 V to 0.2 V")):
        axis.axvline(250, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time after the step (ns)")
        axis.grid(alpha=0.3)
    rise.set_ylabel("sampled voltage (V)")
    rise.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_crossover(plt, run, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        rows = crossover_points(Path(run, "whole", corner, "run.log"))
        axis.plot([row[0] for row in rows], [row[1] for row in rows], label=corner)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("follower error after trim (mV)")
    finish(figure, axis, output)


PLOTS = {"settle": plot_settle, "noise": plot_noise, "offset": plot_offset, "gm": plot_gm,
         "model": plot_model, "step": plot_step, "crossover": plot_crossover}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("output")
    parser.add_argument("--run", default="build/signoff/fanrail/spec",
                        help="spec folder of the sign-off run (build/signoff/fanrail_core/spec for gm)")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        PLOTS[args.plot](plt, args.run, args.output)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
