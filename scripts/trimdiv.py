#!/usr/bin/env python3
"""Type out the trim divider of slivet_gain: the 32-tap res_high_po string from vref and its tap tree.

The subcircuit slivet_gain_trimdiv is written into netlist/slivet_gain.spice in place of the one
already there. Change the values below and rerun to move the taps.
"""

import argparse
import sys
from pathlib import Path

from kit import fet, resistor_length

VREF = 1.2
CURRENT = 2.0e-6
GAIN = 3.6
VTEMP27 = 0.193
VAMP27 = 0.530
SLOPE27 = 3.97e-3
NOMINAL = (GAIN * VTEMP27 - VAMP27) / (GAIN - 1)
STEP = 0.5 * SLOPE27 / (GAIN - 1)
TAPS = 32
NOMINAL_CODE = 16
SEGMENT = 50e3
END_WIDTH = 0.35
STEP_WIDTH = 5.73


LEVELS = TAPS.bit_length() - 1
START = "* trim divider, typed out by scripts/trimdiv.py"
END = ".ends slivet_gain_trimdiv"


def resistor(name, a, b, width, length):
    return f"XR{name} {a} {b} vss sky130_fd_pr__res_high_po w={width:g} l={length:g}"


def end(label, start, finish, total):
    count = max(1, round(total / SEGMENT))
    length = resistor_length(total / count, END_WIDTH)
    nodes = [start] + [f"{label}{k}" for k in range(1, count)] + [finish]
    lines = [f"\n* {label} end, {count} x {total / count / 1e3:.2f} kohm"]
    return lines + [resistor(f"{label}{k}", nodes[k], nodes[k + 1], END_WIDTH, length) for k in range(count)]


def string():
    top_tap = NOMINAL + NOMINAL_CODE * STEP
    bottom_tap = NOMINAL - (TAPS - 1 - NOMINAL_CODE) * STEP
    length = resistor_length(STEP / CURRENT, STEP_WIDTH)
    steps = [f"\n* steps, {STEP / CURRENT / 1e3:.3f} kohm",
             "* wide and short so that the head, which has no temperature coefficient, is a fifth of each step"]
    steps += [resistor(f"step{k}", f"tap{k}", f"tap{k + 1}", STEP_WIDTH, length) for k in range(TAPS - 1)]
    top = end("top", "vref", "tap0", (VREF - top_tap) / CURRENT)
    bottom = end("bottom", f"tap{TAPS - 1}", "vss", bottom_tap / CURRENT)
    return top + steps + bottom


def tree():
    lines = ["\n* trim complements"]
    for bit in range(LEVELS):
        lines.append(fet(f"inv{bit}p", f"trimb{bit}", f"trim{bit}", "vdd", "vdd", "pfet_01v8", 0.84, 0.5,
                         "static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C"))
        lines.append(fet(f"inv{bit}n", f"trimb{bit}", f"trim{bit}", "vss", "vss", "nfet_01v8", 0.42, 0.5,
                         "static only, vt 0.62 at l 0.5, 27 C"))
    inputs = [f"tap{k}" for k in range(TAPS)]
    for bit in range(LEVELS):
        last = bit == LEVELS - 1
        outputs = ["tap"] if last else [f"sel{bit}_{k}" for k in range(len(inputs) // 2)]
        lines.append(f"\n* tree level {bit}")
        if bit == 0:
            lines.append("* nmos in an isolated p-well on vofs, in deep n-well: with the well on vss their drain junctions pulled the taps down 0.15 mV at 150 C")
        for k, node in enumerate(outputs):
            for high, source in enumerate(inputs[2 * k: 2 * k + 2]):
                gate = f"trim{bit}" if high else f"trimb{bit}"
                lines.append(fet(f"n{bit}_{2 * k + high}", node, gate, source, "well", "nfet_01v8", 0.42, 0.5,
                                 "gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V"))
        inputs = outputs
    return lines


def subcircuit():
    ports = " ".join(["vdd", "vss", "vref", "tap", "well"] + [f"trim{bit}" for bit in range(LEVELS)])
    body = [START, f".subckt slivet_gain_trimdiv {ports}"] + string() + tree() + ["", END]
    return "\n".join(body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=str(Path(__file__).resolve().parent.parent / "netlist" / "slivet_gain.spice"))
    parser.add_argument("--stdout", action="store_true", help="print the subcircuit instead of writing it")
    args = parser.parse_args()
    text = subcircuit()
    if args.stdout:
        sys.stdout.write(text)
        return 0
    path = Path(args.netlist)
    old = path.read_text()
    if START not in old or END not in old:
        sys.stderr.write(f"{path} holds no slivet_gain_trimdiv block to replace\n")
        return 1
    head, rest = old.split(START, 1)
    tail = rest.split(END, 1)[1].lstrip("\n")
    path.write_text(head + text + ("\n" + tail if tail else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
