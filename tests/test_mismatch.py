# ----------------------------------------------------------------------------
# test_mismatch.py   Figures and statistics of the mismatch tool
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch  # noqa: E402

GOOD = "Note: x\nvos_lo_mv = 1.25\nvos_mid_mv = -0.5\nvos_hi_mv = 3e-1\n"


# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    assert mismatch.read_figures(GOOD) == {"vos_lo_mv": 1.25, "vos_mid_mv": -0.5, "vos_hi_mv": 0.3}


@pytest.mark.parametrize("text", [
    "vos_lo_mv = 1.25\nvos_mid_mv = -0.5\n",
    "vos_lo_mv = 1.25\nvos_mid_mv = \nvos_hi_mv = 0.3\n",
    "vos_lo_mv = 1.2.5\nvos_mid_mv = -0.5\nvos_hi_mv = 0.3\n",
    "vos_lo_mv = nan\nvos_mid_mv = -0.5\nvos_hi_mv = 0.3\n",
    "vos_lo_mv = 1e999\nvos_mid_mv = -0.5\nvos_hi_mv = 0.3\n",
    GOOD + "vos_lo_mv = 1.30\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(mismatch.RunError):
        mismatch.read_figures(text)


def test_error_in_log_fails():
    with pytest.raises(mismatch.RunError):
        mismatch.check_log("Error: measure e_lo failed\n" + GOOD, 0)
    with pytest.raises(mismatch.RunError):
        mismatch.check_log(GOOD, 1)
    mismatch.check_log(GOOD, 0)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_sigma_known_answer():
    assert mismatch.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert mismatch.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(2 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values, expected", [
    ([0.5, -2.0, 1.5], -2.0),
    ([1.5, -2.0, 0.5], -2.0),
    ([-1.9, 2.0], 2.0),
    ([2.0, -1.9], 2.0),
])
def test_worst_in_either_order(values, expected):
    assert mismatch.worst(values) == expected


def test_range_and_its_sign():
    assert mismatch.dac_range(5.0, -4.0) == pytest.approx(9.0)
    with pytest.raises(ValueError):
        mismatch.dac_range(-4.0, 5.0)


def test_range_in_sigma_known_answer():
    assert mismatch.range_in_sigma(9.0, 1.5) == pytest.approx(3.0)


def test_reach_is_not_mirrored():
    # codes move the offset by -2 mV up to +6 mV from mid-scale
    low, high = mismatch.reach(0.0, 6.0, -2.0)
    assert (low, high) == (pytest.approx(-6.0), pytest.approx(2.0))
    assert mismatch.share_inside([-5.0, 3.0], low, high) == pytest.approx(0.5)
    assert mismatch.share_inside([-5.0], low, high) == 1.0
    assert mismatch.share_inside([3.0], low, high) == 0.0


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_runner_reads_every_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD)
    runner = mismatch.Runner(str(tmp_path / "runs"), 2)
    figures = runner.run([(f"sample_{seed}", "deck\n") for seed in range(5)])
    assert len(figures) == 5
    assert all(figure["vos_mid_mv"] == -0.5 for figure in figures)
    assert (tmp_path / "runs" / "worker1" / ".spiceinit").exists()


@pytest.mark.parametrize("output, status", [
    ("vos_lo_mv = 1.25\n", 0),
    ("", 0),
    (GOOD, 1),
    ("Error: no such vector err\n" + GOOD, 0),
])
def test_runner_fails_on_a_bad_run(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, monkeypatch, output, status)
    runner = mismatch.Runner(str(tmp_path / "runs"), 2)
    with pytest.raises(mismatch.RunError):
        runner.run([(f"sample_{seed}", "deck\n") for seed in range(3)])


def test_runner_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    runner = mismatch.Runner(str(tmp_path / "runs"), 1)
    with pytest.raises(mismatch.RunError):
        runner.run([("sample_1", "deck\n")])
