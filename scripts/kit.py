"""Pieces that the netlist and simulation scripts share: sizing of res_high_po and transistor
lines with their junction areas, and a plain ngspice run of the channel under the sign-off's
simulator settings."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = ["slivet_core", "slivet_ota", "slivet_gain", "slivet_tripdac", "slivet_comp", "slivet_testbuf"]

# res_high_po at tt, 27 C, as the kit's model computes it
SHEET = 325.0
HEAD = 345.8312

CHANNEL = """{title}
.lib {pdk}/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd = 1.8
.param vref = 1.2
{netlists}
.include {root}/bench/fixture.spice
"""


def resistor_length(resistance, width):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = HEAD / (effective + 0.1558)
    return round((resistance - head) * effective / SHEET - 0.247, 2)


def fet(name, drain, gate, source, bulk, kind, width, length, note):
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"XM{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ {note}")


def channel_deck(title):
    """The channel with its pins, as the benches see it, ahead of a deck's own sources."""
    netlists = "\n".join(f".include {ROOT}/netlist/{cell}.spice" for cell in CELLS)
    return CHANNEL.format(title=title, pdk=PDK, root=ROOT, netlists=netlists)


def run(work, name, deck, record):
    """Run deck in work with the sign-off's settings; False, with the log named, if record is not written."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    Path(record).unlink(missing_ok=True)
    # same simulator behaviour as the sign-off runs, which moves vtemp by about 1 mV against the default
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (work / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(record).is_file():
        sys.stderr.write(f"ngspice failed, see {work / (name + '.log')}\n")
        return False
    return True
