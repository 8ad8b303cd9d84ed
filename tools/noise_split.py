#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_split.py   Input noise without the kit's negative-noise devices
# ----------------------------------------------------------------------------
"""Split the .noise result of benches/noise.sp into device contributions.

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise power, which
ngspice prints as nan for that device and subtracts from the total. The
figure without that artefact sums the powers of every device whose power is
positive and refers them to the input with the bench's own gain.
"""
import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^(\S+) = (\S+)$")
SUFFIX = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")

# Miller branch switches of fanrail_out, as named in the bench's hierarchy
SWITCHES = ("xswpn", "xswpp", "xswnn", "xswnp")


class NoiseError(Exception):
    pass


def read_vectors(path):
    """Name to value of every 'name = value' line; nan where ngspice wrote one."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no noise listing")
    values = {}
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.strip()
            if not line:
                continue
            match = LINE.match(line)
            if not match:
                raise NoiseError(f"{path}:{number}: unparsed line")
            name, text = match.groups()
            try:
                values[name] = float(text)
            except ValueError as error:
                raise NoiseError(f"{path}:{number}: unparsed value") from error
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise NoiseError(f"{path}: no {name}")
    return values


def device_totals(values):
    """Each device's own output noise density, without its components."""
    totals = {}
    for name, value in values.items():
        if name in ("onoise_spectrum", "inoise_spectrum", "frequency"):
            continue
        if not name.startswith("onoise") or SUFFIX.search(name):
            continue
        totals[name] = value
    if not totals:
        raise NoiseError("no device contributions in the listing")
    return totals


def split(values):
    """Figures in nV/rtHz at the input, and the negative power in (nV)^2/Hz."""
    output = values["onoise_spectrum"]
    gain = output / values["inoise_spectrum"]
    if not gain > 0:
        raise NoiseError("no gain from the input to the output")
    totals = device_totals(values)
    positive = sum(value ** 2 for value in totals.values() if not math.isnan(value))
    negative = [name for name, value in totals.items() if math.isnan(value)]
    figures = {
        "en_100k_raw_nv": 1e9 * values["inoise_spectrum"],
        "en_100k_nv": 1e9 * math.sqrt(positive) / gain,
        "negative_power_nv2": 1e18 * (output ** 2 - positive) / gain ** 2,
        "negative_devices": len(negative),
    }
    for switch in SWITCHES:
        matches = [name for name in totals if f".xout.{switch}." in name]
        if len(matches) != 1:
            raise NoiseError(f"Miller switch {switch}: {len(matches)} entries")
        value = totals[matches[0]]
        figures[f"{switch}_negative"] = 1 if math.isnan(value) else 0
        figures[f"{switch}_nv"] = 0.0 if math.isnan(value) else 1e9 * value / gain
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_all.txt"))
    args = parser.parse_args(argv)
    try:
        figures = split(read_vectors(args.listing))
    except NoiseError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
