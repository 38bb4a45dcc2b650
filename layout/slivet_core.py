#!/usr/bin/env python3
"""Draw slivet_core and its filter: python3 layout/slivet_core.py OUT.gds"""

import sys

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def label(self, layer, text, x, y, pin=None):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))
        if pin:
            number, kind = PIN[layer]
            self.cell.add(gdstk.rectangle(*pin, layer=number, datatype=kind))

    # contacts
    def column(self, cut, size, pitch, x, y0, y1):
        """a column of square cuts centred on x between y0 and y1; returns (first, last) cut edges"""
        count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start = (y0 + y1) / 2 - ((count - 1) * pitch + size) / 2
        for k in range(count):
            self.rect(cut, x - size / 2, start + k * pitch, x + size / 2, start + k * pitch + size)
        return start, start + (count - 1) * pitch + size

    def row(self, cut, size, pitch, y, x0, x1):
        count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        start = (x0 + x1) / 2 - ((count - 1) * pitch + size) / 2
        for k in range(count):
            self.rect(cut, start + k * pitch, y - size / 2, start + k * pitch + size, y + size / 2)
        return start, start + (count - 1) * pitch + size

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def strip_contact(self, x, y0, y1):
        """licon, li, mcon and met1 along a source or drain strip centred on x"""
        first, last = self.column("licon", 0.17, 0.34, x, y0 + 0.06, y1 - 0.06)
        self.rect("li", x - 0.085, first - 0.08, x + 0.085, last + 0.08)
        first, last = self.column("mcon", 0.17, 0.36, x, max(y0 + 0.06, first - 0.08), min(y1 - 0.06, last + 0.08))
        bottom, top = first - 0.06, last + 0.06
        if top - bottom < 0.37:
            middle = (top + bottom) / 2
            bottom, top = middle - 0.185, middle + 0.185
        self.rect("met1", x - 0.115, bottom, x + 0.115, top)
        return bottom, top

    def mos(self, kind, x0, y0, w, l, regions):
        """Gates along x over one diffusion from (x0, y0), w high; regions is a string of C (contacted
        source or drain), S (series node, not contacted) and G (gate). Returns the x of each C and the
        gate strap's y."""
        x, contacts, gates = x0, [], []
        for region in regions.split():
            if region == "C":
                contacts.append(x + 0.145)
                self.strip_contact(x + 0.145, y0, y0 + w)
                x += 0.29
            elif region == "S":
                x += 0.25
            else:
                length = float(region[2:]) if region.startswith("G:") else l
                gates.append((x, length))
                x += length
        x1 = x
        self.rect("diff", x0, y0, x1, y0 + w)
        implant = "psdm" if kind.startswith("pfet") else "nsdm"
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        if kind.endswith("lvt"):
            self.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

        # gates, contacted above the diffusion and strapped on li and met1
        head = y0 + w + (0.235 if kind.startswith("pfet") else 0.19)
        for gate, length in gates:
            if length >= 0.27:
                self.rect("poly", gate, y0 - 0.13, gate + length, head + 0.25)
                self.row("licon", 0.17, 0.34, head + 0.085, gate + 0.05, gate + length - 0.05)
            else:
                self.rect("poly", gate, y0 - 0.13, gate + length, y0 + w + 0.1)
                centre = gate + length / 2
                self.rect("poly", centre - 0.135, y0 + w + 0.1, centre + 0.135, head + 0.25)
                self.rect("licon", centre - 0.085, head, centre + 0.085, head + 0.17)
        left = min(gates[0][0], gates[0][0] + gates[0][1] / 2 - 0.135)
        right = max(gates[-1][0] + gates[-1][1], gates[-1][0] + gates[-1][1] / 2 + 0.135)
        self.rect("npc", left - 0.05, head - 0.1, right + 0.05, head + 0.27)
        self.rect("li", left - 0.03, head, right + 0.03, head + 0.17)
        first, last = self.row("mcon", 0.17, 0.36, head + 0.085, left, right)
        left, right = min(left - 0.03, first - 0.06), max(right + 0.03, last + 0.06)
        middle = (left + right) / 2
        half = max((right - left) / 2, 0.185)
        self.rect("met1", middle - half, head - 0.03, middle + half, head + 0.2)
        return contacts, head + 0.085, (x0, x1)

    def tap(self, kind, x0, y0, x1):
        """a substrate (p) or well (n) tap 0.41 high along x from x0 to x1 at y0; returns its met1 centre y"""
        self.rect("tap", x0, y0, x1, y0 + 0.41)
        self.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.535)
        self.row("licon", 0.17, 0.34, y0 + 0.205, x0 + 0.12, x1 - 0.12)
        self.rect("li", x0 + 0.04, y0 + 0.12, x1 - 0.04, y0 + 0.29)
        self.row("mcon", 0.17, 0.36, y0 + 0.205, x0 + 0.1, x1 - 0.1)
        self.rect("met1", x0 + 0.04, y0 + 0.06, x1 - 0.04, y0 + 0.35)
        return y0 + 0.205

    def resistor(self, x, y0, body):
        """one res_high_po strip 0.35 wide, its body from y0 to y0 + body; returns the met1 pads' centres"""
        self.rect("poly", x, y0 - 2.08, x + 0.35, y0 + body + 2.08)
        self.rect("polyres", x, y0, x + 0.35, y0 + body)
        pads = []
        for start in (y0 - 2.0, y0 + body):
            self.rect("licon", x + 0.08, start, x + 0.27, start + 2.0)
            self.rect("li", x, start - 0.08, x + 0.35, start + 2.08)
            first, last = self.column("mcon", 0.17, 0.36, x + 0.175, start, start + 2.0)
            self.rect("met1", x + 0.05, first - 0.06, x + 0.3, last + 0.06)
            pads.append((x + 0.175, start + 1.0))
        return pads

    def mim(self, x0, y0, side):
        """cap_mim_m3_1, side by side um: bottom plate on met3, top plate on met4 with via3 over the cap"""
        self.rect("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
        self.rect("capm", x0, y0, x0 + side, y0 + side)
        self.rect("met4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
        step = 2.0
        count = int((side - 0.8) / step) + 1
        for i in range(count):
            for j in range(count):
                cx, cy = x0 + 0.5 + i * step, y0 + 0.5 + j * step
                if cx + 0.1 <= x0 + side - 0.4 and cy + 0.1 <= y0 + side - 0.4:
                    self.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


# wiring: every source, drain and tap drops on met1 into the channel below its row, every gate
# strap rises into the channel above; each channel gives each of its nets one met2 track, and
# nets used in more than one channel, and the ports, run on met3 trunks at the left edge
PITCH = 0.7
MARGIN = 0.6


class Wiring:
    def __init__(self, drawing, trunks):
        self.d = drawing
        self.trunk_x = {net: -2.0 - k * 1.0 for k, net in enumerate(trunks)}
        self.channels = []
        self.stubs = []

    def channel(self, y0, nets):
        tracks = {net: y0 + MARGIN + k * PITCH for k, net in enumerate(nets)}
        self.channels.append({"tracks": tracks, "span": {}})
        return len(self.channels) - 1, y0 + 2 * MARGIN + (len(nets) - 1) * PITCH

    def clear(self, index, net, x, y):
        track = self.channels[index]["tracks"][net]
        return [other for other, ox, oy0, oy1 in self.stubs
                if other != net and abs(ox - x) < 0.42 and min(y, track) < oy1 + 0.3 and max(y, track) > oy0 - 0.3]

    def drop_along(self, index, net, xs, y):
        """as drop, from the first of several points along a gate strap that is clear"""
        for x in xs:
            if not self.clear(index, net, x, y):
                return self.drop(index, net, x, y)
        raise ValueError(f"no clear point for {net} near x {xs[0]:.2f}")

    def drop(self, index, net, x, y):
        """met1 from a terminal at (x, y) to its net's track in channel index, and a via1 there"""
        channel = self.channels[index]
        track = channel["tracks"][net]
        if self.clear(index, net, x, y):
            raise ValueError(f"stubs of {net} and {self.clear(index, net, x, y)[0]} meet at x {x:.2f}")
        self.stubs.append((net, x, min(y, track), max(y, track)))
        self.d.rect("met1", x - 0.13, min(y, track), x + 0.13, max(y, track))
        vias = channel.setdefault("vias", {}).setdefault(net, [])
        near = [other for other in vias if abs(x - other) <= 0.4]
        if near:
            self.d.rect("met1", min(x, near[0]) - 0.13, track - 0.16, max(x, near[0]) + 0.13, track + 0.16)
        else:
            vias.append(x)
            self.d.via1(x, track)
        low, high = channel["span"].get(net, (x, x))
        channel["span"][net] = (min(low, x), max(high, x))

    def tie(self, index, net, x):
        """extend a net's track in channel index to x and return the track's y"""
        channel = self.channels[index]
        low, high = channel["span"].get(net, (x, x))
        channel["span"][net] = (min(low, x), max(high, x))
        return channel["tracks"][net]

    def finish(self):
        used = {}
        for channel in self.channels:
            for net, (low, high) in channel["span"].items():
                y = channel["tracks"][net]
                if net in self.trunk_x:
                    low = self.trunk_x[net]
                    self.d.via2(low, y)
                    a, b = used.get(net, (y, y))
                    used[net] = (min(a, y), max(b, y))
                self.d.rect("met2", low - 0.16, y - 0.13, high + 0.16, y + 0.13)
                self.d.label("met2", net, high, y)
        for net, (low, high) in used.items():
            x = self.trunk_x[net]
            self.d.rect("met3", x - 0.2, min(low - 0.2, high - 0.4), x + 0.2, max(high + 0.2, low + 0.4))
        return used


def tap_column(d, kind, x, y0, height):
    d.rect("tap", x, y0, x + 0.41, y0 + height)
    d.rect("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, x + 0.535, y0 + height + 0.125)
    return d.strip_contact(x + 0.205, y0 + 0.06, y0 + height - 0.06)


def mos_entry(name, kind, w, l, pattern, nets, gate, dummies=False):
    return {"name": name, "kind": kind, "w": w, "l": l, "pattern": pattern, "nets": nets, "gate": gate, "dummies": dummies}


def fingers(count):
    return " ".join(["C"] + ["G C"] * count)


def alternate(first, second, count):
    return [first if k % 2 == 0 else second for k in range(count + 1)]


NFET, NLVT, PFET, PLVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
TAP = {"tap": True}

# threshold pair and the small nmos, interdigitated m2, m1, m2 with dummies at both ends; each m2
# unit on its own diffusion, so that its source junction, whose leakage the core feels at 150 C,
# is the schematic's
ROW_PAIR = [
    TAP,
    mos_entry("dummy", NLVT, 10, 4, "C G C", ["vss", "vss"], "vss"),
    *[mos_entry("m2", NLVT, 10, 4, "C G C", ["s", "d2"] if k % 2 else ["d2", "s"], "g") for k in range(3)],
    TAP,
    *[mos_entry("m2", NLVT, 10, 4, "C G C", ["d2", "s"] if k % 2 else ["s", "d2"], "g") for k in range(2)],
    TAP,
    mos_entry("m1", NFET, 10, 8, "C G S G S G C", ["g", "vss"], "g"),
    TAP,
    *[mos_entry("m2", NLVT, 10, 4, "C G C", ["d2", "s"] if k % 2 else ["s", "d2"], "g") for k in range(2)],
    TAP,
    *[mos_entry("m2", NLVT, 10, 4, "C G C", ["s", "d2"] if k % 2 else ["d2", "s"], "g") for k in range(3)],
    mos_entry("dummy", NLVT, 10, 4, "C G C", ["vss", "vss"], "vss"),
    TAP,
    mos_entry("ms3", NFET, 2, 8, "C G C", ["top", "vss"], "nr"),
    mos_entry("mnr", NFET, 4, 8, "C G C", ["nr", "vss"], "nr"),
    mos_entry("msv", NFET, 2, 8, "C G C", ["vcp", "vss"], "nr"),
    TAP,
    mos_entry("mpd", NFET, 1, 8, "C G C", ["sense", "vss"], "g"),
    mos_entry("minj1", NFET, 1, 1, "C G C", ["pg", "vss"], "sense"),
    mos_entry("minj2", NFET, 1, 1, "C G C", ["vcp", "vss"], "sense"),
    mos_entry("mrdyrst", NFET, 0.42, 1, "C G C", ["rdycap", "vss"], "sense"),
    TAP,
    mos_entry("mi1n", NFET, 0.42, 1, "C G C", ["rdyb", "vss"], "rdycap"),
    mos_entry("mi2n", NFET, 0.42, 0.15, "C G C", ["ready", "vss"], "rdyb"),
    TAP,
]

# follower and the two nmos cascodes, each m3 on its own diffusion as in the schematic
ROW_FOLLOWER = [TAP, mos_entry("mc2", NLVT, 50, 4, "C G C", ["pg", "d2"], "vcn"), TAP]
for k in range(8):
    ROW_FOLLOWER += [mos_entry(f"m3_{k}", NFET, 50, 2, "C G C", ["d3", "top"], "tap"), TAP]
ROW_FOLLOWER += [mos_entry("mc3", NLVT, 50, 1, "C G C", ["vdd", "d3"], "vcn"), TAP]

# pmos cascodes, cascode bias, ready and start-up
ROW_CASCODE = [
    TAP,
    mos_entry("pc1", PLVT, 6, 2, fingers(8), alternate("sp1", "vcn", 8), "vcp"),
    mos_entry("pcd", PLVT, 6, 2, "C G C", ["spd", "pg"], "vcp"),
    mos_entry("pcr", PLVT, 6, 2, "C G C", ["spr", "nr"], "vcp"),
    TAP,
    mos_entry("pcb_gain", PLVT, 7, 4, "C G C", ["sb_gain", "ib_gain"], "vcp"),
    mos_entry("pcb_comp", PLVT, 7, 4, "C G C", ["sb_comp", "ib_comp"], "vcp"),
    mos_entry("pcb_test", PLVT, 7, 4, "C G C", ["sb_test", "ib_test"], "vcp"),
    TAP,
    mos_entry("pvcp", PLVT, 0.6, 20, "C G C", ["vcp", "vdd"], "vcp"),
    TAP,
    mos_entry("mi1p", PFET, 0.42, 1, "C G C", ["rdyb", "vdd"], "rdycap"),
    mos_entry("mi2p", PFET, 0.84, 0.15, "C G C", ["ready", "vdd"], "rdyb"),
    TAP,
]

# ready delay and start-up pull-up, the two long stacks
ROW_STACKS = [
    TAP,
    mos_entry("prdy", PLVT, 0.6, 20, "C G S G S G S G S G C", ["rdycap", "vdd"], "pg"),
    TAP,
    mos_entry("mpu", PFET, 0.64, 20, "C G S G S G S G S G C", ["sense", "vdd"], "vcn"),
    TAP,
]

# mirror units, common centroid over six rows of four; a spare unit has its drain on vdd
UNITS = ["test comp gain test", "gain branch branch comp", "branch diode spare branch",
         "branch spare reference branch", "comp branch branch gain", "test gain comp test"]
UNIT_NET = {"test": "sb_test", "comp": "sb_comp", "gain": "sb_gain", "branch": "sp1", "diode": "spd",
            "reference": "spr", "spare": "vdd"}
UNIT_PATTERN = "C G S G C G S G C"


def unit_row(names):
    nets = [UNIT_NET[name] for name in names.split()]
    return [TAP, mos_entry("units", PLVT, 6, 20, UNIT_PATTERN, [nets[0], "vdd", nets[1]], "pg", True), TAP,
            mos_entry("units", PLVT, 6, 20, UNIT_PATTERN, [nets[2], "vdd", nets[3]], "pg", True), TAP]


ROWS = [ROW_PAIR, ROW_FOLLOWER, ROW_CASCODE] + [unit_row(names) for names in UNITS] + [ROW_STACKS]
PMOS_ROWS = range(2, len(ROWS))
GAP = 1.0


def row_nets(row, supply):
    down, up = [supply], []
    for entry in row:
        if "tap" in entry:
            continue
        down += [net for net in entry["nets"] if net not in down]
        if entry["gate"] not in up:
            up.append(entry["gate"])
    return down, up


# resistor arrays: strips at 1.2 um pitch, a dummy on vss at each end, chains wound as serpentines
STRIP = 1.0
# divider: the 20 upper strips sit in the middle of the 84, the 64 lower ones on both sides,
# so that the tap ratio has one centroid; the lower chain crosses once, from strip 83 back to 31
DIVIDER = list(range(32, 52)) + list(range(52, 84)) + list(range(31, -1, -1))
RESISTOR_NETS = ["s", "vss", "g", "vcn", "tap", "top", "vtemp", "divider_cross"]


def resistor_array(d, wires, channel, x0, y0, body, count, chains):
    """count strips at x0 + STRIP, x0 + 2 STRIP ... between two dummies; each chain is (strip order,
    {position in the order: net of the node after that strip}, first net); a chain enters at the top
    of its first strip and winds down and up"""
    total = count + 2
    pads = [d.resistor(x0 + k * STRIP, y0, body) for k in range(total)]
    left, right = x0 - 0.46, x0 + (total - 1) * STRIP + 0.35 + 0.46
    d.rect("rpm", left, y0 - 2.28, right, y0 + body + 2.28)
    d.rect("psdm", left + 0.35, y0 - 2.19, right - 0.35, y0 + body + 2.19)
    d.rect("npc", left + 0.365, y0 - 2.175, right - 0.365, y0 + body + 2.175)
    for end in (0, total - 1):
        bottom, top = pads[end]
        d.rect("met1", bottom[0] - 0.125, bottom[1], bottom[0] + 0.125, top[1])
        wires.drop(channel, "vss", *top)
    for order, nodes, first in chains:
        strips = [k + 1 for k in order]
        wires.drop(channel, first, *pads[strips[0]][1])
        for k, strip in enumerate(strips):
            side = 0 if k % 2 == 0 else 1
            if k in nodes:
                wires.drop(channel, nodes[k], *pads[strip][side])
            if k + 1 < len(strips):
                following = strips[k + 1]
                (xa, ya), (xb, yb) = pads[strip][side], pads[following][side]
                if abs(following - strip) == 1:
                    d.rect("met1", min(xa, xb) - 0.125, ya - 0.5, max(xa, xb) + 0.125, ya + 0.5)
                else:
                    wires.drop(channel, "divider_cross", xa, ya)
                    wires.drop(channel, "divider_cross", xb, yb)
    return right


PORTS = ["vdd", "vss", "vtemp", "ready", "ib_gain", "ib_comp", "ib_test"]


def main(out):
    d = Drawing("slivet_core")
    supplies = ["vss" if k not in PMOS_ROWS else "vdd" for k in range(len(ROWS))]
    nets = [row_nets(row, supply) for row, supply in zip(ROWS, supplies)]
    channel_nets = [nets[0][0]]
    for k in range(1, len(ROWS)):
        channel_nets.append(nets[k - 1][1] + [net for net in nets[k][0] if net not in nets[k - 1][1]])
    channel_nets.append(nets[-1][1])
    count = {}
    for names in channel_nets + [RESISTOR_NETS]:
        for net in names:
            count[net] = count.get(net, 0) + 1
    trunks = [net for net in PORTS + ["rdycap"] + sorted(count) if count.get(net, 0) > 1 or net in PORTS + ["rdycap"]]
    wires = Wiring(d, list(dict.fromkeys(trunks)))

    # rows and channels, bottom up
    y, right, rows_y, rows_right, gates = 0.0, 0.0, [], [], []
    for k, row in enumerate(ROWS):
        index, y = wires.channel(y, channel_nets[k])
        y0 = y + (1.8 if k in PMOS_ROWS else 0.6)
        rows_y.append(y0)
        height = max(entry["w"] for entry in row if "w" in entry)
        x, columns = 0.0, []
        strip = k in PMOS_ROWS
        for entry in row:
            if "tap" in entry:
                bottom, top = tap_column(d, "p" if k not in PMOS_ROWS else "n", x, y0 - (1.11 if strip else 0.0), height + (1.11 if strip else 0.0))
                wires.drop(index, supplies[k], x + 0.205, bottom + 0.1)
                columns.append(x)
                x += 0.41 + GAP
                continue
            if entry["dummies"]:
                x += 0.8
            contacts, strap, (x0, x1) = d.mos(entry["kind"], x, y0, entry["w"], entry["l"], entry["pattern"])
            if entry["dummies"]:
                # dummy poly beside the diffusion, off it, so that the end gates see the same neighbours
                for dummy in (x0 - 0.6, x1 + 0.2):
                    d.rect("poly", dummy, y0 - 0.13, dummy + 0.4, y0 + entry["w"] + 0.13)
                x1 += 0.8
            for net, cx in zip(entry["nets"], contacts):
                wires.drop(index, net, cx, y0 + 0.25)
            middle = x0 + 0.29 + entry["l"] / 2
            points = [middle + step * 0.5 for k in range(40) for step in (k, -k)]
            gates.append((index + 1, entry["gate"], [p for p in points if x0 + 0.29 <= p <= x1 - 0.29] or [middle], strap))
            x = x1 + GAP
        if strip:
            # n tap under the whole row, one diffusion with the tap columns, so that the drains' met1 crosses it
            d.rect("tap", 0.0, y0 - 1.11, x - GAP, y0 - 0.7)
            d.rect("nsdm", -0.125, y0 - 1.235, x - GAP + 0.125, y0 - 0.575)
            for a, b in zip(columns, columns[1:]):
                first, last = d.row("licon", 0.17, 0.34, y0 - 0.905, a + 0.8, b - 0.4)
                d.rect("li", first - 0.08, y0 - 0.99, last + 0.08, y0 - 0.82)
        right = max(right, x)
        rows_right.append(x)
        y = y0 + height + 1.0
    wires.channel(y, channel_nets[-1])
    for gate in gates:
        wires.drop_along(*gate)
    top = y + 2 * MARGIN + (len(channel_nets[-1]) - 1) * PITCH
    d.rect("nwell", -0.6, rows_y[PMOS_ROWS[0]] - 1.5, right - GAP + 0.6, rows_y[-1] + 6.6)

    # resistors beside the follower row, with their own channel above them
    x0, y0 = rows_right[1] + 2.0, rows_y[1] + 2.3
    resistors, _ = wires.channel(y0 + 42.7, RESISTOR_NETS)
    x0 = resistor_array(d, wires, resistors, x0, y0, 40.0, 32, [(range(32), {31: "vss"}, "s")]) + 2.0
    x0 = resistor_array(d, wires, resistors, x0, y0, 37.5, 84, [(DIVIDER, {19: "tap", 83: "vss"}, "g")]) + 2.0
    x0 = resistor_array(d, wires, resistors, x0, y0, 25.0, 4, [(range(4), {3: "g"}, "vcn")]) + 2.0
    resistor_array(d, wires, resistors, x0, y0, 36.0, 6, [(range(6), {5: "vtemp"}, "top")])

    # filter and ready capacitors over the mirror array, bottom plates on vss
    cap_y = rows_y[4] + 2.0
    for i in range(4):
        d.mim(0.5 + i * 37.0, cap_y, 35.0)
    for i in range(3):
        d.rect("met4", 34.0 + i * 37.0, cap_y + 10, 40.0 + i * 37.0, cap_y + 20)
    d.mim(148.5 + 2.0, cap_y, 60.0)
    d.rect("met3", 0.0, cap_y - 0.2, 211.0, cap_y + 60.2)
    wires.extra = {}
    plate_y = rows_y[3] + 3.0
    xt = wires.trunk_x["vss"]
    d.rect("met2", xt - 0.2, plate_y - 0.2, 20.0, plate_y + 0.2)
    d.rect("met3", 19.6, plate_y - 0.2, 20.4, cap_y)
    d.via2(20.0, plate_y)
    d.via2(xt, plate_y)
    wires.extra["vss"] = plate_y
    # the ready capacitor's top plate leaves above the filter capacitors
    for net, ym, xm in (("vtemp", cap_y + 33.0, 1.0), ("rdycap", cap_y + 40.0, 161.0)):
        xt = wires.trunk_x[net]
        d.rect("met4", xt - 0.3, ym - 0.5, xm, ym + 0.5)
        d.via3(xt, ym)
        d.rect("met3", xt - 0.2, ym - 0.2, xt + 0.2, ym + 0.2)
        wires.extra[net] = ym
    used = wires.finish()
    for net, ym in wires.extra.items():
        low, high = used[net]
        xt = wires.trunk_x[net]
        d.rect("met3", xt - 0.2, min(low, ym) - 0.2, xt + 0.2, max(high, ym) + 0.2)

    # ports on the trunks
    for net in PORTS:
        xt = wires.trunk_x[net]
        low, high = used[net]
        d.label("met3", net, xt, high, pin=((xt - 0.2, high - 0.2), (xt + 0.2, high + 0.2)))

    library = gdstk.Library()
    library.add(d.cell)
    library.write_gds(out)
    width = right - min(wires.trunk_x.values()) + 1.0
    print(f"slivet_core: {width:.1f} x {top:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
