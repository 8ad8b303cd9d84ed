# ----------------------------------------------------------------------------
# test_corner_header.py   Corner and crossing model headers
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import corner_header  # noqa: E402

LOCKED = {
    "tt":      ("tt", 3.3, 27,  "typical", 1.8),
    "ss_cold": ("ss", 3.0, -40, "high",    1.62),
    "ss_hot":  ("ss", 3.0, 105, "high",    1.62),
    "ff_cold": ("ff", 3.6, -40, "low",     1.95),
    "ff_hot":  ("ff", 3.6, 105, "low",     1.95),
}

VCCD_WITH_VDD = {3.0: 1.62, 3.3: 1.8, 3.6: 1.95}


@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    return tmp_path


def entry(name):
    spec = corner_header.CORNERS[name]
    return (spec["process"], spec["vdd"], spec["temp"], spec["rescap"], spec["vccd"])


def test_locked_corners_unchanged():
    for name, values in LOCKED.items():
        assert entry(name) == values


def test_crossings_are_new_and_distinct():
    names = corner_header.CROSSINGS
    assert len(set(names)) == len(names) == 13
    keys = {entry(name) for name in names} | set(LOCKED.values())
    assert len(keys) == len(names) + len(LOCKED) - 1  # ss_cold is both


def test_crossing_vccd_follows_vdd():
    for name in corner_header.CROSSINGS:
        spec = corner_header.CORNERS[name]
        assert spec["vccd"] == VCCD_WITH_VDD[spec["vdd"]], name


def test_crossing_coverage():
    cases = {(s["process"], s["temp"], s["vdd"]) for s in map(corner_header.CORNERS.get, corner_header.CROSSINGS)}
    for process in ("sf", "fs"):
        for temp in (-40, 105):
            for vdd in (3.0, 3.6):
                assert (process, temp, vdd) in cases
    assert ("ss", -40, 3.6) in cases and ("ff", 105, 3.0) in cases
    rescaps = {corner_header.CORNERS[name]["rescap"] for name in ("tt_rc_high", "tt_rc_low")}
    assert rescaps == {"high", "low"}


def test_header_of_fs_crossing(kit):
    text = corner_header.header("fs_hot_3v6")
    assert "/continuous/parameters_fet_fs.spice" in text
    assert "/corners/fs.spice" in text
    assert "/rescap/res_typical__cap_typical.spice" in text
    assert "parameters_res_nom.spice" in text
    assert ".temp 105\n" in text and ".param vdd=3.6\n" in text and ".param vccd=1.95\n" in text


def test_header_of_passive_crossing(kit):
    high = corner_header.header("tt_rc_high")
    low = corner_header.header("tt_rc_low")
    assert "parameters_fet_tt.spice" in high and "parameters_fet_tt.spice" in low
    assert "res_high__cap_high.spice" in high and "parameters_cap_high.spice" in high
    assert "res_low__cap_low.spice" in low and "parameters_cap_low.spice" in low


def test_unknown_corner_fails(kit):
    with pytest.raises(ValueError):
        corner_header.header("nokit")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(SystemExit):
        corner_header.header("sf_cold")
