#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_tables.py   gm/ID sizing tables from ngspice sweeps
# ----------------------------------------------------------------------------
"""Sweep VGS of the sizing devices and write gm/ID tables.

Each table row holds VGS, ID/W, gm/ID, VDSAT, gm/gds and fT for one device,
length and corner. gm comes from the drain current itself (central
difference); gds, VDSAT and Cgg are the model's own operating-point values.
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corner_header import header  # noqa: E402

DEVICES = {
    "nfet_g5v0d10v5": dict(kind="n", lengths=[0.5, 1.0, 2.0, 4.0], vds=1.0, vmax=2.0),
    "pfet_g5v0d10v5": dict(kind="p", lengths=[0.5, 1.0, 2.0, 4.0], vds=1.0, vmax=2.2),
    "nfet_01v8_lvt":  dict(kind="n", lengths=[0.5, 1.0, 2.0], vds=0.6, vmax=1.2),
}
CORNERS = ["tt", "ss_cold", "ff_hot"]
WIDTH = 10.0
STEP = 0.01
COLUMNS = ["vgs", "id_a", "gm_s", "gds_s", "vdsat_v", "cgg_f"]


class SweepError(RuntimeError):
    pass


def deck(device, length, corner):
    spec = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    inst = f"@m.xm1.m{model}"
    area = 0.29 * WIDTH
    perim = 2 * (WIDTH + 0.29)
    if spec["kind"] == "n":
        body = (f"Vd d 0 {spec['vds']}\nVg g 0 0\n"
                f"XM1 d g 0 0 {model} W={WIDTH} L={length} ad={area} as={area} pd={perim} ps={perim}\n")
        sweep = f"dc Vg 0 {spec['vmax']} {STEP}"
        current = "-i(Vd)"
    else:
        body = (f"Vs s 0 {{vdd}}\nVd d s -{spec['vds']}\nVg g s 0\n"
                f"XM1 d g s s {model} W={WIDTH} L={length} ad={area} as={area} pd={perim} ps={perim}\n")
        sweep = f"dc Vg 0 -{spec['vmax']} -{STEP}"
        current = "i(Vd)"
    return (f"gmid sweep {device} L={length} {corner}\n" + header(corner) + body +
            ".control\nset num_threads=1\n"
            f"save all {inst}[gds] {inst}[vdsat] {inst}[cgg]\n"
            f"{sweep}\n"
            f"let vgs = {'abs(v(g))' if spec['kind'] == 'n' else 'abs(v(g) - v(s))'}\n"
            f"let idr = {current}\n"
            f"wrdata OUTFILE vgs idr abs({inst}[gds]) abs({inst}[vdsat]) abs({inst}[cgg])\n"
            ".endc\n.end\n")


def read_wrdata(path):
    """Rows of an ngspice wrdata file: (x, y) pairs, keep the y of each."""
    if not os.path.exists(path):
        raise SweepError(f"no output file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise SweepError(f"{path}:{number}: unparsed line") from error
            if len(values) != 10:
                raise SweepError(f"{path}:{number}: {len(values)} fields, want 10")
            rows.append(values[1::2])
    if len(rows) < 5:
        raise SweepError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite values")
    return data


def derive(vgs, drain_current):
    """gm by central difference, and gm/ID; both need a rising, positive ID."""
    vgs = np.asarray(vgs, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if vgs.shape != drain_current.shape or vgs.size < 3:
        raise SweepError("curve too short or of unequal length")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("VGS must rise")
    if np.any(drain_current <= 0):
        raise SweepError("drain current must be positive")
    gm = np.gradient(drain_current, vgs)
    return gm, gm / drain_current


def sweep(device, length, corner, workdir):
    out = os.path.join(workdir, f"{device}_{length}_{corner}.dat")
    text = deck(device, length, corner).replace("OUTFILE", out)
    path = out + ".sp"
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed on {path}: {result.stderr[-400:]}")
    data = read_wrdata(out)
    vgs, drain_current = data[:, 0], data[:, 1]
    keep = drain_current > 1e-12
    vgs, data = vgs[keep], data[keep]
    gm, gm_id = derive(vgs, data[:, 1])
    gm_gds = gm / data[:, 2]
    ft = gm / (2 * np.pi * data[:, 4])
    return np.column_stack([vgs, data[:, 1] / WIDTH, gm_id, data[:, 3], gm_gds, ft])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--outdir", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    args = parser.parse_args(argv)
    os.makedirs(args.outdir, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=args.outdir) as workdir:
        for device, spec in DEVICES.items():
            for corner in args.corners:
                for length in spec["lengths"]:
                    table = sweep(device, length, corner, workdir)
                    name = os.path.join(args.outdir, f"{device}_L{length:g}_{corner}.csv")
                    np.savetxt(name, table, delimiter=",", fmt="%.5g",
                               header="vgs_v,id_per_w_a_um,gm_id_per_v,vdsat_v,gm_gds,ft_hz")
                    print(f"{name}: {len(table)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
