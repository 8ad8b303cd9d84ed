# ----------------------------------------------------------------------------
# test_plot_cmsweep.py   Point-line reader of the cmsweep plot
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_cmsweep  # noqa: E402


def test_points_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: x\npoint vcm=0.1 ugf_mhz=38.3 pm_deg=55.2\n"
                   "fu = 1\npoint vcm=0.15 ugf_mhz=40 pm_deg=-12.5\n")
    assert plot_cmsweep.read_points(str(log)) == [(0.1, 38.3, 55.2), (0.15, 40.0, -12.5)]


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot_cmsweep.LogError):
        plot_cmsweep.read_points(str(tmp_path / "absent.log"))


def test_garbled_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("point vcm=0.1 ugf_mhz=38.3 pm_deg=55.2\npoint vcm=0.15 ugf_mhz= pm_deg=4\n")
    with pytest.raises(plot_cmsweep.LogError):
        plot_cmsweep.read_points(str(log))


def test_log_without_points_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    with pytest.raises(plot_cmsweep.LogError):
        plot_cmsweep.read_points(str(log))


def test_point_with_crossing_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("point vcm=0.3 ugf_mhz=26.7 pm_deg=80.0 crossings=1\n")
    assert plot_cmsweep.read_points(str(log)) == [(0.3, 26.7, 80.0)]
