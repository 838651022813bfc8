#!/usr/bin/env python3
"""gm/ID tables of the kit's sg13_lv devices, from ngspice DC sweeps."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = [0.13, 0.18, 0.26, 0.5, 1.0]
WIDTH_UM = 10.0
COLUMNS = ["vgs", "id_a", "gm_id", "id_w_ua_um", "ft_ghz", "gds_id", "cgg_w_ff_um"]


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit("gmid: no OSDI models under $PDK_ROOT/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(kind, length_um, corner, temp, vds):
    root = os.environ["PDK_ROOT"]
    sign = 1 if kind == "nmos" else -1
    inner = f"n.xm1.n{DEVICES[kind]}"
    saved = " ".join(f"@{inner}[{name}]" for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol"))
    return f"""gm/ID sweep
.lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 {DEVICES[kind]} w={WIDTH_UM}u l={length_um}u ng=1
.control
save {saved}
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata sweep.txt {saved}
.endc
.end
"""


def read_sweep(path):
    """wrdata writes a scale column before each vector: keep the first scale and every value."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 12:
        raise ValueError(f"{path}: expected 12 columns from wrdata, found {table.shape}")
    return table[:, 0], table[:, 1::2]


def table(kind, length_um, corner="tt", temp=27, vds=0.6):
    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)
        spiceinit(folder)
        (folder / "sweep.sp").write_text(deck(kind, length_um, corner, temp, vds))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=300)
        if done.returncode != 0 or not (folder / "sweep.txt").exists():
            raise SystemExit(f"gmid: ngspice failed for {kind} l={length_um}u\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        vgs, values = read_sweep(folder / "sweep.txt")
    ids, gm, gds, cgg, cgsol, cgdol = np.abs(values.T)
    keep = ids > 1e-9 * WIDTH_UM
    cgg_total = cgg + cgsol + cgdol
    rows = np.column_stack([np.abs(vgs), ids, gm / ids, ids / WIDTH_UM * 1e6, gm / (2 * np.pi * cgg_total) / 1e9,
                            gds / ids, cgg_total / WIDTH_UM * 1e15])
    return rows[keep]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder of the CSV tables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vds", type=float, default=0.6, help="drain-source voltage magnitude")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for kind in DEVICES:
        for length in LENGTHS_UM:
            rows = table(kind, length, args.corner, args.temp, args.vds)
            name = out / f"{kind}_l{length:g}_{args.corner}.csv"
            np.savetxt(name, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
            print(f"wrote {name} ({len(rows)} points)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
