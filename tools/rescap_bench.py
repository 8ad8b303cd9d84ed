#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rescap_bench.py   Bench deck at a corner with other passives
# ----------------------------------------------------------------------------
"""Run a bench deck with the sign-off corner's devices, supply and
temperature, and the resistor and capacitor corner given here.

Run by sign-off as a command bench, from the project's root. The corner's
header ($SIGNOFF_HEADER) is copied with its resistor and capacitor files
swapped, the deck is written around it and the cells ($SIGNOFF_NETLIST) in
$SIGNOFF_DIR, and the deck's figures are printed as it printed them.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit file names of each passive corner: parameters, then rescap
PASSIVES = {"typical": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}

INCLUDES = (
    (re.compile(r"^(\.include \S*/continuous/parameters_res_)(nom|low|high)(\.spice)$"), 0),
    (re.compile(r"^(\.include \S*/continuous/parameters_cap_)(nom|low|high)(\.spice)$"), 0),
    (re.compile(r"^(\.include \S*/rescap/res_)(typical|low|high)(__cap_)(typical|low|high)(\.spice)$"), 1),
    (re.compile(r"^(\.include \S*/rescap/res_)(typical|low|high)(__cap_)(typical|low|high)(__lin\.spice)$"), 1),
)

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILURE = re.compile(r"^(error|fatal)|\berror\b|no such|cannot|can't|singular|abort|transient op",
                     re.IGNORECASE)

SPICEINIT = ("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set num_threads=1\n")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Header and deck
# ----------------------------------------------------------------------------

def swap_passives(header, passives):
    """The header with each resistor and capacitor file of the given corner."""
    if passives not in PASSIVES:
        raise BenchError(f"unknown passive corner {passives}")
    lines = header.splitlines()
    for pattern, kind in INCLUDES:
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BenchError(f"header holds {len(found)} lines of the form {pattern.pattern}")
        name = PASSIVES[passives][kind]
        match = pattern.match(lines[found[0]])
        if kind == 0:
            lines[found[0]] = match.group(1) + name + match.group(3)
        else:
            lines[found[0]] = match.group(1) + name + match.group(3) + name + match.group(5)
    return f"* resistors and capacitors at {passives}\n" + "\n".join(lines) + "\n"


def bench_deck(deck, header_path, netlist_path):
    """The deck with the header and cells first and its own includes made absolute."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith("."):
        raise BenchError("deck has no title line")
    out = [lines[0], f".include {header_path}", f".include {netlist_path}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        out.append(line)
    return "\n".join(out) + "\n"


def figures(log):
    """The deck's printed figures; any ngspice error voids the run."""
    values = []
    for line in log.splitlines():
        text = line.strip()
        if FAILURE.search(text):
            raise BenchError(f"ngspice: {text}")
        match = FIGURE.match(text)
        if match:
            try:
                float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unparsed figure '{text}'") from error
            values.append(text)
    if not values:
        raise BenchError("the deck printed no figure")
    return values


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("passives", choices=sorted(PASSIVES))
    parser.add_argument("deck")
    args = parser.parse_args(argv)

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    folder = os.environ["SIGNOFF_DIR"]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name}: no file {os.environ[name]}")

    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = swap_passives(handle.read(), args.passives)
    header_path = os.path.join(folder, f"header_{args.passives}.spice")
    with open(header_path, "w") as handle:
        handle.write(header)
    with open(os.path.join(ROOT, args.deck)) as handle:
        deck = bench_deck(handle.read(), header_path, os.path.abspath(os.environ["SIGNOFF_NETLIST"]))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    log_path = os.path.join(folder, "deck.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log_path, errors="replace") as handle:
        log = handle.read().replace("\r", "\n")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    print("\n".join(figures(log)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"rescap_bench: {error}", file=sys.stderr)
        sys.exit(1)
