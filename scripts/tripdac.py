#!/usr/bin/env python3
"""Type out slivet_tripdac: the 16-tap res_high_po trip string from vref and its tap tree.

Tap k sits on the vamp curve of the CSV (columns temp_c,vamp_v) at 85 + 4k C.
"""

import argparse
import csv
import sys
from pathlib import Path

from kit import fet, resistor_length

VREF = 1.2
SOURCE = 100.0
CURRENT = 5.0e-6
FIRST_TRIP = 85.0
TRIP_STEP = 4.0
TAPS = 16
WIDTH = 1.41


LEVELS = TAPS.bit_length() - 1
START = "* trip string and tap tree, typed out by scripts/tripdac.py"
DEFAULT_CSV = Path(__file__).resolve().parent.parent / "tests" / "cases" / "vamp_typical.csv"


def resistor(name, a, b, length, note):
    return f"XR{name} {a} {b} vss sky130_fd_pr__res_high_po w={WIDTH:g} l={length:g} $ {note}"


def read_curve(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
        rows = sorted((float(row["temp_c"]), float(row["vamp_v"])) for row in csv.DictReader(lines))
    return rows


def vamp_at(curve, temp):
    for (t0, v0), (t1, v1) in zip(curve, curve[1:]):
        if t0 <= temp <= t1:
            return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)
    raise ValueError(f"{temp:g} C lies outside the vamp curve")


def end(label, start, finish, total, unit):
    count = max(1, round(total / unit))
    length = resistor_length(total / count, WIDTH)
    nodes = [start] + [f"{label}{k}" for k in range(1, count)] + [finish]
    lines = [f"\n* {label} end, {count} x {total / count / 1e3:.3f} kohm"]
    return lines + [resistor(f"{label}{k}", nodes[k], nodes[k + 1], length, "unit segment, near one step") for k in range(count)]


def string(taps):
    temps = [FIRST_TRIP + TRIP_STEP * k for k in range(TAPS)]
    unit = (taps[-1] - taps[0]) / (TAPS - 1) / CURRENT
    # the string's own current drops 0.5 mV across the reference's 100 ohm, so the top end is shortened by it
    top = end("top", "vref", f"tap{TAPS - 1}", (VREF - taps[-1]) / CURRENT - SOURCE, unit)
    top[0] += f", above tap{TAPS - 1} at {taps[-1]:.4f} V, {temps[-1]:g} C"
    steps = ["\n* steps, from each tap to the next one down"]
    for k in reversed(range(1, TAPS)):
        length = resistor_length((taps[k] - taps[k - 1]) / CURRENT, WIDTH)
        steps.append(resistor(f"step{k}", f"tap{k}", f"tap{k - 1}", length,
                              f"tap{k} {taps[k]:.4f} V at {temps[k]:g} C"))
    bottom = end("bottom", "tap0", "vss", taps[0] / CURRENT, unit)
    bottom[0] += f", below tap0 at {taps[0]:.4f} V, {temps[0]:g} C"
    return top + steps + bottom


def tree():
    lines = ["\n* code complements"]
    for bit in range(LEVELS):
        lines.append(fet(f"inv{bit}p", f"codeb{bit}", f"code{bit}", "vdd", "vdd", "pfet_01v8", 0.84, 0.5,
                         "static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C"))
        lines.append(fet(f"inv{bit}n", f"codeb{bit}", f"code{bit}", "vss", "vss", "nfet_01v8", 0.42, 0.5,
                         "static only, vt 0.62 at l 0.5, 27 C"))
    inputs = [f"tap{k}" for k in range(TAPS)]
    for bit in range(LEVELS):
        last = bit == LEVELS - 1
        outputs = ["vtrip"] if last else [f"sel{bit}_{k}" for k in range(len(inputs) // 2)]
        lines.append(f"\n* tree level {bit}")
        for k, node in enumerate(outputs):
            for high, source in enumerate(inputs[2 * k: 2 * k + 2]):
                ngate, pgate = (f"code{bit}", f"codeb{bit}") if high else (f"codeb{bit}", f"code{bit}")
                name = f"{bit}_{2 * k + high}"
                lines.append(fet(f"n{name}", node, ngate, source, "vss", "nfet_01v8", 0.84, 0.15,
                                 "gate load only, vt 0.73 at l 0.15, 27 C"))
                lines.append(fet(f"p{name}", node, pgate, source, "vdd", "pfet_01v8_lvt", 0.84, 0.35,
                                 "gate load only, vt 0.35 at l 0.35, 27 C"))
        inputs = outputs
    return lines


def subcircuit(curve):
    taps = [vamp_at(curve, FIRST_TRIP + TRIP_STEP * k) for k in range(TAPS)]
    if any(a >= b for a, b in zip(taps, taps[1:])) or not 0 < taps[0] < taps[-1] < VREF:
        raise ValueError("the taps must rise with temperature and lie between vss and vref")
    ports = " ".join(["vdd", "vss", "vref", "vtrip"] + [f"code{bit}" for bit in range(LEVELS)])
    body = [START, f".subckt slivet_tripdac {ports}"] + string(taps) + tree() + ["", ".ends slivet_tripdac"]
    return "\n".join(body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--csv", default=str(DEFAULT_CSV), help="vamp curve, columns temp_c,vamp_v")
    parser.add_argument("--out", required=True, help="netlist to write")
    args = parser.parse_args()
    try:
        text = subcircuit(read_curve(args.csv))
    except (OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"tripdac: {error}\n")
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
