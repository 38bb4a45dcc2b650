#!/usr/bin/env python3
"""Generate gm/ID tables for the four core-voltage devices with ngspice.

Each device, length and temperature gets one DC sweep of the gate at a fixed
drain-source voltage. The tables land in build/gmid/ as CSV, one file a device,
with a short text summary that the sizing comments quote.
"""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": (1, [0.15, 0.5, 1, 2, 4, 8, 12, 20]),
    "nfet_01v8_lvt": (1, [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": (-1, [0.15, 0.5, 1, 2, 4, 8, 20]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1, 2, 4, 8, 20]),
}
WIDTH = 7.0
TEMPERATURES = [-40, 27, 150]
VDS = 0.6
CORNER = "tt"

DECK = """* gm/ID sweep {device} L={length} T={temp}
.lib {lib} {corner}
.temp {temp}
vg g 0 0
vd d 0 {vds}
xm d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
save @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[vth]
dc vg 0 {vmax} {step}
wrdata {out} @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[vth]
.endc
.end
"""


def sweep(folder, device, length, temp):
    sign = DEVICES[device][0]
    name = f"{device}_L{length:g}_T{temp}"
    deck = folder / f"{name}.sp"
    out = folder / f"{name}.dat"
    lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    deck.write_text(DECK.format(device=device, length=length, temp=temp, lib=lib, corner=CORNER, vds=sign * VDS,
                                vmax=sign * 1.8, step=sign * 0.01, width=WIDTH, area=WIDTH * 0.29, perimeter=2 * (WIDTH + 0.29), out=out.name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode or not out.exists():
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")
    data = np.loadtxt(out)
    vgs = np.abs(data[:, 0])
    gm, gds, current, vth = np.abs(data[:, 1]), np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7])
    keep = current > 1e-12
    rows = []
    for v, g, o, i, t in zip(vgs[keep], gm[keep], gds[keep], current[keep], vth[keep]):
        rows.append([device, length, temp, round(v, 4), round(v - t, 4), g / i, g / o, i / WIDTH, t])
    return rows


def summary(rows):
    """gm/ID, gm/gds and ID/W at a few inversion levels, for the sizing comments."""
    lines = [f"{'device':<15}{'L':>5}{'T':>6}{'gm/ID':>7}{'ov':>8}{'ID/W':>11}{'gm/gds':>9}{'VT':>8}"]
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[:3]), []).append(row)
    for (device, length, temp), group in groups.items():
        ratio = np.array([row[5] for row in group])
        for target in (20, 15, 10, 5):
            index = int(np.argmin(np.abs(ratio - target)))
            row = group[index]
            lines.append(f"{device:<15}{length:>5g}{temp:>6}{row[5]:>7.1f}{row[4]:>8.3f}{row[7]:>11.3e}{row[6]:>9.0f}{row[8]:>8.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    work = [(device, length, temp) for device, (_, lengths) in DEVICES.items() for length in lengths for temp in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: sweep(folder, *item), work))
    header = ["device", "l_um", "temp_c", "vgs", "overdrive", "gm_id", "gm_gds", "id_w", "vt"]
    for device in DEVICES:
        with open(folder / f"{device}.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(header)
            for rows in results:
                table.writerows(row for row in rows if row[0] == device)
    (folder / "summary.txt").write_text(summary([row for rows in results for row in rows]))
    print(f"gm/ID tables for {len(work)} sweeps written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
