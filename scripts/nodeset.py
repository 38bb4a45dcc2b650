#!/usr/bin/env python3
"""Write the channel's operating point at tt and 1.80 V as .nodeset lines for the sweep benches.

Under the simulator behaviour that the sign-off uses, every point of a dc sweep starts again from the
node sets rather than from the point before it, so the sweep benches carry this guess.
"""

import argparse
import re
import sys
from pathlib import Path

from kit import ROOT, channel_deck, run

# logic and selected nodes change with the pins, and a wrong guess there costs more than none; the
# comparator keeps only its state nodes, so that its analog nodes settle to the state that is held;
# vamp is left to the benches, which set it where their comparators' start needs it
SKIP = re.compile(r"\.(codeb\d|trimb\d|sel\d+_\d+|selamp|selampb|seltemp|seltempb|tselb|enb|aa|ta|in|vtrip|vamp)$|xcomp\.(left|right|tail|extra|pbias|stack)$")

SOURCES = """vsupply vdd 0 dc 1.8
vtest_en test_en_drive 0 dc 0
vtsel tsel_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 1.8
vtrip0 trip0_drive 0 dc {bit}
vtrip1 trip1_drive 0 dc {bit}
vtrip2 trip2_drive 0 dc {bit}
vtrip3 trip3_drive 0 dc 1.8
.control
set num_threads=1
dc temp {temp} {temp} 1
print all > {out}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "bench" / "nodeset.spice"))
    parser.add_argument("--temp", type=float, default=27.0, help="die temperature of the operating point")
    parser.add_argument("--core", action="store_true", help="only the core's nodes, named as an instance xcore at the top")
    parser.add_argument("--work", default=str(ROOT / "build" / "nodeset"))
    args = parser.parse_args()
    work = Path(args.work)
    record = work / "op.txt"
    code_bit = "1.8" if args.temp > 100 else "0"
    deck = channel_deck(f"channel operating point at tt, {args.temp:g} C")
    deck += SOURCES.format(out=record, temp=f"{args.temp:g}", bit=code_bit)
    if not run(work, "op", deck, record):
        return 1
    trip = 15 if args.temp > 100 else 8
    lines = [f"* operating point of the {'core in the ' if args.core else ''}channel at tt, {args.temp:g} C, 1.80 V, TRIM 16, TRIP {trip}, without its logic and selected nodes, typed out by scripts/nodeset.py"]
    for text in record.read_text().splitlines():
        match = re.match(r"\s*(xch\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", text)
        if match and not SKIP.search(match.group(1)):
            node = match.group(1)
            if args.core:
                if not node.startswith("xch.xcore."):
                    continue
                node = node[len("xch."):]
            volts = float(match.group(2))
            # nodes in the upper half follow the supply, which the corners move by 0.18 V
            guess = f"{{vdd-{1.8 - volts:.4f}}}" if volts > 0.9 else f"{volts:.4f}"
            lines.append(f".nodeset v({node})={guess}")
    if len(lines) < (30 if args.core else 100):
        sys.stderr.write(f"{record}: too few node voltages ({len(lines) - 1})\n")
        return 1
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
