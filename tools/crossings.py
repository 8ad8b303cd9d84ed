#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   Block testbenches and cmsweep at the crossings
# ----------------------------------------------------------------------------
"""Run every block testbench at every crossing and collect their figures.

Each run is one ngspice process in its own folder under the output folder.
The follower's cmsweep deck is taken from a `signoff sim` run at the nearest
locked corner, with its model header lines swapped for the crossing's.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_header  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BENCH_HEADER = ".include build/hdr/tt.spice"

# ----------------------------------------------------------------------------
# Figures read from each testbench
# ----------------------------------------------------------------------------
# Every name listed must be printed once as `name = value`. A trim DAC sweep
# prints its figures once a section, so they are read as name[section].
TRIMDAC_SWEEP = ("step", "unit", "isense_over_unit", "dnl_max", "inl_max", "half_step", "total_spread")
TRIMDAC_SECTIONS = ("isense 10u testh 0", "isense 10u testh 1", "isense 5u testh 0", "isense 5u testh 1")

FIGURES = {
    "core": ("vgs_n", "vgs_lvt", "vsg_p", "gm_total_min", "gm_total_max", "isp_max", "isp_at_0p1",
             "isn_max", "isn_at_vdd_minus_0p1", "branch_current_min", "branch_current_max",
             "follower_offset_max", "core_offset_max", "vcm_n_on", "vcm_p_sat", "headroom_sum",
             "noise_100k_at_0.3", "noise_100k_at_1.65", "noise_100k_at_3.0",
             "loop_gain_db", "ugf", "phase_margin", "bench_fail"),
    "out": ("iq", "istack", "iabp", "iabn", "gm_out", "c1", "a0_db", "ugf", "pm", "err_top",
            "vdsat_top", "ip_top", "in_top", "a2_top", "a_top_db", "err_bot", "vdsat_bot", "in_bot",
            "ip_bot", "a2_bot", "a_bot_db", "cmiller", "ctest", "fail"),
    "out_park": ("out_start", "dgp_park1", "dgn_park1", "out_park1", "settle_gp1", "settle_gn1",
                 "out_dec1", "dgp_park2", "dgn_park2", "out_park2", "out_dec2", "decisions", "fail"),
    "trimdac": ("isense_voltage", "tail0_voltage", "tail5_voltage", "vdda_current", "vccd_current",
                "bit0_current", "bit1_current", "bit2_current", "bit3_current", "bit4_current",
                "bit5_current", "half_current")
               + tuple(f"{name}[{section}]" for section in TRIMDAC_SECTIONS for name in TRIMDAC_SWEEP)
               + tuple(f"{name}[code 63]" for name in
                       ("full_scale_0u", "gain_1u", "gain_5u", "gain_10u", "gain_15u", "failures")),
    "lvl": ("vdda", "vccd", "testh_rise", "testhb_fall", "testh_fall", "parkh_rise", "parkh_fall",
            "parkhb_rise", "cmp_off", "cmp_enable", "cmp_fall", "cmp_rise", "threshold_up",
            "threshold_down", "threshold_error", "hysteresis", "vdda_idle", "vccd_idle",
            "vdda_test_current", "failures"),
    "fade": ("offset_code0_mv", "offset_code63_mv", "fade_shift_mv", "failures"),
    "cmsweep": ("ugf_min_mhz", "ugf_max_mhz", "ugf_ratio", "pm_min_deg", "vcm_at_ugf_min",
                "vcm_at_pm_min", "crossing_faults", "sweep_points"),
}

WORDS = {"decisions": ("ok", "wrong")}

# The core testbench prints -1 where it finds no headroom crossing.
NOT_FOUND = {"vcm_n_on": -1, "vcm_p_sat": -1}

BLOCK_BENCHES = ("core", "out", "out_park", "trimdac", "lvl", "fade")

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
# (figure, test, bound, what a miss means). The testbench's own pass flag
# comes first; the others are rows of the specification or of the design
# review, as named.
CHECKS = {
    "core": (("bench_fail", "eq", 0, "testbench check"),
             ("gm_ratio", "le", 2.5, "ugf_spread, input stage alone")),
    "out": (("fail", "eq", 0, "testbench check"),
            ("a0_db", "ge", 70, "dc_gain, core stand-in"),
            ("ugf", "ge", 20e6, "ugf_min, core stand-in"),
            ("pm", "ge", 55, "phase_margin, core stand-in")),
    "out_park": (("fail", "eq", 0, "testbench check"),
                 ("decisions", "eq", "ok", "park_resolve")),
    "trimdac": (("failures[code 63]", "eq", 0, "testbench check"),),
    "lvl": (("failures", "eq", 0, "testbench check"),),
    "fade": (("failures", "eq", 0, "testbench check"),
             ("fade_shift_abs_mv", "le", 0.05, "DR-13 shift")),
    "cmsweep": (("crossing_faults", "eq", 0, "one unity crossing a point"),
                ("points_missing", "eq", 0, "every 50 mV point"),
                ("ugf_min_mhz", "ge", 20, "ugf_min"),
                ("pm_min_deg", "ge", 55, "phase_margin"),
                ("ugf_ratio", "le", 2.5, "ugf_spread")),
}

# Columns of the summary table, derived figures included
COLUMNS = {
    "core": ("gm_total_min", "gm_total_max", "gm_ratio", "isp_at_0p1", "isn_at_vdd_minus_0p1",
             "branch_current_min", "follower_offset_max", "vcm_n_on", "vcm_p_sat", "loop_gain_db", "ugf", "phase_margin"),
    "out": ("iq", "gm_out", "a0_db", "ugf", "pm", "err_top", "err_bot", "a2_top", "a2_bot", "ctest"),
    "out_park": ("out_start", "out_park1", "out_dec1", "out_park2", "out_dec2", "settle_gn1", "decisions"),
    "trimdac": ("isense_voltage", "isense_over_unit[isense 10u testh 0]", "dnl_max[isense 10u testh 0]",
                "dnl_max[isense 5u testh 0]", "half_step[isense 10u testh 1]", "gain_10u[code 63]",
                "vccd_current"),
    "lvl": ("testh_rise", "testhb_fall", "parkh_rise", "parkh_fall", "cmp_fall", "cmp_rise",
            "threshold_error", "vdda_idle", "vccd_idle"),
    "fade": ("offset_code0_mv", "offset_code63_mv", "fade_shift_mv"),
    "cmsweep": ("ugf_min_mhz", "ugf_max_mhz", "ugf_ratio", "pm_min_deg", "vcm_at_ugf_min",
                "vcm_at_pm_min", "crossing_faults"),
}

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)")
SECTION_LINE = re.compile(r"^--- (.*)$")


def parse_figures(text):
    """Figures printed as `name = value`, qualified by any `--- section` above them."""
    figures = {}
    section = None
    for line in text.splitlines():
        match = SECTION_LINE.match(line)
        if match:
            section = match.group(1).split(",")[0].strip()
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1) if section is None else f"{match.group(1)}[{section}]"
        figures.setdefault(name, []).append(match.group(2))
    return figures


def read_figures(bench, text):
    """Every listed figure of a bench as a number (or a listed word), and the faults found."""
    printed = parse_figures(text)
    values = {}
    faults = []
    for name in FIGURES[bench]:
        found = printed.get(name)
        if not found:
            faults.append(f"{name} not printed")
            continue
        if len(found) > 1:
            faults.append(f"{name} printed {len(found)} times")
            continue
        raw = found[0]
        if raw in WORDS.get(name, ()):
            values[name] = raw
            continue
        try:
            value = float(raw)
        except ValueError:
            faults.append(f"{name} = {raw} is not a number")
            continue
        if not math.isfinite(value):
            faults.append(f"{name} = {raw} is not finite")
            continue
        if bench == "core" and NOT_FOUND.get(name) == value:
            faults.append(f"{name} not found by the testbench")
            continue
        values[name] = value
    if bench == "core" and not ("vcm_n_on" in values and "vcm_p_sat" in values):
        values.pop("headroom_sum", None)
    return values, faults


def derive(bench, values, vdd):
    """Figures computed from the printed ones."""
    if bench == "cmsweep" and "sweep_points" in values:
        values["points_missing"] = round((vdd - 0.2) / 0.05) + 1 - values["sweep_points"]
    # no gm at some common mode is a dead zone, an unbounded ratio
    if bench == "core" and "gm_total_min" in values and "gm_total_max" in values:
        low = values["gm_total_min"]
        values["gm_ratio"] = values["gm_total_max"] / low if low > 0 else math.inf
    if bench == "fade" and "fade_shift_mv" in values:
        values["fade_shift_abs_mv"] = abs(values["fade_shift_mv"])


def judge(bench, values):
    """Misses against the bench's checks, as short notes."""
    misses = []
    for name, test, bound, meaning in CHECKS[bench]:
        if name not in values:
            misses.append(f"{name} unread ({meaning})")
            continue
        value = values[name]
        if test == "eq":
            good = value == bound
        elif test == "ge":
            good = value >= bound
        elif test == "le":
            good = value <= bound
        else:
            raise ValueError(f"unknown test {test}")
        if not good:
            shown = value if isinstance(value, str) else f"{value:.4g}"
            misses.append(f"{name} = {shown} ({meaning})")
    return misses


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def block_deck(bench, header_path):
    """A block testbench with the crossing's header and absolute include paths."""
    with open(os.path.join(ROOT, "benches", "blocks", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    swapped = 0
    out = []
    for line in lines:
        if line.strip() == BENCH_HEADER:
            out.append(f".include {header_path}")
            swapped += 1
        elif line.startswith(".include ") and not line.split()[1].startswith("/"):
            out.append(f".include {os.path.join(ROOT, line.split()[1])}")
        elif line.lstrip().startswith("wrdata "):
            words = line.split()
            words[1] = os.path.basename(words[1])
            out.append(" ".join(words))
        else:
            out.append(line)
    if swapped != 1:
        raise SystemExit(f"crossings: {bench}.sp includes {BENCH_HEADER} {swapped} times, not once")
    return "\n".join(out) + "\n"


HEADER_LINE = re.compile(r"^(\*|\.param |\.include |\.option |\.temp )")


def swap_header(deck, header):
    """Replace the model header at the top of a sign-off deck with another one."""
    lines = deck.splitlines()
    end = None
    for index, line in enumerate(lines):
        if line.startswith(".param vccd="):
            end = index
            break
        if not HEADER_LINE.match(line):
            break
    if end is None:
        raise SystemExit("crossings: no model header ending in .param vccd at the top of the deck")
    block = lines[:end + 1]
    for prefix in (".temp ", ".param vdd=", ".option seed="):
        if sum(line.startswith(prefix) for line in block) != 1:
            raise SystemExit(f"crossings: the deck's header has no single '{prefix.strip()}' line")
    if lines[end + 1:end + 2] != [".include cells.spice"]:
        raise SystemExit("crossings: the deck's header is not followed by .include cells.spice")

    # The sign-off deck repeats its supply parameters after the control block,
    # and the last .param wins, so those lines take the crossing's values too.
    supplies = {}
    for line in header.splitlines():
        for prefix in (".param vdd=", ".param vccd="):
            if line.startswith(prefix):
                supplies[prefix] = line
    if len(supplies) != 2:
        raise SystemExit("crossings: the crossing's header has no single vdd and vccd")
    rest = [supplies.get(line.split("=")[0] + "=", line) if line.startswith((".param vdd=", ".param vccd=")) else line
            for line in lines[end + 1:]]
    return header + "\n".join(rest) + "\n"


def nearest_locked(name):
    spec = corner_header.CORNERS[name]
    process = "ss" if spec["vdd"] < 3.3 else "ff"
    return f"{process}_{'cold' if spec['temp'] < 27 else 'hot'}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_one(job):
    folder = job["folder"]
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", job["deck"]], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        text = handle.read()
    values, faults = read_figures(job["bench"], text)
    if result.returncode != 0:
        faults.insert(0, f"ngspice exit {result.returncode}")
    derive(job["bench"], values, corner_header.CORNERS[job["crossing"]]["vdd"])
    misses = judge(job["bench"], values)
    return dict(job, values=values, faults=faults, misses=misses)


def prepare(args, names):
    jobs = []
    header_folder = os.path.join(args.out, "hdr")
    os.makedirs(header_folder, exist_ok=True)
    headers = {}
    for name in names:
        headers[name] = corner_header.header(name)
        with open(os.path.join(header_folder, f"{name}.spice"), "w") as handle:
            handle.write(headers[name])

    for name in names:
        for bench in args.benches:
            folder = os.path.join(args.out, name, bench)
            shutil.rmtree(folder, ignore_errors=True)
            os.makedirs(folder)
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as handle:
                handle.write(block_deck(bench, os.path.join(header_folder, f"{name}.spice")))
            jobs.append(dict(crossing=name, bench=bench, folder=folder, deck="deck.sp",
                             built="block testbench"))

    if args.cmsweep_from:
        source = os.path.abspath(args.cmsweep_from)
        spiceinit = os.path.join(source, "spice", ".spiceinit")
        for name in names:
            if corner_header.CORNERS[name]["process"] not in ("sf", "fs"):
                continue
            locked = nearest_locked(name)
            origin = os.path.join(source, "spec", "cmsweep", locked)
            for needed in ("run.sp", "cells.spice"):
                if not os.path.isfile(os.path.join(origin, needed)):
                    raise SystemExit(f"crossings: no {needed} in {origin}")
            if not os.path.isfile(spiceinit):
                raise SystemExit(f"crossings: no {spiceinit}")
            folder = os.path.join(args.out, name, "cmsweep")
            shutil.rmtree(folder, ignore_errors=True)
            os.makedirs(folder)
            shutil.copy(os.path.join(origin, "cells.spice"), folder)
            shutil.copy(spiceinit, folder)
            with open(os.path.join(origin, "run.sp")) as handle:
                deck = swap_header(handle.read(), headers[name])
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(deck)
            jobs.append(dict(crossing=name, bench="cmsweep", folder=folder, deck="run.sp",
                             built=f"{locked} sign-off deck, header swapped"))
    return jobs


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def shown(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def write_tables(results, path):
    benches = []
    for result in results:
        if result["bench"] not in benches:
            benches.append(result["bench"])
    lines = []
    for bench in benches:
        rows = [r for r in results if r["bench"] == bench]
        columns = COLUMNS[bench]
        lines.append(f"== {bench}")
        header = ["crossing", "deck"] + list(columns) + ["misses"]
        table = [header]
        for row in rows:
            notes = row["faults"] + row["misses"]
            table.append([row["crossing"], row["built"]]
                         + [shown(row["values"][c]) if c in row["values"] else "-" for c in columns]
                         + ["; ".join(notes) or "none"])
        widths = [max(len(line[i]) for line in table) for i in range(len(header) - 1)]
        for line in table:
            lines.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)) + "  " + line[-1])
        lines.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(lines))

    # every figure, one a line
    with open(os.path.splitext(path)[0] + ".tsv", "w") as handle:
        handle.write("crossing\tbench\tfigure\tvalue\n")
        for result in results:
            for name, value in result["values"].items():
                handle.write(f"{result['crossing']}\t{result['bench']}\t{name}\t{shown(value)}\n")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--crossings", nargs="+", default=["tt"] + list(corner_header.CROSSINGS),
                        choices=sorted(corner_header.CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BLOCK_BENCHES), choices=BLOCK_BENCHES)
    parser.add_argument("--cmsweep-from", help="signoff sim output holding cmsweep at the locked corners")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 4:
        parser.error("--workers must be 1 to 4")
    if shutil.which("ngspice") is None:
        raise SystemExit("crossings: ngspice not found")
    args.out = os.path.abspath(args.out)

    jobs = prepare(args, args.crossings)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run_one, jobs))

    print(write_tables(results, os.path.join(args.out, "figures.txt")))

    faults = [(r["crossing"], r["bench"], f) for r in results for f in r["faults"]]
    misses = [(r["crossing"], r["bench"], m) for r in results for m in r["misses"]]
    for crossing, bench, fault in faults:
        print(f"FAULT {bench} at {crossing}: {fault}")
    for crossing, bench, miss in misses:
        print(f"MISS  {bench} at {crossing}: {miss}")
    print(f"crossings: {len(results)} runs, {len(faults)} faults, {len(misses)} misses")
    return 1 if faults or misses else 0


if __name__ == "__main__":
    sys.exit(main())
