# ----------------------------------------------------------------------------
# test_crossings.py   Figure reading and deck header swap of crossings.py
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

FADE_LOG = """Circuit: Fanrail fade
Warning: Dynamic gmin stepping failed
e_code0             =  -2.517200e-04 from=  5.000000e-06 to=  6.000000e-06
offset_code0_mv = -0.25172
offset_code63_mv = -0.256164
fade_shift_mv = -0.0044437
failures = 0
"""

SIGNOFF_DECK = """* run at ss, 3 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.include /kit/continuous/parameters_fet_ss.spice
.option seed=1
.temp -40
.param vdd=3.0
.param vccd=1.62
.include cells.spice
Vin in_src 0 dc 1.65
.control
.endc
.param vdd=3.0
.param vccd=1.62
.end
"""

CROSSING_HEADER = "* models at sf_hot_3v6\n.temp 105\n.param vdd=3.6\n.param vccd=1.95\n"


# reading
def test_fade_figures_read():
    values, faults = crossings.read_figures("fade", FADE_LOG)
    assert faults == []
    assert values["offset_code0_mv"] == pytest.approx(-0.25172)
    assert values["fade_shift_mv"] == pytest.approx(-0.0044437)
    assert values["failures"] == 0


def test_missing_figure_is_a_fault():
    values, faults = crossings.read_figures("fade", FADE_LOG.replace("failures = 0\n", ""))
    assert faults == ["failures not printed"]
    assert "failures" not in values


def test_garbled_and_nan_figures_are_faults():
    text = FADE_LOG.replace("-0.0044437", "-0.00x4").replace("-0.256164", "nan")
    values, faults = crossings.read_figures("fade", text)
    assert "fade_shift_mv = -0.00x4 is not a number" in faults
    assert "offset_code63_mv = nan is not finite" in faults


def test_repeated_figure_is_a_fault():
    _, faults = crossings.read_figures("fade", FADE_LOG + "failures = 1\n")
    assert faults == ["failures printed 2 times"]


def test_section_qualifies_names():
    printed = crossings.parse_figures("step = 1\n--- isense 10u testh 1\nstep = 2\n"
                                      "--- code 63, IOUTR - IOUTL (nominal 63/91 = 0.692)\nfailures = 0\n")
    assert printed == {"step": ["1"], "step[isense 10u testh 1]": ["2"], "failures[code 63]": ["0"]}


def test_core_sentinel_is_a_fault():
    text = "\n".join(f"{name} = 1" for name in crossings.FIGURES["core"]).replace("vcm_p_sat = 1", "vcm_p_sat = -1")
    values, faults = crossings.read_figures("core", text)
    assert faults == ["vcm_p_sat not found by the testbench"]
    assert "vcm_p_sat" not in values and "headroom_sum" not in values


# judging
def test_judge_bounds_in_both_directions():
    low = dict(ugf_min_mhz=19.9, pm_min_deg=60, ugf_ratio=1.2, crossing_faults=0, points_missing=0)
    high = dict(ugf_min_mhz=40, pm_min_deg=54.9, ugf_ratio=2.6, crossing_faults=0, points_missing=0)
    assert crossings.judge("cmsweep", low) == ["ugf_min_mhz = 19.9 (ugf_min)"]
    assert crossings.judge("cmsweep", high) == ["pm_min_deg = 54.9 (phase_margin)", "ugf_ratio = 2.6 (ugf_spread)"]


def test_judge_unread_figure_misses():
    assert crossings.judge("lvl", {}) == ["failures unread (testbench check)"]


def test_core_gm_ratio_and_missing_points():
    values = dict(gm_total_min=1e-3, gm_total_max=2.6e-3)
    crossings.derive("core", values, 3.3)
    assert values["gm_ratio"] == pytest.approx(2.6)
    assert crossings.judge("core", dict(values, bench_fail=0)) == ["gm_ratio = 2.6 (ugf_spread, input stage alone)"]
    dead = dict(gm_total_min=0.0, gm_total_max=1e-3, bench_fail=0)
    crossings.derive("core", dead, 3.0)
    assert crossings.judge("core", dead) == ["gm_ratio = inf (ugf_spread, input stage alone)"]
    sweep = dict(sweep_points=68)
    crossings.derive("cmsweep", sweep, 3.6)
    assert sweep["points_missing"] == 1


# decks
def test_swap_header():
    deck = crossings.swap_header(SIGNOFF_DECK, CROSSING_HEADER)
    assert deck.startswith(CROSSING_HEADER + ".include cells.spice\n")
    assert ".temp -40" not in deck and "parameters_fet_ss" not in deck
    assert "Vin in_src 0 dc 1.65" in deck
    # the repeated supply parameters after the control block follow the crossing
    assert ".param vdd=3.0" not in deck and ".param vccd=1.62" not in deck
    assert deck.count(".param vdd=3.6") == 2 and deck.count(".param vccd=1.95") == 2


def test_swap_header_needs_whole_header():
    with pytest.raises(SystemExit):
        crossings.swap_header(SIGNOFF_DECK.replace(".temp -40\n", ""), CROSSING_HEADER)
    with pytest.raises(SystemExit):
        crossings.swap_header(SIGNOFF_DECK.replace(".param vccd=1.62\n", ""), CROSSING_HEADER)


def test_block_deck_swaps_header_once():
    deck = crossings.block_deck("core", "/headers/sf_cold.spice")
    assert ".include /headers/sf_cold.spice" in deck
    assert "build/hdr/tt.spice" not in deck
    assert f".include {crossings.ROOT}/design/fanrail_core.spice" in deck
    assert "wrdata sweep.txt" in deck


def test_nearest_locked_corner():
    assert crossings.nearest_locked("sf_cold") == "ss_cold"
    assert crossings.nearest_locked("fs_hot_3v6") == "ff_hot"
