"""Detector front end (PFD, charge pump, CDAC, comparator) drawn as one cell with gdstk."""

import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
CELL = "tdc_frontend"
GRID = 0.005

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13)
LVTN, HVTP = (125, 44), (78, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET4: (71, 16)}

# blocks as the detector connects them (tdc subcircuit)
BLOCKS = {
    "pfd": ("xpfd", {}),
    "comparator": ("xcmp", {"CLK": "CLKC", "INP": "TOPP", "INN": "TOPN"}),
    "cdac": ("xdac", {}),
    "chargepump": ("xpump", {"OUTP": "TOPP", "OUTN": "TOPN"}),
}
PORTS = ["VDD", "VSS", "REF_IN", "DIV", "CLR", "IB_CP", "START", "RST", "CLKC",
         "SP5", "SP4", "SP3", "SP2", "SP1", "SP0", "SN5", "SN4", "SN3", "SN2", "SN1", "SN0",
         "OUTP", "OUTN", "RDY", "TOPP", "TOPN"]

# band pitches
N_PITCH = 0.55          # source, gate and drain stubs of an nfet, on met1
P_PITCH = 0.65          # the same on a pfet, whose stubs drop on met3
TRACK = 0.62            # met2 trunks in the channel
FINGER_MAX = 10.0


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text, size=0.3):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0],
                                  texttype=TEXT[layer][1]))
        self.square(PIN[layer], x, y, size)


# ---------------------------------------------------------------- devices

def read_devices():
    """Devices of the four blocks, with flat net names as the detector joins them."""
    devices = []
    for block, (instance, renamed) in BLOCKS.items():
        text = (ROOT / "blocks" / f"{block}.spice").read_text()
        header = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M).group(1).split()
        ports = {port: renamed.get(port, port) for port in header}
        for line in text.splitlines():
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            model = next(word for word in words if word.startswith("sky130"))
            nodes = words[1:words.index(model)]
            params = dict(word.split("=") for word in words[words.index(model) + 1:])
            nets = [ports.get(node, f"{instance}_{node}") for node in nodes]
            devices.append(dict(name=f"{instance}_{words[0]}", model=model, nets=nets,
                                params={k: float(v) for k, v in params.items()}, block=block))
    return devices


def fingers(device):
    """Split a transistor into single fingers of at most FINGER_MAX um."""
    params = device["params"]
    count = int(params.get("m", 1)) * int(params.get("nf", 1))
    width = params["w"] / int(params.get("nf", 1))
    split = math.ceil(width / FINGER_MAX - 1e-9)
    return [width / split] * (count * split)


def kind_of(model):
    if "nfet" in model:
        return "n"
    if "pfet" in model:
        return "p"
    if "res_high_po" in model:
        return "r"
    if "cap_mim" in model:
        return "c"
    return "skip"


def vt_of(model):
    return "lvt" if "lvt" in model else "hvt" if "hvt" in model else ""


# ---------------------------------------------------------------- transistor

