"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice DC sweeps."""
import argparse
import csv
from pathlib import Path

import numpy as np

from snostep import ngspice

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]
WIDTH = 10.0
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz"]


def deck(kind, length, vds, corner, temp):
    model = DEVICES[kind]
    sign = 1 if kind == "nfet" else -1
    diffusion = 0.29 * WIDTH
    probe = f"@m.xm.m{model}"
    return f"""gm/ID sweep {kind} l={length}
{ngspice.model_lib(corner)}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={diffusion} as={diffusion} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""


def sweep(kind, length, vds, corner, temp, folder):
    run_folder = Path(folder) / f"{kind}_l{length}"
    ngspice.run(deck(kind, length, vds, corner, temp), run_folder)
    data = np.loadtxt(run_folder / "sweep.txt")
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 100:
        raise ngspice.SimulationError(f"short sweep in {run_folder}")
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm, gds, cgg = np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7])
    keep = current > 1e-9 * WIDTH
    return np.column_stack([
        vgs[keep],
        current[keep] / WIDTH,
        gm[keep] / current[keep],
        gm[keep] / gds[keep],
        gm[keep] / (2 * np.pi * cgg[keep]) / 1e9,
    ])


def write(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{value:.6g}" for value in row])


def lookup(table, column, gm_id):
    """Interpolate one column of a table at a given gm/ID (strong inversion side)."""
    order = np.argsort(table[:, 2])
    return float(np.interp(gm_id, table[order, 2], table[order, COLUMNS.index(column)]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vds", type=float, default=0.6)
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"{'device':6} {'l_um':>5} {'gm_id':>6} {'id_uA_um':>9} {'gm_gds':>7} {'ft_GHz':>7}")
    for kind in DEVICES:
        for length in LENGTHS:
            table = sweep(kind, length, args.vds, args.corner, args.temp, out / "runs")
            write(table, out / f"{kind}_l{length}.csv")
            for gm_id in (6, 10, 15):
                print(f"{kind:6} {length:5.2f} {gm_id:6.0f} {lookup(table, 'id_per_um', gm_id) * 1e6:9.2f} "
                      f"{lookup(table, 'gm_gds', gm_id):7.1f} {lookup(table, 'ft_ghz', gm_id):7.1f}")


if __name__ == "__main__":
    main()
