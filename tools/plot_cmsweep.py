#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_cmsweep.py   UGF and phase margin against common mode
# ----------------------------------------------------------------------------
"""Plot the per-point lines of cmsweep run logs, one curve per corner."""
import argparse
import re
import sys

POINT = re.compile(r"^point vcm=(\S+) ugf_mhz=(\S+) pm_deg=(\S+)(?: \w+=\S+)*\s*$")


class LogError(RuntimeError):
    pass


def read_points(path):
    """(vcm, ugf, pm) rows of one run log; a point line that does not parse fails."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise LogError(f"cannot read {path}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith("point "):
                continue
            match = POINT.match(line)
            if not match:
                raise LogError(f"{path}:{number}: unparsed point line")
            try:
                rows.append(tuple(float(value) for value in match.groups()))
            except ValueError as error:
                raise LogError(f"{path}:{number}: bad number") from error
    if not rows:
        raise LogError(f"{path}: no point lines")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("logs", nargs="+", help="CORNER=PATH")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for item in args.logs:
        corner, path = item.split("=", 1)
        rows = read_points(path)
        vcm = [row[0] for row in rows]
        top.plot(vcm, [row[1] for row in rows], label=corner)
        bottom.plot(vcm, [row[2] for row in rows], label=corner)
    top.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(55, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("UGF (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input common mode (V)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