def contact_column(lay, x, y0, y1, layer_under):
    """Diffusion contacts, li and mcons on a column from y0 to y1 (diffusion edges)."""
    length = y1 - y0 - 0.12
    count = max(1, int((length + 0.17) // 0.34))
    first = y0 + (y1 - y0 - (count * 0.34 - 0.17)) / 2
    for index in range(count):
        lay.box(LICON, x - 0.085, first + index * 0.34, x + 0.085, first + index * 0.34 + 0.17)
    li_y0, li_y1 = first - 0.085, first + count * 0.34 - 0.17 + 0.085
    lay.box(LI, x - 0.085, li_y0, x + 0.085, li_y1)
    mcons = max(1, int((li_y1 - li_y0 + 0.19) // 0.36))
    start = (li_y0 + li_y1) / 2 - (mcons * 0.36 - 0.19) / 2
    for index in range(mcons):
        lay.box(MCON, x - 0.085, start + index * 0.36, x + 0.085, start + index * 0.36 + 0.17)
    return start - 0.06, start + mcons * 0.36 - 0.19 + 0.06


def transistor(lay, x0, w, l, flip, pitch):
    """One finger with its gate pad toward the channel. Returns the terminals' x and met1 ends.

    An unflipped (n) finger has its diffusion below y = 0 and its pad above; a flipped (p)
    finger has its diffusion above y = 0 and its pad below, with the same rules mirrored.
    """
    sign = -1 if flip else 1
    gap = max(0.06, pitch - 0.085 - l / 2)
    xs = x0 + 0.145
    xg0 = xs + 0.085 + gap
    xd = xg0 + l + gap + 0.085
    x1 = xd + 0.145
    dy0, dy1 = sorted((0.0, -sign * w))
    lay.box(DIFF, x0, dy0, x1, dy1)
    spans = {}
    for name, x in (("s", xs), ("d", xd)):
        spans[name] = (x, contact_column(lay, x, dy0, dy1, DIFF))
    xg = xg0 + l / 2
    pad = max(0.27, l)
    lay.box(POLY, xg0, -sign * (w + 0.13), xg0 + l, sign * 0.18)
    lay.box(POLY, xg - pad / 2, sign * 0.18, xg + pad / 2, sign * 0.51)
    lay.box(LICON, xg - 0.085, sign * 0.26, xg + 0.085, sign * 0.43)
    lay.box(NPC, xg - 0.185, sign * 0.16, xg + 0.185, sign * 0.53)
    lay.box(LI, xg - 0.085, sign * 0.17, xg + 0.085, sign * 0.52)
    lay.box(MCON, xg - 0.085, sign * 0.26, xg + 0.085, sign * 0.43)
    spans["g"] = (xg, sorted((sign * 0.2, sign * 0.49)))
    return x1, spans


def resistor(lay, x0, length):
    """res_high_po_0p69 lying along the n row under its gate pads, a head at each end."""
    width, head = 0.69, 2.16
    y1 = -0.7
    y0 = y1 - width
    bar_x0 = x0 + 0.6
    bar_x1 = bar_x0 + length + 2 * head
    lay.box(POLY, bar_x0, y0, bar_x1, y1)
    lay.box(POLYRES, bar_x0 + head, y0, bar_x1 - head, y1)
    lay.box(RPM, bar_x0 - 0.2, y0 - 0.3, bar_x1 + 0.2, y1 + 0.3)
    lay.box(PSDM, bar_x0 - 0.11, y0 - 0.11, bar_x1 + 0.11, y1 + 0.11)
    lay.box(NPC, bar_x0 - 0.1, y0 - 0.1, bar_x1 + 0.1, y1 + 0.1)
    yc = (y0 + y1) / 2
    ends = {}
    for key, x_head in (("a", bar_x0), ("b", bar_x1 - head)):
        lay.box(LICON, x_head + 0.08, yc - 0.095, x_head + head - 0.08, yc + 0.095)
        lay.box(LI, x_head, yc - 0.095, x_head + head, yc + 0.095)
        count = int((head + 0.19) // 0.36)
        start = x_head + (head - (count * 0.36 - 0.19)) / 2
        for index in range(count):
            lay.box(MCON, start + index * 0.36, yc - 0.085, start + index * 0.36 + 0.17,
                    yc + 0.085)
        lay.box(MET1, start - 0.06, yc - 0.145, start + count * 0.36 - 0.19 + 0.06, yc + 0.145)
        ends[key] = (x_head + head / 2, (yc - 0.145, yc + 0.145))
    return bar_x1 + 0.6, ends


# ---------------------------------------------------------------- rows

class Rows:
    """The n row (diffusion below y = 0) and the p row (drawn in its own cell, diffusion above
    its y = 0) with every terminal's x and met1 span, before the channel between them exists."""

    def __init__(self, n_lay, p_lay):
        self.n_lay, self.p_lay = n_lay, p_lay
        self.n_terms, self.p_terms = [], []     # (net, x, (y0, y1), rail or None)
        self.n_x = self.p_x = 0.0
        self.n_depth = self.p_height = 0.0
        self.n_groups, self.p_groups = [], []   # (vt or "res" or "tail", x0, x1, height)

    def section(self, gap=0.0):
        x = max(self.n_x, self.p_x) + gap
        self.n_x = self.p_x = x
        return x

    def _vt_gap(self, groups, vt, x):
        if groups and groups[-1][0] != vt:
            return x + 0.6
        return x

    def place_n(self, device):
        if kind_of(device["model"]) == "r":
            start = self.n_x + 0.33
            x1, ends = resistor(self.n_lay, start, device["params"]["l"])
            first, second, _ = device["nets"]
            self.n_terms.append((first, ends["a"][0], ends["a"][1], None))
            self.n_terms.append((second, ends["b"][0], ends["b"][1], None))
            self.n_groups.append(("res", start, x1, 1.5))
            self.n_x = x1 + 0.6
            return
        drain, gate, source, _ = device["nets"]
        vt = vt_of(device["model"])
        for width in fingers(device):
            start = self._vt_gap(self.n_groups, vt, self.n_x)
            x1, spans = transistor(self.n_lay, start, width, device["params"]["l"], False,
                                   N_PITCH)
            for net, key in ((drain, "d"), (gate, "g"), (source, "s")):
                x, span = spans[key]
                rail = "VSS" if key != "g" and net == "VSS" else None
                self.n_terms.append((net, x, span, rail))
            self.n_groups.append((vt, start, x1, width))
            self.n_depth = max(self.n_depth, width)
            self.n_x = x1 + 0.27

    def place_p(self, device, well="VDD"):
        drain, gate, source, _ = device["nets"]
        vt = vt_of(device["model"]) if well == "VDD" else "tail"
        for width in fingers(device):
            self.p_finger(device, width, drain, gate, source, vt)

    def p_finger(self, device, width, drain, gate, source, vt):
        start = self._vt_gap(self.p_groups, vt, self.p_x)
        x1, spans = transistor(self.p_lay, start, width, device["params"]["l"], True, P_PITCH)
        for net, key in ((drain, "d"), (gate, "g"), (source, "s")):
            x, span = spans[key]
            rail = "VDD" if key != "g" and net == "VDD" and vt != "tail" else None
            self.p_terms.append((net, x, span, rail))
        self.p_groups.append((vt, start, x1, width))
        self.p_height = max(self.p_height, width)
        self.p_x = x1 + 0.4

    def tail_well(self, devices, net):
        """Own n-well for the comparator's pair, tied to its tail, fingers interleaved ABBA."""
        self.p_x += 2.2
        height = max(max(fingers(device)) for device in devices)
        x0 = self.p_x
        self.p_lay.box(TAP, x0, 0, x0 + 0.41, height + 0.91)
        self.p_lay.box(NSDM, x0 - 0.125, -0.125, x0 + 0.41 + 0.125, height + 1.035)
        span = contact_column(self.p_lay, x0 + 0.205, 0, height, TAP)
        self.p_terms.append((net, x0 + 0.205, span, None))
        self.p_x = x0 + 0.41 + 0.4
        lists = [[(device, width) for width in fingers(device)] for device in devices]
        order = []
        for index in range(len(lists[0])):
            pair = [lists[0][index], lists[1][index]]
            order += pair if index % 2 == 0 else pair[::-1]
        first = self.p_x
        for device, width in order:
            drain, gate, source, _ = device["nets"]
            self.p_finger(device, width, drain, gate, source, "tail")
        x1 = self.p_x - 0.4
        # a second tap along the top keeps every finger within the latch-up distance
        strip(self.p_lay, TAP, NSDM, x0, x1, height + 0.5, height + 0.91)
        self.p_lay.box(MET1, x0, height + 0.4, x1, height + 1.01)
        self.p_lay.box(MET1, x0 + 0.075, span[0], x0 + 0.335, height + 1.01)
        self.p_groups.append(("tailwell", x0, x1, height + 0.91))
        self.p_x += 2.2
        return first


def groups_of(entries, kinds, gap):
    """Merge the row's fingers of the given kinds into runs no further apart than gap."""
    runs = []
    for kind, x0, x1, height in entries:
        if kind not in kinds:
            continue
        if runs and x0 - runs[-1][1] <= gap:
            runs[-1] = (runs[-1][0], x1, max(runs[-1][2], height))
        else:
            runs.append((x0, x1, height))
    return runs


def implants(rows, x_end):
    """Select implants, threshold layers, wells, taps and rails of both rows."""
    n, p = rows.n_lay, rows.p_lay
    depth, height = rows.n_depth, rows.p_height
    transistors = ("", "lvt", "hvt")
    for x0, x1, h in groups_of(rows.n_groups, transistors, 1.0):
        n.box(NSDM, x0 - 0.125, 0.125, x1 + 0.125, -h - 0.125)
    for x0, x1, h in groups_of(rows.n_groups, ("lvt",), 0.7):
        n.box(LVTN, x0 - 0.18, 0.18, x1 + 0.18, -h - 0.18)
    for x0, x1, h in groups_of(rows.p_groups, transistors + ("tail",), 1.0):
        p.box(PSDM, x0 - 0.125, -0.125, x1 + 0.125, h + 0.125)
    for layer, vt in ((LVTN, "lvt"), (HVTP, "hvt")):
        for x0, x1, h in groups_of(rows.p_groups, (vt,), 0.7):
            p.box(layer, x0 - 0.18, -0.18, x1 + 0.18, h + 0.18)

    # substrate taps and VSS rail under the n row
    tap_y0, tap_y1 = -depth - 1.31, -depth - 0.9
    strip(n, TAP, PSDM, 0.0, x_end, tap_y0, tap_y1)
    n.box(MET1, -0.5, tap_y0 - 0.1, x_end + 0.5, tap_y1 + 0.1)

    # n-well taps and VDD rail over the p row
    tap_y0, tap_y1 = height + 0.5, height + 0.91
    for x0, x1, h in groups_of(rows.p_groups, transistors, 1.5):
        p.box(NWELL, x0 - 0.18, -0.18, x1 + 0.18, tap_y1 + 0.18)
        strip(p, TAP, NSDM, x0, x1, tap_y0, tap_y1)
    for x0, x1, h in groups_of(rows.p_groups, ("tailwell",), 0):
        p.box(NWELL, x0 - 0.18, -0.18, x1 + 0.18, h + 0.18)
    p.box(MET1, -0.5, tap_y0 - 0.1, x_end + 0.5, tap_y1 + 0.1)
    return (-depth - 1.41, -depth - 0.8), (height + 0.4, height + 1.01)


def strip(lay, tap, implant, x0, x1, y0, y1):
    lay.box(tap, x0, y0, x1, y1)
    lay.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    yc = (y0 + y1) / 2
    lay.box(LI, x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085)
    count = int((x1 - x0 - 0.24 + 0.17) // 0.34)
    first = x0 + (x1 - x0 - (count * 0.34 - 0.17)) / 2
    for index in range(count):
        lay.box(LICON, first + index * 0.34, yc - 0.085, first + index * 0.34 + 0.17, yc + 0.085)
    count = int((x1 - x0 - 0.12 + 0.19) // 0.36)
    first = x0 + (x1 - x0 - (count * 0.36 - 0.19)) / 2
    for index in range(count):
        lay.box(MCON, first + index * 0.36, yc - 0.085, first + index * 0.36 + 0.17, yc + 0.085)


# ---------------------------------------------------------------- channel

def assign_tracks(spans, reserved):
    """Left-edge packing of trunk spans onto tracks; reserved nets take the first tracks."""
    tracks = {net: index for index, net in enumerate(reserved)}
    ends = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        for index, end in enumerate(ends):
            if end + 0.6 < x0:
                ends[index] = x1
                tracks[net] = len(reserved) + index
                break
        else:
            ends.append(x1)
            tracks[net] = len(reserved) + len(ends) - 1
    return tracks, len(reserved) + len(ends)


def via_stack(lay, x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper` (1 = met1 .. 4 = met4) with their pads."""
    pads = {2: (0.32, 0.37), 3: (0.5, 0.5)}
    vias = {1: (VIA1, 0.15), 2: (VIA2, 0.2), 3: (VIA3, 0.2)}
    for level in range(lower, upper):
        layer, size = vias[level]
        lay.square(layer, x, y, size)
    for level in range(lower + 1, upper):
        width, height = pads[level]
        lay.box((MET2 if level == 2 else MET3), x - width / 2, y - height / 2, x + width / 2,
                y + height / 2)


# ---------------------------------------------------------------- capacitors

UNIT = 1.17
SHORT = 0.45        # met3 below the MIM for the bottom plate's via2, 0.14 clear of it


def unit_cap(lay, xc, y0, dummy=False):
    """One 1.17 um MIM unit; its met3 plate starts at y0. Returns the via2 centre."""
    cy0 = y0 + SHORT
    lay.box(MET3, xc - UNIT / 2 - 0.14, y0, xc + UNIT / 2 + 0.14, cy0 + UNIT + 0.14)
    lay.box(CAPM, xc - UNIT / 2, cy0, xc + UNIT / 2, cy0 + UNIT)
    lay.square(VIA3, xc, cy0 + UNIT / 2, 0.2)
    if dummy:
        # a dummy's plates are shorted to each other and to VSS, so it drops out of the netlist
        lay.square(VIA3, xc, y0 + 0.165, 0.2)
        lay.box(MET4, xc - UNIT / 2 - 0.1, y0 + 0.0, xc + UNIT / 2 + 0.1, cy0 + UNIT + 0.1)
    lay.square(VIA2, xc, y0 + 0.165, 0.2)
    return xc, y0 + 0.165


def dummy_to_vss(lay, xc, plate_y0, base):
    """A dummy unit whose met3 drops on met2 to its row's VSS trunk."""
    via = unit_cap(lay, xc, plate_y0, dummy=True)
    y = base + 0.5 + 7 * 0.5
    lay.box(MET2, xc - 0.14, y - 0.16, xc + 0.14, via[1] + 0.185)
    lay.square(VIA1, xc, y, 0.15)


def fixed_cap(lay, x0, y0):
    """The plate's fixed 17.67 um MIM to VSS, met4 on top and a met3 foot toward VSS."""
    size = 17.67
    lay.box(CAPM, x0, y0, x0 + size, y0 + size)
    lay.box(MET4, x0, y0, x0 + size, y0 + size)
    for row in range(8):
        for column in range(8):
            lay.square(VIA3, x0 + 1.2 + column * 2.18, y0 + 1.2 + row * 2.18, 0.2)
    return x0 - 0.14, x0 + size + 0.14, y0 - 0.14, y0 + size + 0.14


def array_pattern():
    """Bits of a plate's 4 x 22 units, point-symmetric about the centre (common centroid)."""
    rows, columns = 4, 22
    half = [(row, column) for row in range(2) for column in range(columns)]
    centre = (1.5, 10.5)
    half.sort(key=lambda rc: ((rc[0] - centre[0]) * 2.2) ** 2 + (rc[1] - centre[1]) ** 2)
    pattern = [[None] * columns for _ in range(rows)]

    def put(slot, bit, mirror_bit=None):
        row, column = slot
        pattern[row][column] = bit
        pattern[rows - 1 - row][columns - 1 - column] = bit if mirror_bit is None else mirror_bit

    put(half[0], "0", "L")
    put(half[1], "1")
    put(half[2], "2")
    put(half[3], "2")
    for slot in half[4:8]:
        put(slot, "3")
    targets = {"5": 16, "4": 8, "L": 12}
    placed = {bit: 0 for bit in targets}
    for count, slot in enumerate(half[8:], start=1):
        bit = max(targets, key=lambda b: targets[b] / 36 * count - placed[b])
        placed[bit] += 1
        put(slot, bit)
    return pattern


# ---------------------------------------------------------------- floor plan

PITCH_X = 2.8           # MIM units; capm.11 keeps a unit 1.34 um from its neighbour's met3
CHANNEL = 4.5           # bottom-plate trunks and a VSS trunk under each array row
PITCH_Y = CHANNEL + 2.2
BITS = ["5", "4", "3", "2", "1", "0", "L"]
PLATE_ROWS = {"P": {1: 0, 4: 1, 5: 2, 8: 3}, "N": {2: 0, 3: 1, 6: 2, 7: 3}}
BUS = 0.9


def bit_net(side, bit):
    return f"xdac_{'L' if bit == 'L' else 'B'}{side}{'' if bit == 'L' else bit}"


def mirrored(names, swap):
    """Order a block's devices as side A, shared, then side B in mirror order."""
    first = [name for name in names if swap(name) != name and swap(name) in names
             and names.index(name) < names.index(swap(name))]
    second = {swap(name) for name in first}
    shared = [name for name in names if name not in first and name not in second]
    return first + shared + [swap(name) for name in reversed(first)]


def cdac_swap(name):
    local = name.split("_", 1)[1]
    pairs = [(r"^x([np])p(\d\w)$", r"x\1n\2"), (r"^x([np])n(\d\w)$", r"x\1p\2"),
             (r"^xlp(\w)$", r"xln\1"), (r"^xln(\w)$", r"xlp\1"), (r"^xrp$", "xrn"),
             (r"^xrn$", "xrp")]
    for pattern, replacement in pairs:
        if re.match(pattern, local):
            return name.split("_", 1)[0] + "_" + re.sub(pattern, replacement, local)
    return name


def pump_swap(name):
    prefix, local = name.split("_", 1)
    return f"{prefix}_{local.replace('u', 'd')}"


def place_block(rows, devices, order=None):
    by_name = {device["name"]: device for device in devices}
    names = order or [device["name"] for device in devices]
    listed = [by_name[name] for name in names if kind_of(by_name[name]["model"]) != "skip"]
    if order is None:
        rank = {"": 0, "hvt": 1, "lvt": 2}
        listed.sort(key=lambda device: rank[vt_of(device["model"])])
    for device in listed:
        kind = kind_of(device["model"])
        if kind in ("n", "r"):
            rows.place_n(device)
        elif kind == "p" and device["nets"][3] == "VDD":
            rows.place_p(device)


def build(out):
    devices = read_devices()
    blocks = {block: [d for d in devices if d["block"] == block] for block in BLOCKS}
    top = gdstk.Cell(CELL)
    prow = gdstk.Cell(CELL + "_prow")
    rows = Rows(Layout(top), Layout(prow))

    # left of the array: the comparator
    pair = [d["name"] for d in blocks["comparator"] if d["model"].endswith("pfet_01v8")
            and d["nets"][3] != "VDD"]
    place_block(rows, [d for d in blocks["comparator"] if d["name"] not in pair])
    rows.tail_well([d for d in blocks["comparator"] if d["name"] in pair], "xcmp_TAIL")

    # under the array: the CDAC's drivers, P plate's on the left and N plate's mirrored
    names = [d["name"] for d in blocks["cdac"] if kind_of(d["model"]) != "c"]
    cdac_order = mirrored(names, cdac_swap)
    scratch = Rows(Layout(gdstk.Cell("scratch_n")), Layout(gdstk.Cell("scratch_p")))
    place_block(scratch, blocks["cdac"], cdac_order)
    width = max(scratch.n_x, scratch.p_x) - 0.27
    room = 22 * PITCH_X - 1.2
    if width > room:
        raise SystemExit(f"CDAC drivers need {width:.2f} um under the array, {room:.2f} given")

    gap_left = rows.section(1.0)
    ax0 = gap_left + 8.5 + 0.6 + 0.3
    spine_p = ax0 + PITCH_X / 2
    drivers = spine_p + 0.6
    rows.section(drivers + (room - width) / 2 - max(rows.n_x, rows.p_x))
    place_block(rows, blocks["cdac"], cdac_order)
    ax_last = ax0 + 23 * PITCH_X
    spine_n = ax_last - PITCH_X / 2
    rows.section(spine_n + 0.6 + 8.5 + 0.6 + 1.0 - max(rows.n_x, rows.p_x))

    # right of the array: the pump's UP side, the PFD, then the DN side in mirror, so that UP
    # and DN are equally short
    names = [d["name"] for d in blocks["chargepump"]]
    order = mirrored(names, pump_swap)
    middle = order.index(names[0].split("_")[0] + "_xmd")
    order[middle:middle] = [d["name"] for d in blocks["pfd"]]
    place_block(rows, blocks["chargepump"] + blocks["pfd"], order)
    x_end = rows.section(1.0)

    bus_x = {}
    for index, bit in enumerate(BITS):
        bus_x[bit_net("P", bit)] = ax0 - 2.2 - index * BUS
        bus_x[bit_net("N", bit)] = ax_last + 2.2 + index * BUS
    vss_buses = [ax0 - 2.2 - 7 * BUS, ax_last + 2.2 + 7 * BUS]
    spines = {"TOPP": spine_p, "TOPN": spine_n}

    rails_n, rails_p = implants(rows, x_end + 3.0)

    # channel spans
    points = {}
    for net, x, span, rail in rows.n_terms + rows.p_terms:
        if rail is None:
            points.setdefault(net, []).append(x)
    for net, x in list(bus_x.items()) + list(spines.items()):
        points.setdefault(net, []).append(x)
    points.setdefault("VSS", []).extend(vss_buses + [x_end + 1.0])
    if "VDD" in points:
        points["VDD"].append(x_end + 2.0)
    spans = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in points.items()}
    both = (min(spans["TOPP"][0], spans["TOPN"][0]), max(spans["TOPP"][1], spans["TOPN"][1]))
    spans["TOPP"] = spans["TOPN"] = both
    tracks, count = assign_tracks(spans, ["TOPP", "TOPN"])

    lay = Layout(top)
    track_y = {net: 1.2 + index * TRACK for net, index in tracks.items()}
    stack_y = 1.2 + (count - 1) * TRACK + 0.75
    p_y = stack_y + 1.0
    vss_rail = sum(rails_n) / 2
    vdd_rail = p_y + sum(rails_p) / 2

    for net, (x0, x1) in spans.items():
        y = track_y[net]
        lay.box(MET2, x0 - 0.2, y - 0.14, x1 + 0.2, y + 0.14)

    for net, x, (y0, y1), rail in rows.n_terms:
        if rail:
            lay.box(MET1, x - 0.13, vss_rail, x + 0.13, y1)
        else:
            lay.box(MET1, x - 0.13, y0, x + 0.13, track_y[net] + 0.16)
            lay.square(VIA1, x, track_y[net], 0.15)
    for net, x, (y0, y1), rail in rows.p_terms:
        y0, y1 = y0 + p_y, y1 + p_y
        if rail:
            lay.box(MET1, x - 0.13, y0, x + 0.13, vdd_rail)
            continue
        lay.box(MET1, x - 0.13, stack_y - 0.16, x + 0.13, y1)
        via_stack(lay, x, stack_y, 1, 3)
        lay.box(MET3, x - 0.165, track_y[net] - 0.165, x + 0.165, stack_y + 0.165)
        lay.square(VIA2, x, track_y[net], 0.2)

    # supplies: trunks to rails beyond the pump
    lay.box(MET1, x_end + 1.0 - 0.13, vss_rail, x_end + 1.0 + 0.13, track_y["VSS"] + 0.16)
    lay.square(VIA1, x_end + 1.0, track_y["VSS"], 0.15)
    if "VDD" in track_y:
        lay.box(MET1, x_end + 2.0 - 0.13, track_y["VDD"] - 0.16, x_end + 2.0 + 0.13, vdd_rail)
        lay.square(VIA1, x_end + 2.0, track_y["VDD"], 0.15)

    # array
    ay0 = vdd_rail + 3.0
    pattern = array_pattern()
    tops = {}
    for side in ("P", "N"):
        for row, m_row in PLATE_ROWS[side].items():
            base = ay0 + row * PITCH_Y
            plate_y0 = base + CHANNEL
            units = {}
            for column in range(1, 23):
                bit = pattern[m_row][column - 1]
                xc = ax0 + column * PITCH_X
                via = unit_cap(lay, xc, plate_y0)
                net = bit_net(side, bit)
                ty = base + 0.5 + BITS.index(bit) * 0.5
                lay.box(MET2, xc - 0.14, ty - 0.16, xc + 0.14, via[1] + 0.185)
                lay.square(VIA1, xc, ty, 0.15)
                units.setdefault(net, []).append(xc)
            for column in (0, 23):
                dummy_to_vss(lay, ax0 + column * PITCH_X, plate_y0, base)
            for net, xs in units.items():
                bit = BITS[[bit_net(side, b) for b in BITS].index(net)]
                ty = base + 0.5 + BITS.index(bit) * 0.5
                far = max(xs) if side == "P" else min(xs)
                lay.box(MET1, min(bus_x[net], far) - 0.2, ty - 0.13, max(bus_x[net], far) + 0.2,
                        ty + 0.13)
                via_stack(lay, bus_x[net], ty, 1, 3)
                tops[net] = max(tops.get(net, 0), ty)
            cy0 = plate_y0 + SHORT - 0.1
            cy1 = plate_y0 + SHORT + UNIT + 0.1
            if side == "P":
                lay.box(MET4, spine_p - 0.2, cy0, ax0 + 22 * PITCH_X + UNIT / 2 + 0.1, cy1)
            else:
                lay.box(MET4, ax0 + PITCH_X - UNIT / 2 - 0.1, cy0, spine_n + 0.2, cy1)
    for row in (0, 9):
        base = ay0 + row * PITCH_Y
        for column in range(24):
            dummy_to_vss(lay, ax0 + column * PITCH_X, base + CHANNEL, base)

    # each row's VSS trunk out to both VSS buses
    for row in range(10):
        y = ay0 + row * PITCH_Y + 0.5 + 7 * 0.5
        lay.box(MET1, vss_buses[0] - 0.2, y - 0.13, vss_buses[1] + 0.2, y + 0.13)
        for x in vss_buses:
            via_stack(lay, x, y, 1, 3)

    for net, x in bus_x.items():
        y = track_y[net]
        lay.square(VIA2, x, y, 0.2)
        lay.box(MET3, x - 0.165, y - 0.165, x + 0.165, tops[net] + 0.165)

    # fixed capacitors above the array, joined to their spines and to VSS
    array_top = ay0 + 9 * PITCH_Y + CHANNEL + SHORT + UNIT + 0.14
    cap_y0 = array_top + 3.2
    for net, x_cap, x_vss in (("TOPP", ax0 - 6.8, vss_buses[0]),
                              ("TOPN", ax_last + 6.8 - 17.67, vss_buses[1])):
        x0, x1, y0, y1 = fixed_cap(lay, x_cap, cap_y0)
        lay.box(MET3, min(x0, x_vss - 0.165), cap_y0 - 1.6, max(x1, x_vss + 0.165), y1)
        y = track_y["VSS"]
        lay.square(VIA2, x_vss, y, 0.2)
        lay.box(MET3, x_vss - 0.165, y - 0.165, x_vss + 0.165, cap_y0 - 1.0)
        x = spines[net]
        y = track_y[net]
        via_stack(lay, x, y, 2, 4)
        lay.box(MET4, x - 0.2, y - 0.165, x + 0.2, cap_y0 + 1.0)

    # ports
    for net in PORTS:
        if net in ("VDD", "VSS"):
            continue
        x0, _ = spans[net]
        lay.label(MET2, x0, track_y[net], net, 0.2)
    lay.label(MET1, -0.2, vss_rail, "VSS")
    lay.label(MET1, -0.2, vdd_rail, "VDD")

    top.add(gdstk.Reference(prow, (0, snap(p_y))))
    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    x_min, y_min = top.bounding_box()[0]
    x_max, y_max = top.bounding_box()[1]
    print(f"{CELL}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um, {count} channel tracks")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
