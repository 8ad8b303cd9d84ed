# ----------------------------------------------------------------------------
# test_plot_datasheet.py   Readers of the datasheet plot script
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_datasheet  # noqa


def test_figures_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("title\nvos_lo_mv = 0.25\nvos_hi_mv = -1.5e-1\nnote = text\n")
    assert plot_datasheet.read_figures(log) == {"vos_lo_mv": 0.25, "vos_hi_mv": -0.15}


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice error\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.read_figures(tmp_path / "absent.log")


def test_columns_checked(tmp_path):
    table = tmp_path / "data.txt"
    table.write_text(" 1e3 2e-8\n 1e4 1e-8\n")
    assert plot_datasheet.read_columns(table, 2) == [[1e3, 2e-8], [1e4, 1e-8]]
    table.write_text(" 1e3 2e-8\n 1e4\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.read_columns(table, 2)
    table.write_text(" 1e3 nan?\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.read_columns(table, 2)


def test_trim_sample_missing_figure_fails(tmp_path):
    folder = tmp_path / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vos_untrimmed_lo_mv = 1\nvos_untrimmed_hi_mv = 2\nvos_lo_mv = 0.1\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.trim_samples(tmp_path)
    (folder / "run.log").write_text("vos_untrimmed_lo_mv = 1\nvos_untrimmed_hi_mv = 2\nvos_lo_mv = 0.1\nvos_hi_mv = -0.2\n")
    assert plot_datasheet.trim_samples(tmp_path)[0]["vos_hi_mv"] == -0.2


def test_gm_points_read_and_garbled_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("point vcm=0.1 gm_us=1225.5\npoint vcm=0.15 gm_us=1230\ngm_ratio = 1.2\n")
    assert plot_datasheet.gm_points(log) == [(0.1, 1225.5), (0.15, 1230.0)]
    log.write_text("point vcm=0.1 gm=1225.5\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.gm_points(log)


def test_model_curves_need_both_curves(tmp_path):
    path = tmp_path / "model_curves.json"
    path.write_text('{"drift": {}}')
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.model_curves(path)
    path.write_text("not json")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.model_curves(path)


def test_crossover_points_read_and_garbled_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("crossover vcm=0.1 err_mv=0.0215\ncrossover vcm=0.15 err_mv=-1.2e-2\n"
                   "crossover_span_mv = 0.18\n")
    assert plot_datasheet.crossover_points(log) == [(0.1, 0.0215), (0.15, -0.012)]
    log.write_text("crossover vcm=0.1 err=0.02\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.crossover_points(log)
    log.write_text("crossover_span_mv = 0.18\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.crossover_points(log)


def test_step_window_from_the_edge():
    rows = [[t * 1e-9, 0.0, t * 1e-9, 0.2 + t * 1e-3, t * 1e-9, 0.0] for t in range(990, 1500, 10)]
    time, sample = plot_datasheet.step_window(rows, 1.0e-6)
    assert time[0] == pytest.approx(0.0)
    assert 390.0 <= time[-1] <= 400.0
    assert sample[0] == pytest.approx(1.2)
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.step_window(rows, 5e-6)
