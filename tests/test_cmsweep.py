# ----------------------------------------------------------------------------
# test_cmsweep.py   Loop gain of the cmsweep deck on a linear follower
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DESIGN_INCLUDE = ".include design/fanrail.spice"
STAND_IN = os.path.join(ROOT, "tests", "cases", "linear_follower.spice")

# stand-in and bench load
GM      = 1e-3
R_GAIN  = 1e6
C_GAIN  = 4e-12
R_OUT   = 200.0
C_INN   = 10e-12
R_LOAD  = 10e3
C_LOAD  = 5e-12


def loop_gain(frequency):
    s = 2j * np.pi * frequency
    gain = 1 / (1 / R_GAIN + s * C_GAIN)
    load = 1 / (1 / R_LOAD + s * C_LOAD)
    source = 1 / (1 / R_OUT + 1 / load)
    driven = 1 / (s * C_INN)
    return GM * gain * load / (R_OUT + load) * driven / (source + driven)


def expected_margins():
    """UGF in MHz and phase margin in degrees of the stand-in's loop."""
    frequency = np.logspace(6, 9, 30001)
    level = -np.log(np.abs(loop_gain(frequency)))
    assert np.all(np.diff(level) > 0) and level[0] < 0 < level[-1]
    ugf = 10 ** np.interp(0.0, level, np.log10(frequency))
    return ugf / 1e6, 180 + np.degrees(np.angle(loop_gain(ugf)))


def stand_in_deck(folder):
    with open(os.path.join(ROOT, "benches", "cmsweep.sp")) as handle:
        lines = handle.read().splitlines()
    assert lines.count(DESIGN_INCLUDE) == 1

    deck = [lines[0], ".param vdd=3.3", ".param vccd=1.8"]
    for line in lines[1:]:
        if line == DESIGN_INCLUDE:
            line = f".include {STAND_IN}"
        elif line.startswith(".include "):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        deck.append(line)
    (folder / "cmsweep.sp").write_text("\n".join(deck) + "\n")


def run_deck(folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    stand_in_deck(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "cmsweep.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.startswith("Error")], log[-2000:]
    return log


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]}")
    return value


# ----------------------------------------------------------------------------
# Deck on the stand-in
# ----------------------------------------------------------------------------

def test_deck_measures_the_known_loop(tmp_path):
    log = run_deck(tmp_path)
    ugf, margin = expected_margins()

    # tolerances cover the deck's linear interpolation at 16 points a decade
    assert figure(log, "ugf_min_mhz") == pytest.approx(ugf, rel=0.01)
    assert figure(log, "ugf_max_mhz") == pytest.approx(ugf, rel=0.01)
    assert figure(log, "pm_min_deg") == pytest.approx(margin, abs=0.3)
    assert figure(log, "crossing_faults") == 0

    # 0.1 V to 3.2 V in 50 mV steps
    assert figure(log, "sweep_points") == 63


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log", [
    "ugf_max_mhz = 33.2\npm_min_deg = 58.5\n",
    "ugf_min_mhz = 33.2x\n",
    "ugf_min_mhz =\n",
    "ugf_min_mhz = nan\n",
    "ugf_min_mhz = 33.2\nugf_min_mhz = 30.1\n",
])
def test_garbled_figure_fails(log):
    with pytest.raises(ValueError):
        figure(log, "ugf_min_mhz")
