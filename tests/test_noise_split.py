# ----------------------------------------------------------------------------
# test_noise_split.py   Device split of the .noise listing
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise_split  # noqa: E402

FET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"


def listing(pair_nv=(3.0, 4.0), gain=1.0, negative_switch=False, extra=""):
    """A listing whose positive devices are the pair and three switches of zero noise."""
    first, second = (value * 1e-9 for value in pair_nv)
    output = math.hypot(first, second)
    lines = [
        f"onoise.m.xdut.xcore.xmn1.{FET} = {first:e}",
        f"onoise.m.xdut.xcore.xmn1.{FET}.id = {first:e}",
        f"onoise.m.xdut.xcore.xmn2.{FET} = {second:e}",
        f"onoise.m.xdut.xcore.xmn2.{FET}.1overf = {second:e}",
        f"onoise.m.xdut.xout.xswpn.{FET} = 0.000000e+00",
        f"onoise.m.xdut.xout.xswpp.{PFET} = 0.000000e+00",
        f"onoise.m.xdut.xout.xswnp.{PFET} = 0.000000e+00",
        f"onoise.m.xdut.xout.xswnn.{FET} = {'-nan' if negative_switch else '0.000000e+00'}",
        f"onoise_spectrum = {output:e}",
        f"inoise_spectrum = {output / gain:e}",
    ]
    return "\n".join(lines) + "\n" + extra


def run(tmp_path, text):
    path = tmp_path / "noise_all.txt"
    path.write_text(text)
    return noise_split.split(noise_split.read_vectors(str(path)))


def test_known_sum(tmp_path):
    figures = run(tmp_path, listing())
    assert figures["en_100k_nv"] == pytest.approx(5.0, rel=1e-4)
    assert figures["negative_devices"] == 0


def test_gain_divides(tmp_path):
    figures = run(tmp_path, listing(gain=2.0))
    assert figures["en_100k_nv"] == pytest.approx(2.5, rel=1e-4)


def test_negative_switch_left_out(tmp_path):
    # the total reads 5 nV, but the pair alone makes 6 nV: the nan switch took power away
    text = listing(pair_nv=(3.0, 4.0), negative_switch=True)
    text = text.replace(f"xmn2.{FET} = 4.000000e-09", f"xmn2.{FET} = {math.sqrt(27) * 1e-9:e}")
    figures = run(tmp_path, text)
    assert figures["xswnn_negative"] == 1
    assert figures["xswpn_negative"] == 0
    assert figures["en_100k_nv"] == pytest.approx(6.0, rel=1e-4)
    assert figures["en_100k_raw_nv"] == pytest.approx(5.0, rel=1e-4)
    assert figures["negative_power_nv2"] == pytest.approx(-11.0, rel=1e-3)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(noise_split.NoiseError):
        noise_split.read_vectors(str(tmp_path / "absent.txt"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(noise_split.NoiseError):
        run(tmp_path, listing(extra="onoise_spectrum 3e-9\n"))


def test_missing_switch_fails(tmp_path):
    text = "\n".join(line for line in listing().splitlines() if ".xswpp." not in line) + "\n"
    with pytest.raises(noise_split.NoiseError):
        run(tmp_path, text)


def test_missing_total_fails(tmp_path):
    text = "\n".join(line for line in listing().splitlines() if "inoise" not in line) + "\n"
    with pytest.raises(noise_split.NoiseError):
        run(tmp_path, text)
