#!/usr/bin/env python3
"""Simulate the typical vamp curve (tt, 1.80 V, TRIM 16) over the trip range, which places the trip string's taps.

Writes a CSV of temp_c,vamp_v whose first line says it was typed out by this script.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from kit import ROOT, channel_deck, run

SOURCES = """vsupply vdd 0 dc 1.8
vtest_en test_en_drive 0 dc 0
vtsel tsel_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 1.8
vtrip0 trip0_drive 0 dc 1.8
vtrip1 trip1_drive 0 dc 1.8
vtrip2 trip2_drive 0 dc 1.8
vtrip3 trip3_drive 0 dc 1.8
.control
save xch.vamp
dc temp 60 150 1
wrdata {out} v(xch.vamp)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases" / "vamp_typical.csv"))
    parser.add_argument("--work", default=str(ROOT / "build" / "vamp"))
    args = parser.parse_args()
    work = Path(args.work)
    record = work / "vamp.dat"
    deck = channel_deck("vamp curve at tt, TRIM 16") + SOURCES.format(root=ROOT, out=record)
    if not run(work, "vamp", deck, record):
        return 1
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] != 91:
        sys.stderr.write(f"{record}: expected 91 rows of temp and vamp\n")
        return 1
    lines = ["# typed out by scripts/vamp_curve.py: tt, 1.80 V, VREF 1.2 V, TRIM 16, 60 to 150 C", "temp_c,vamp_v"]
    lines += [f"{temp:.0f},{vamp:.6f}" for temp, vamp in data]
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
