# ----------------------------------------------------------------------------
# test_rescap_bench.py   Passive corner swap of a sign-off header
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rescap_bench  # noqa: E402

HEADER = """* run at ss, 3 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/continuous/models_resistors.spice
.include /kit/combined/corners/ss.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.temp -40
.param vdd=3.0
"""


def includes(text):
    return [line for line in text.splitlines() if line.startswith(".include")]


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_high_passives_become_low():
    swapped = rescap_bench.swap_passives(HEADER, "low")
    assert includes(swapped) == [
        ".include /kit/combined/continuous/parameters_fet_ss.spice",
        ".include /kit/combined/continuous/parameters_res_low.spice",
        ".include /kit/combined/continuous/parameters_cap_low.spice",
        ".include /kit/combined/continuous/models_resistors.spice",
        ".include /kit/combined/corners/ss.spice",
        ".include /kit/combined/rescap/res_low__cap_low.spice",
        ".include /kit/combined/rescap/res_low__cap_low__lin.spice",
    ]
    assert ".temp -40" in swapped.splitlines()
    assert ".param vdd=3.0" in swapped.splitlines()


def test_typical_uses_the_kit_names():
    swapped = rescap_bench.swap_passives(HEADER, "typical")
    assert ".include /kit/combined/continuous/parameters_res_nom.spice" in swapped
    assert ".include /kit/combined/continuous/parameters_cap_nom.spice" in swapped
    assert ".include /kit/combined/rescap/res_typical__cap_typical__lin.spice" in swapped


@pytest.mark.parametrize("header, passives", [
    (HEADER.replace(".include /kit/combined/continuous/parameters_cap_high.spice\n", ""), "low"),
    (HEADER + ".include /kit/combined/rescap/res_low__cap_low.spice\n", "low"),
    (HEADER.replace("res_high__cap_high__lin", "res_high__cap_high_lin"), "low"),
    (HEADER, "nokit"),
])
def test_broken_header_fails(header, passives):
    with pytest.raises(rescap_bench.BenchError):
        rescap_bench.swap_passives(header, passives)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_takes_header_cells_and_absolute_includes():
    deck = "Loop gain\n.include design/fanrail.spice\n.include /abs/x.inc\nVin a 0 1\n.end\n"
    lines = rescap_bench.bench_deck(deck, "/run/h.spice", "/run/cells.spice").splitlines()
    assert lines[:3] == ["Loop gain", ".include /run/h.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {os.path.join(rescap_bench.ROOT, 'design/fanrail.spice')}"
    assert lines[4:] == [".include /abs/x.inc", "Vin a 0 1", ".end"]


def test_deck_without_title_fails():
    with pytest.raises(rescap_bench.BenchError):
        rescap_bench.bench_deck(".include design/fanrail.spice\n", "/h", "/c")


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_figures_are_passed_on():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "point vcm=0.1 ugf_mhz=43.8\npm_min_deg = 57.09\nsweep_points = 57\n")
    assert rescap_bench.figures(log) == ["pm_min_deg = 57.09", "sweep_points = 57"]


@pytest.mark.parametrize("log", [
    "pm_min_deg = 57.09\nError: no such vector tloop\n",
    "pm_min_deg = 57.0x\n",
    "Note: Simulation executed from .control section\n",
    "pm_min_deg = 57.09\nNote: Transient op started\n",
])
def test_failed_log_fails(log):
    with pytest.raises(rescap_bench.BenchError):
        rescap_bench.figures(log)
