#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corner_header.py   SKY130 model header for a corner or crossing
# ----------------------------------------------------------------------------
"""Write the model lines of one corner or crossing, kit files included directly.

The kit's .lib call costs about 12 s a run, so own decks include the corner
files one by one, as the sign-off run does.
"""
import argparse
import os
import sys

# corner table, as locked for sign-off
CORNERS = {
    "tt":      dict(process="tt", vdd=3.3, temp=27,  rescap="typical", vccd=1.8),
    "ss_cold": dict(process="ss", vdd=3.0, temp=-40, rescap="high",    vccd=1.62),
    "ss_hot":  dict(process="ss", vdd=3.0, temp=105, rescap="high",    vccd=1.62),
    "ff_cold": dict(process="ff", vdd=3.6, temp=-40, rescap="low",     vccd=1.95),
    "ff_hot":  dict(process="ff", vdd=3.6, temp=105, rescap="low",     vccd=1.95),
    # crossings, outside sign-off
    "sf_hot":      dict(process="sf", vdd=3.0, temp=105, rescap="typical", vccd=1.62),
    "ss_cold_3v6": dict(process="ss", vdd=3.6, temp=-40, rescap="high",    vccd=1.95),
    "ff_hot_3v0":  dict(process="ff", vdd=3.0, temp=105, rescap="low",     vccd=1.62),
    "sf_cold":     dict(process="sf", vdd=3.0, temp=-40, rescap="typical", vccd=1.62),
    "sf_cold_3v6": dict(process="sf", vdd=3.6, temp=-40, rescap="typical", vccd=1.95),
    "sf_hot_3v6":  dict(process="sf", vdd=3.6, temp=105, rescap="typical", vccd=1.95),
    "fs_cold":     dict(process="fs", vdd=3.0, temp=-40, rescap="typical", vccd=1.62),
    "fs_cold_3v6": dict(process="fs", vdd=3.6, temp=-40, rescap="typical", vccd=1.95),
    "fs_hot":      dict(process="fs", vdd=3.0, temp=105, rescap="typical", vccd=1.62),
    "fs_hot_3v6":  dict(process="fs", vdd=3.6, temp=105, rescap="typical", vccd=1.95),
    "tt_rc_high":  dict(process="tt", vdd=3.3, temp=27,  rescap="high",    vccd=1.8),
    "tt_rc_low":   dict(process="tt", vdd=3.3, temp=27,  rescap="low",     vccd=1.8),
}

# Crossings run once before the corners close. Slow and cold at 3.0 V is the
# locked ss_cold corner itself, so only the block testbenches are new there.
CROSSINGS = ("ss_cold", "ss_cold_3v6", "ff_hot_3v0",
             "sf_cold", "sf_cold_3v6", "sf_hot", "sf_hot_3v6",
             "fs_cold", "fs_cold_3v6", "fs_hot", "fs_hot_3v6",
             "tt_rc_high", "tt_rc_low")

RESCAP_NAMES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("corner_header: PDK_ROOT is not set")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    if not os.path.isdir(path):
        raise SystemExit(f"corner_header: no model folder {path}")
    return path


def header(corner, mismatch=False, seed=1, vdd=None, temp=None, vccd=None):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    spec = CORNERS[corner]
    base = kit_root()
    process = spec["process"]
    par, rc = RESCAP_NAMES[spec["rescap"]]
    lines = [f"* models at {corner}"]
    lines += [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{par}", f"parameters_cap_{par}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {base}/continuous/{name}.spice")
    lines.append(f".include {base}/corners/{process}.spice")
    lines.append(f".include {base}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {base}/rescap/res_{rc}__cap_{rc}.spice")
    lines.append(f".include {base}/rescap/res_{rc}__cap_{rc}__lin.spice")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {spec['temp'] if temp is None else temp}")
    lines.append(f".param vdd={spec['vdd'] if vdd is None else vdd}")
    lines.append(f".param vccd={spec['vccd'] if vccd is None else vccd}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("-o", "--output", default="-")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    text = header(args.corner, args.mismatch, args.seed)
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
