# ----------------------------------------------------------------------------
# test_gmid_tables.py   Measurement code of the gm/ID table script
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gmid_tables  # noqa: E402

THERMAL_VOLTAGE = 0.025852
SLOPE = 1.5


def test_exponential_gives_inverse_n_ut():
    vgs = np.arange(0.2, 0.6, 0.01)
    drain_current = 1e-12 * np.exp(vgs / (SLOPE * THERMAL_VOLTAGE))
    _, gm_id = gmid_tables.derive(vgs, drain_current)
    expected = 1 / (SLOPE * THERMAL_VOLTAGE)
    assert np.allclose(gm_id[1:-1], expected, rtol=0.02)


def test_square_law_gives_two_over_overdrive():
    vgs = np.arange(1.0, 2.0, 0.01)
    drain_current = 1e-4 * (vgs - 0.7) ** 2
    gm, gm_id = gmid_tables.derive(vgs, drain_current)
    assert np.allclose(gm_id[1:-1], 2 / (vgs[1:-1] - 0.7), rtol=0.01)
    assert np.all(gm[1:-1] > 0)


def test_falling_current_is_refused():
    vgs = np.arange(0.2, 0.6, 0.01)
    with pytest.raises(gmid_tables.SweepError):
        gmid_tables.derive(vgs, -1e-12 * np.exp(vgs / 0.04))


def test_unsorted_sweep_is_refused():
    vgs = np.array([0.3, 0.2, 0.4, 0.5])
    with pytest.raises(gmid_tables.SweepError):
        gmid_tables.derive(vgs, np.ones(4))


def test_missing_output_fails(tmp_path):
    with pytest.raises(gmid_tables.SweepError):
        gmid_tables.read_wrdata(str(tmp_path / "absent.dat"))


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    good = " ".join(["0.1"] * 10)
    path.write_text("\n".join([good] * 6 + ["Error: no such vector vgs"]) + "\n")
    with pytest.raises(gmid_tables.SweepError):
        gmid_tables.read_wrdata(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("\n".join([" ".join(["0.1"] * 10)] * 6 + ["0.1 0.2 0.3"]) + "\n")
    with pytest.raises(gmid_tables.SweepError):
        gmid_tables.read_wrdata(str(path))


def test_columns_are_taken_in_order(tmp_path):
    path = tmp_path / "ordered.dat"
    rows = [" ".join(f"{k} {k * 10 + j}" for j in range(5)) for k in range(1, 7)]
    path.write_text("\n".join(rows) + "\n")
    data = gmid_tables.read_wrdata(str(path))
    assert data.shape == (6, 5)
    assert data[2, 0] == 30 and data[2, 4] == 34
