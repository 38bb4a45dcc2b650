#!/usr/bin/env python3
"""Draw the datasheet's curves from the records of signoff runs at tt.

Reads build/signoff/slivet.sim.core and slivet.sim.trip (from `signoff sim ... --corner tt`)
and writes doc/vtemp.png and doc/trip.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from slivet import measure  # noqa: E402


def vtemp(folder, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, label in (("core_low", "1.62 V"), ("core_nominal", "1.80 V"), ("core_high", "1.98 V")):
        temp, (volts,) = measure.read_columns(folder / f"{name}.dat", 1)
        axis.plot(temp, volts, label=label)
    axis.set_xlabel("die temperature (C)")
    axis.set_ylabel("vtemp (V)")
    axis.set_title("filtered core output, tt, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def trip(folder, out):
    codes, rising, falling = [], [], []
    for code in range(16):
        rise_temp, (rise_ot,) = measure.read_columns(folder / f"trip_rise{code}.dat", 1)
        fall_temp, (fall_ot,) = measure.read_columns(folder / f"trip_fall{code}.dat", 1)
        order, back = np.argsort(rise_temp), np.argsort(fall_temp)[::-1]
        up, down = measure.trip_points(rise_temp[order], rise_ot[order], fall_temp[back], fall_ot[back], 1.8)
        codes.append(code)
        rising.append(up)
        falling.append(down)
    codes = np.array(codes)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(codes, 85 + 4 * codes, "k:", label="programmed")
    axis.plot(codes, rising, "o-", label="OT rises")
    axis.plot(codes, falling, "s-", label="OT falls")
    axis.set_xlabel("TRIP code")
    axis.set_ylabel("die temperature (C)")
    axis.set_title("trip and release after the 27 C trim, tt, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def main():
    runs = ROOT / "build" / "signoff"
    vtemp(runs / "slivet.sim.core" / "spec" / "core" / "tt", ROOT / "doc" / "vtemp.png")
    trip(runs / "slivet.sim.trip" / "spec" / "trip" / "tt", ROOT / "doc" / "trip.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
