#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py   Untrimmed follower offset over mismatch, and DAC range
# ----------------------------------------------------------------------------
"""Untrimmed follower offset over fixed-seed mismatch samples at tt, and the
range of each trim DAC referred to the input at tt, ss_cold and ff_hot."""
import argparse
import math
import os
import queue
import re
import subprocess
import sys
import threading

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_header  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["fanrail_bias", "fanrail_core", "fanrail_out", "fanrail_trimdac", "fanrail_lvl"]
POINTS = ["lo", "mid", "hi"]
FIGURES = [f"vos_{point}_mv" for point in POINTS]
MID_SCALE = 32
RANGE_CORNERS = ["tt", "ss_cold", "ff_hot"]

# same interpreter settings as the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_pins(prefix, code):
    lines = []
    for bit in range(6):
        rail = "vccd" if (code >> bit) & 1 else "0"
        lines.append(f"R{prefix}{bit}  {prefix}{bit}  {rail:<4} 1k")
    return lines


def deck(corner, seed, mismatch, code_p=MID_SCALE, code_n=MID_SCALE):
    """Follower at 0.3 V, mid-supply and VDD - 0.3 V, each held 4 us."""
    lines = [f"Fanrail follower offset, {corner}, seed {seed}, codes {code_p} {code_n}"]
    lines.append(corner_header.header(corner, mismatch=mismatch, seed=seed))
    for cell in CELLS:
        lines.append(f".include {ROOT}/design/{cell}.spice")
    lines.append(f".include {ROOT}/design/fanrail.spice")
    lines.append(f".include {ROOT}/benches/common/supplies.inc")
    lines += [
        "",
        "* logic pins through 1 kOhm, test mode off",
        "Rtest test 0    1k",
        "Rpark park 0    1k",
    ]
    lines += code_pins("tp", code_p)
    lines += code_pins("tn", code_n)
    lines += [
        "",
        "* follower, input through 1 kOhm",
        "* The levels rise, because the N DAC's diode carries almost no current at",
        "* 0.3 V and would be slow to discharge after a higher level.",
        "Vin  in_src 0 pwl(0 0.3 4u 0.3 4.05u {vdd/2} 8u {vdd/2} 8.05u {vdd-0.3} 12u {vdd-0.3})",
        "Rin  in_src inp 1k",
        "Xdut vdda 0 vccd inp out out iref test park tp0 tp1 tp2 tp3 tp4 tp5",
        "+    tn0 tn1 tn2 tn3 tn4 tn5 cmp fanrail",
        "",
        ".control",
        "set num_threads=1",
        "save v(out) v(inp)",
        "tran 10n 12u",
        "let err = v(out) - v(inp)",
        "meas tran e_lo  avg err from=3u  to=4u",
        "meas tran e_mid avg err from=7u  to=8u",
        "meas tran e_hi  avg err from=11u to=12u",
        "let vos_lo_mv  = 1000*e_lo",
        "let vos_mid_mv = 1000*e_mid",
        "let vos_hi_mv  = 1000*e_hi",
        'echo "vos_lo_mv = $&vos_lo_mv"',
        'echo "vos_mid_mv = $&vos_mid_mv"',
        'echo "vos_hi_mv = $&vos_hi_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------

def read_figures(text, names=FIGURES):
    """The value printed for each name, exactly once, as a finite number."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise RunError(f"{name}: printed {len(found)} times")
        value = found[0].strip()
        if not re.fullmatch(NUMBER, value):
            raise RunError(f"{name}: unreadable value '{value}'")
        number = float(value)
        if not math.isfinite(number):
            raise RunError(f"{name}: not finite")
        figures[name] = number
    return figures


# ngspice can finish with status 0 after these
FATAL = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*no such vector)", re.M)


def check_log(text, returncode):
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode}")
    fault = FATAL.search(text)
    if fault:
        raise RunError(f"ngspice reported: {fault.group(0).strip()}")


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise ValueError("no values")
    array = numpy.asarray(values, dtype=float)
    return float(array[numpy.argmax(numpy.abs(array))])


def sigma(values):
    array = numpy.asarray(values, dtype=float)
    if array.size < 2:
        raise ValueError("sigma needs two values or more")
    return float(numpy.std(array, ddof=1))


def reach(err_mid_scale, err_code0, err_code63):
    """Lowest and highest mid-scale offset that some code in 0 to 63 nulls.

    A higher code lowers the offset, so a sample with offset x at mid-scale
    reaches x + (err_code63 - err_mid_scale) up to x + (err_code0 - err_mid_scale).
    """
    if err_code0 <= err_code63:
        raise ValueError("the offset must fall from code 0 to code 63")
    return err_mid_scale - err_code0, err_mid_scale - err_code63


def share_inside(values, low, high):
    array = numpy.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError("no values")
    return float(numpy.mean((array >= low) & (array <= high)))


def dac_range(err_code0, err_code63):
    """Correction from code 0 to code 63 referred to the input."""
    span = err_code0 - err_code63
    if span <= 0:
        raise ValueError("the offset must fall from code 0 to code 63")
    return span


def range_in_sigma(span, spread):
    """How many sigma the range reaches to either side of its centre."""
    if spread <= 0:
        raise ValueError("sigma must be positive")
    return span / 2 / spread


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, workers):
        self.folder = folder
        self.workers = workers

    def worker_folder(self, index):
        path = os.path.join(self.folder, f"worker{index}")
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        return path

    def run(self, jobs):
        """Run (name, deck text) jobs; figures by name, in the order given."""
        pending = queue.Queue()
        for job in jobs:
            pending.put(job)
        figures = {}
        failures = []
        stop = threading.Event()

        def serve(index):
            folder = self.worker_folder(index)
            while not stop.is_set():
                try:
                    name, text = pending.get_nowait()
                except queue.Empty:
                    return
                try:
                    figures[name] = self.run_one(folder, name, text)
                except RunError as error:
                    failures.append(error)
                    stop.set()

        threads = [threading.Thread(target=serve, args=(index,)) for index in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise failures[0]
        return [figures[name] for name, _ in jobs]

    def run_one(self, folder, name, text):
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True)
        except FileNotFoundError:
            raise RunError("ngspice is not installed")
        log = done.stdout + done.stderr
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        try:
            check_log(log, done.returncode)
            return read_figures(log)
        except RunError as error:
            raise RunError(f"{name}: {error} (log {folder}/{name}.log)")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(samples, ranges, vdd):
    """Text of the tables, from sample figures and the nominal code runs."""
    lines = []
    tt = ranges["tt"]
    windows = {
        "lo": reach(tt[(MID_SCALE, MID_SCALE)]["vos_lo_mv"], tt[(0, MID_SCALE)]["vos_lo_mv"],
                    tt[(63, MID_SCALE)]["vos_lo_mv"]),
        "mid": reach(tt[(MID_SCALE, MID_SCALE)]["vos_mid_mv"], tt[(0, 0)]["vos_mid_mv"],
                     tt[(63, 63)]["vos_mid_mv"]),
        "hi": reach(tt[(MID_SCALE, MID_SCALE)]["vos_hi_mv"], tt[(MID_SCALE, 0)]["vos_hi_mv"],
                    tt[(MID_SCALE, 63)]["vos_hi_mv"]),
    }
    levels = {"lo": "0.3 V", "mid": f"{vdd / 2:.2f} V", "hi": f"{vdd - 0.3:.1f} V"}
    sigmas = {}
    lines.append(f"Untrimmed follower offset, tt, {len(samples)} samples, codes at mid-scale")
    lines.append(f"{'input':<8}{'mean mV':>10}{'sigma mV':>10}{'worst mV':>10}"
                 f"{'reach mV':>18}{'inside':>9}")
    for point in POINTS:
        values = [sample[f"vos_{point}_mv"] for sample in samples]
        sigmas[point] = sigma(values)
        low, high = windows[point]
        lines.append(f"{levels[point]:<8}{numpy.mean(values):>10.3f}{sigmas[point]:>10.3f}"
                     f"{worst(values):>10.3f}{low:>9.2f}{high:>9.2f}"
                     f"{100 * share_inside(values, low, high):>8.1f}%")
    lines.append("")
    lines.append("DAC range referred to the input, code 0 to code 63, nominal devices")
    lines.append(f"{'corner':<10}{'P at 0.3 V mV':>15}{'N at VDD-0.3 V mV':>19}"
                 f"{'P in sigma':>12}{'N in sigma':>12}")
    for corner in RANGE_CORNERS:
        codes = ranges[corner]
        range_p = dac_range(codes[(0, MID_SCALE)]["vos_lo_mv"], codes[(63, MID_SCALE)]["vos_lo_mv"])
        range_n = dac_range(codes[(MID_SCALE, 0)]["vos_hi_mv"], codes[(MID_SCALE, 63)]["vos_hi_mv"])
        lines.append(f"{corner:<10}{range_p:>15.2f}{range_n:>19.2f}"
                     f"{range_in_sigma(range_p, sigmas['lo']):>12.2f}"
                     f"{range_in_sigma(range_n, sigmas['hi']):>12.2f}")
    lines.append("")
    lines.append("Reach is the band of mid-scale offsets that some code nulls, from the nominal runs")
    lines.append("at tt (mid-supply: both codes moved together). The range in sigma is half the")
    lines.append("range over the tt sigma of the samples at that trim point.")
    return "\n".join(lines)


def range_codes():
    return [(MID_SCALE, MID_SCALE), (0, MID_SCALE), (63, MID_SCALE), (MID_SCALE, 0), (MID_SCALE, 63),
            (0, 0), (63, 63)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=4, choices=range(1, 5))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "mismatch"))
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("at least two samples")

    runner = Runner(args.folder, args.workers)
    jobs = []
    for corner in RANGE_CORNERS:
        for code_p, code_n in range_codes():
            jobs.append((f"range_{corner}_p{code_p}_n{code_n}",
                         deck(corner, 1, False, code_p, code_n)))
    seeds = range(args.first_seed, args.first_seed + args.samples)
    for seed in seeds:
        jobs.append((f"sample_{seed}", deck("tt", seed, True)))

    try:
        figures = runner.run(jobs)
    except RunError as error:
        print(f"mismatch: FAIL: {error}")
        return 1

    ranges = {corner: {} for corner in RANGE_CORNERS}
    index = 0
    for corner in RANGE_CORNERS:
        for codes in range_codes():
            ranges[corner][codes] = figures[index]
            index += 1
    samples = figures[index:]

    with open(os.path.join(args.folder, "samples.csv"), "w") as handle:
        handle.write("seed," + ",".join(FIGURES) + "\n")
        for seed, sample in zip(seeds, samples):
            handle.write(f"{seed}," + ",".join(f"{sample[name]:.6g}" for name in FIGURES) + "\n")
    try:
        text = report(samples, ranges, corner_header.CORNERS["tt"]["vdd"])
    except ValueError as error:
        print(f"mismatch: FAIL: {error}")
        return 1
    print(text)
    with open(os.path.join(args.folder, "report.txt"), "w") as handle:
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
