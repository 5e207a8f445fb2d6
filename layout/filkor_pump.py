#!/usr/bin/env python3
"""Filkor pump core (filkor_pump), drawn with klayout.db shape by shape."""

import math
import os
import sys

import klayout.db as db

# device sizes, in um; W is the total of all fingers
SIZES = {
    "transfer_w": 18, "transfer_fingers": 5,    # stage M1
    "reset_w": 20, "reset_fingers": 5,          # stage M3
    "small_w": 4,                               # clamps, well switches, forward diodes
    "leak_w": 3, "code1_leak_w": 2,             # ML, ML1
    "switch_w": 1,                              # MR, ML0 and the segments' MR
    "input_half_w": 100, "input_fingers": 10,   # input M1A and M1B, each
    "input_m3_w": 10,
    "input_reset_w": 2,                         # input MR
    "gate_p_w": 4, "gate_n_w": 2, "nand_n_w": 4,
    "bank_unit": 3.04,                          # C_LK unit MIM side, 20 fF
    "bank_units": 3, "code0_units": 1, "code1_units": 2, "bank_rows": 3,
    "input_leak_cap": 9.85,                     # one MIM
    "coupling_unit": 33.34,                     # large MIM unit side
    "input_coupling_units": 27,                 # 60 pF, node 1
    "coupling_units": 9,                        # 20 pF, stages 2 and 3
    "series_units": 18,                         # each 40 pF half, stages 4 to 6
    "resistor_w": 0.35, "resistor_l": 5000, "resistor_segments": 20,
}
GATE_L = 0.5

# GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "polyres": (66, 13), "met2_label": (69, 5),
}

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = nm(x) / 1000, nm(y) / 1000
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# contacts and vias, centred on (x, y)
def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    square(cell, "met1", x, y, 0.32)
    square(cell, "met2", x, y, 0.32)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    square(cell, "met2", x, y, 0.4)
    square(cell, "met3", x, y, 0.4)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.4)
    square(cell, "met4", x, y, 0.4)


def poly_contact(cell, x, y):
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)
    square(cell, "li1", x, y, 0.33)
    square(cell, "mcon", x, y, 0.17)
    square(cell, "met1", x, y, 0.32)


def contact_column(cell, x, y1, y2):
    """licons on diffusion or tap from y1 to y2, li1 over them, and mcons to met1."""
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.36) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.36 / 2
    for n in range(count):
        square(cell, "licon", x, first + n * 0.36, 0.17)
        square(cell, "mcon", x, first + n * 0.36, 0.17)
    rect(cell, "li1", x - 0.085, first - 0.165, x + 0.085, first + (count - 1) * 0.36 + 0.165)
    return first - 0.145, first + (count - 1) * 0.36 + 0.145


def wire(cell, layer, x1, y1, x2, y2, width):
    """A straight wire from (x1, y1) to (x2, y2), with square ends half its width past them."""
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# transistors
class Mos:
    """A MOS with vertical gates, its diffusion bottom at y0 and its gate bar below it."""

    def __init__(self, name, kind, drain, gate, source, width, fingers=1):
        self.name, self.kind, self.fingers = name, kind, fingers
        self.nets = (drain, gate, source)
        self.finger_w = width / fingers

    @property
    def size_x(self):
        return 0.8 + 0.29 + self.fingers * (GATE_L + 0.29)

    def draw(self, cell, x, y0):
        """Draws with the gate pad's left edge at x. Returns (net, x, y) where each terminal's met1 starts."""
        x0 = x + 0.8
        right = x0 + 0.29 + self.fingers * (GATE_L + 0.29)
        top = y0 + self.finger_w
        rect(cell, "diff", x0, y0, right, top)
        rect(cell, "psdm" if self.kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
        bar = y0 - 0.3
        for n in range(self.fingers):
            left = x0 + 0.29 + n * (GATE_L + 0.29)
            rect(cell, "poly", left, bar - 0.5, left + GATE_L, top + 0.35)
        rect(cell, "poly", x, bar - 0.5, right - 0.29, bar)
        poly_contact(cell, x + 0.25, bar - 0.25)
        pins = [(self.nets[1], x + 0.25, bar - 0.25)]
        for n in range(self.fingers + 1):
            column = x0 + 0.145 + n * (GATE_L + 0.29)
            low, high = contact_column(cell, column, y0, top)
            rect(cell, "met1", column - 0.16, low, column + 0.16, high)
            pins.append((self.nets[2] if n % 2 == 0 else self.nets[0], column, low + 0.16))
        return pins


def mim(cell, x, y, width, height):
    """capm with its lower left corner at (x, y), met4 over it and via3 on a grid; the met3 plate is the caller's."""
    rect(cell, "capm", x, y, x + width, y + height)
    rect(cell, "met4", x + 0.15, y + 0.15, x + width - 0.15, y + height - 0.15)
    columns = max(1, int((width - 0.8) / 2.0) + 1)
    rows = max(1, int((height - 0.8) / 2.0) + 1)
    step_x = (width - 0.8) / max(columns - 1, 1)
    step_y = (height - 0.8) / max(rows - 1, 1)
    for i in range(columns):
        for j in range(rows):
            cx = x + width / 2 if columns == 1 else x + 0.4 + i * step_x
            cy = y + height / 2 if rows == 1 else y + 0.4 + j * step_y
            square(cell, "via3", cx, cy, 0.2)


# device rows with a channel of met2 tracks below them
PITCH = 1.0


def track_y(index):
    return -1.8 - index * PITCH


def mim_sheet(cell, x, y_top, columns, rows, unit, dummy=False, count=None):
    """Units on one met3 bottom plate, top edge of the capm at y_top, filled column by column.
    Returns (left, right, bottom) of the capm."""
    step = unit + 0.84
    count = columns * rows if count is None else count
    width, height = columns * step - 0.84, rows * step - 0.84
    bottom = y_top - height
    extra = 1.0 if dummy else 0.14
    rect(cell, "met3", x - extra, bottom - 0.14, x + width + 0.14, y_top + 0.14)
    for n in range(count):
        mim(cell, x + n // rows * step, y_top - unit - n % rows * step, unit, unit)
    rect(cell, "met4", x - 0.9 if dummy else x + 0.15, bottom + 0.15, x + width - 0.15, y_top - 0.15)
    if dummy:
        # top plate shorted to the bottom plate, so the unit drops out of the netlist
        for j in range(rows):
            square(cell, "via3", x - 0.55, bottom + j * step + unit / 2, 0.2)
    return x, x + width, bottom


def bank_tabs(x_left, x_right, bottom_net, top_net):
    """Bottom plate and top plate taps of a sheet, as (net, x, kind) for the channel."""
    middle = (x_left + x_right) / 2
    return [(bottom_net, middle - 0.45, "plate"), (top_net, middle + 0.45, "top")]


class Block:
    """A row of pMOS (in one n-well) and nMOS, their channel of local tracks, and an optional MIM bank below."""

    def __init__(self, name, pmos, nmos, p_body, tracks, global_nets, bank=(), bank_unit=0):
        self.cell = layout.create_cell(name)
        self.tracks = {net: n for n, net in enumerate(tracks)}
        cell = self.cell
        landings = []  # (net, x, y from which met1 runs down)

        # pMOS group in its well
        x = 1.6
        p_left = x
        p_top = max(mos.finger_w for mos in pmos)
        for mos in pmos:
            for net, px, py in mos.draw(cell, x, 0):
                landings.append((net, px, py))
            x += mos.size_x + 1.0
        p_right = x - 1.0
        tap_low, tap_high = p_top + 0.6, p_top + 1.2
        rect(cell, "tap", p_left - 0.6, tap_low, p_right, tap_high)
        rect(cell, "nsdm", p_left - 0.725, tap_low - 0.125, p_right + 0.125, tap_high + 0.125)
        self.tap_strip(p_left - 0.6, p_right, tap_low, tap_high)
        nwell = (p_left - 1.2, -1.5, p_right + 0.6, tap_high + 0.5)
        rect(cell, "nwell", *nwell)
        self.risers = []
        if p_body in self.tracks:
            landings.append((p_body, p_left - 0.35, tap_low + 0.3))
            wire(cell, "met1", p_left - 0.35, tap_low + 0.3, p_left - 0.35, 0.0, 0.32)
        else:
            self.risers.append((p_body, p_right - 0.9, tap_high - 0.3))

        # nMOS group on the substrate
        x = nwell[2] + 1.6
        n_left = x
        n_top = max(mos.finger_w for mos in nmos)
        for mos in nmos:
            for net, px, py in mos.draw(cell, x, 0):
                landings.append((net, px, py))
            x += mos.size_x + 1.0
        n_right = x - 1.0
        tap_low, tap_high = n_top + 0.6, n_top + 1.2
        rect(cell, "tap", n_left, tap_low, n_right, tap_high)
        rect(cell, "psdm", n_left - 0.125, tap_low - 0.125, n_right + 0.125, tap_high + 0.125)
        self.tap_strip(n_left, n_right, tap_low, tap_high)
        self.risers.append(("VSS", n_right - 0.9, tap_high - 0.3))
        rect(cell, "hvntm", n_left + 0.8 - 0.185, -0.185, n_right + 0.185, n_top + 0.185)
        self.top = max(p_top, n_top) + 1.2
        self.width = n_right + 1.6
        rect(cell, "hvi", 0, -1.9, self.width, self.top + 0.7)

        # MIM bank below the channel
        plates = []
        bank_top = track_y(len(tracks) - 1) - 2.5
        x = 2.0
        for units, rows, bottom_net, top_net in bank:
            dummy = bottom_net is None
            if dummy:
                x += 0.86
            left, right, _ = mim_sheet(cell, x, bank_top, math.ceil(units / rows), min(rows, units), bank_unit, dummy, units)
            if dummy:
                plates.append(("VSS", (left + right) / 2 - 0.45, "plate"))
            else:
                plates += bank_tabs(left, right, bottom_net, top_net)
            x = right + 1.48
        self.bank_right = x
        for net, px, kind in plates:
            y = track_y(self.tracks[net])
            if kind == "top":
                wire(cell, "met4", px, bank_top - 0.5, px, bank_top + 2.0, 0.4)
                via3(cell, px, bank_top + 2.0)
                wire(cell, "met3", px, bank_top + 2.0, px, y, 0.4)
            else:
                wire(cell, "met3", px, bank_top, px, y, 0.4)
            via2(cell, px, y)

        # device pins down to their tracks
        spans = {}
        for net, px, py in landings:
            y = track_y(self.tracks[net])
            wire(cell, "met1", px, py, px, y, 0.32)
            via1(cell, px, y)
            spans.setdefault(net, []).append(px)
        for net, px, kind in plates:
            spans.setdefault(net, []).append(px)

        # drops from the channel up to the block's top edge, for the level above
        taken = [px for _, px, _ in plates]
        self.drops = []
        x = 1.0
        for net in global_nets:
            while any(abs(x - other) < 1.2 for other in taken):
                x += 0.6
            y = track_y(self.tracks[net])
            via2(cell, x, y)
            spans.setdefault(net, []).append(x)
            self.drops.append((net, x, y))
            taken.append(x)
            x += 1.2
        for net, xs in spans.items():
            y = track_y(self.tracks[net])
            wire(cell, "met2", min(xs), y, max(xs), y, 0.5)
        self.width = max(self.width, x + 1.0, self.bank_right + 1.0)

    def tap_strip(self, x1, x2, y1, y2):
        cell = self.cell
        middle = (y1 + y2) / 2
        count = int((x2 - x1 - 0.4) / 0.5)
        for n in range(count + 1):
            square(cell, "licon", x1 + 0.2 + 0.085 + n * 0.5, middle, 0.17)
            square(cell, "mcon", x1 + 0.2 + 0.085 + n * 0.5, middle, 0.17)
        rect(cell, "li1", x1 + 0.2, middle - 0.165, x1 + 0.37 + count * 0.5, middle + 0.165)
        rect(cell, "met1", x1 + 0.17, middle - 0.145, x1 + 0.4 + count * 0.5, middle + 0.145)


# res_high_po in straight segments, joined head to head in li1
def resistor(name, segments, body):
    """Returns the cell and its two ends (x, y) on met1, both at the bottom heads."""
    cell = layout.create_cell(name)
    width = SIZES["resistor_w"]
    top = 4.16 + body
    for n in range(segments):
        x = n * 1.0
        rect(cell, "poly", x - width / 2, 0, x + width / 2, top)
        rect(cell, "polyres", x - width / 2, 2.08, x + width / 2, 2.08 + body)
        for low in (0.08, 2.08 + body):
            rect(cell, "licon", x - 0.095, low, x + 0.095, low + 2.0)
            rect(cell, "li1", x - 0.175, low - 0.08, x + 0.175, low + 2.08)
        if n < segments - 1:
            y = top - 0.5 if n % 2 == 0 else 0
            rect(cell, "li1", x - 0.175, y, x + 1.175, y + 0.5)
    right = (segments - 1) * 1.0
    rect(cell, "rpm", -0.65, -0.2, right + 0.65, top + 0.2)
    rect(cell, "npc", -0.3, -0.1, right + 0.3, top + 0.1)
    rect(cell, "psdm", -0.8, -0.4, right + 0.8, top + 0.4)
    ends = []
    for x in (0, right):
        for n in range(5):
            square(cell, "mcon", x, 0.3 + n * 0.36, 0.17)
        rect(cell, "met1", x - 0.16, 0.155, x + 0.16, 1.885)
        ends.append((x, 1.0))
    return cell, ends


# blocks
def p(name, drain, gate, source, width, fingers=1):
    return Mos(name, "p", drain, gate, source, width, fingers)


def n(name, drain, gate, source, width, fingers=1):
    return Mos(name, "n", drain, gate, source, width, fingers)


small, switch = SIZES["small_w"], SIZES["switch_w"]
bank_rows = SIZES["bank_rows"]
stage = Block(
    "filkor_pump_stage",
    [p("M1", "HI", "GT", "LO", SIZES["transfer_w"], SIZES["transfer_fingers"]),
     p("M3", "GT", "LO", "HI", SIZES["reset_w"], SIZES["reset_fingers"]),
     p("K1", "clamp", "clamp", "LO", small), p("K2", "GT", "GT", "clamp", small),
     p("MW1", "well", "HI", "LO", small), p("MW2", "well", "LO", "HI", small), p("MD", "HI", "HI", "LO", small)],
    [n("ML", "GT", "X", "d", SIZES["leak_w"]), n("MR", "d", "Y", "VSS", switch),
     n("ML0", "GT", "XG0", "d0", switch), n("MR0", "d0", "Y", "VSS", switch),
     n("ML1", "GT", "XG1", "d1", SIZES["code1_leak_w"]), n("MR1", "d1", "Y", "VSS", switch)],
    "well",
    ["LO", "HI", "GT", "well", "clamp", "d", "d0", "d1", "X", "Y", "XG0", "XG1", "VSS", "DY", "DY0", "DY1"],
    ["LO", "HI", "X", "Y", "XG0", "XG1", "VSS", "DY", "DY0", "DY1"],
    [(bank_rows, bank_rows, None, None), (SIZES["bank_units"], bank_rows, "DY", "d"),
     (SIZES["code1_units"], bank_rows, "DY1", "d1"), (SIZES["code0_units"], bank_rows, "DY0", "d0"),
     (bank_rows, bank_rows, None, None)],
    SIZES["bank_unit"])

half, fingers = SIZES["input_half_w"], SIZES["input_fingers"]
input_switch = Block(
    "filkor_pump_input",
    [p("M1A", "N1", "gt", "VDD", half, fingers), p("M1B", "N1", "gt", "VDD", half, fingers),
     p("M3", "gt", "PHA", "N1", SIZES["input_m3_w"]),
     p("MW1", "well", "N1", "VDD", small), p("MW2", "well", "VDD", "N1", small), p("MD", "N1", "N1", "VDD", small)],
    [n("ML", "gt", "PHA", "d", small), n("MR", "d", "PHB", "VSS", SIZES["input_reset_w"])],
    "well",
    ["N1", "VDD", "gt", "well", "PHA", "d", "PHB", "VSS", "DPHB"],
    ["N1", "VDD", "PHA", "PHB", "VSS", "DPHB"],
    [(1, 1, "DPHB", "d")],
    SIZES["input_leak_cap"])

NANDS = [("NA0", "PHA", "CODE0", "na0"), ("NA1", "PHA", "CODE1", "na1"), ("NB0", "PHB", "CODE0", "nb0"),
         ("NB1", "PHB", "CODE1", "nb1"), ("NDA0", "dphan", "CODE0", "dpha0"), ("NDA1", "dphan", "CODE1", "dpha1"),
         ("NDB0", "dphbn", "CODE0", "dphb0"), ("NDB1", "dphbn", "CODE1", "dphb1")]
INVERTERS = [("IA0", "na0", "pha0"), ("IA1", "na1", "pha1"), ("IB0", "nb0", "phb0"), ("IB1", "nb1", "phb1"),
             ("IDA", "DPHA", "dphan"), ("IDB", "DPHB", "dphbn")]
logic_p, logic_n = [], []
for name, a, b, y in NANDS:
    logic_p += [p(name + "PA", y, a, "VDD", SIZES["gate_p_w"]), p(name + "PB", y, b, "VDD", SIZES["gate_p_w"])]
    logic_n += [n(name + "NA", y, a, "mid" + name, SIZES["nand_n_w"]), n(name + "NB", "mid" + name, b, "VSS", SIZES["nand_n_w"])]
for name, a, y in INVERTERS:
    logic_p.append(p(name + "P", y, a, "VDD", SIZES["gate_p_w"]))
    logic_n.append(n(name + "N", y, a, "VSS", SIZES["gate_n_w"]))
LOGIC_GLOBAL = ["VDD", "VSS", "PHA", "PHB", "DPHA", "DPHB", "CODE0", "CODE1",
                "pha0", "pha1", "phb0", "phb1", "dpha0", "dpha1", "dphb0", "dphb1"]
logic = Block("filkor_pump_gates", logic_p, logic_n, "VDD",
              ["na0", "na1", "nb0", "nb1", "dphan", "dphbn"] + ["mid" + name for name, *_ in NANDS] + LOGIC_GLOBAL,
              LOGIC_GLOBAL)

segments = SIZES["resistor_segments"]
divider, divider_ends = resistor("filkor_pump_res", segments, SIZES["resistor_l"] / segments)


# floorplan: blocks in a row, the global channel above them, the large MIMs above that
top = layout.create_cell("filkor_pump")
GLOBAL = ["VSS", "VDD", "PHA", "PHB", "DPHA", "DPHB", "CODE0", "CODE1", "pha0", "pha1", "phb0", "phb1",
          "dpha0", "dpha1", "dphb0", "dphb1", "n1", "n2", "n3", "n4", "n5", "n6", "OUT", "m4", "m5", "m6",
          "P1", "P2", "P3", "P4", "P5", "P6"]
PORTS = ["VDD", "VSS", "PHA", "PHB", "DPHA", "DPHB", "P1", "P2", "P3", "P4", "P5", "P6", "CODE0", "CODE1", "OUT"]
row_top = max(block.top for block in (stage, input_switch, logic))
G0 = row_top + 2.5


def g(net):
    return G0 + GLOBAL.index(net) * PITCH


verticals = []  # (net, layer, x, y1, y2, width) in the channel, for the overlap check
landed = {net: [] for net in GLOBAL}


def land(net, layer, x, y, width=0.4):
    """A vertical from (x, y) to the net's global track."""
    if layer == "met1":
        wire(top, "met1", x, y, x, g(net), 0.32)
        via1(top, x, g(net))
    else:
        wire(top, "met3", x, y, x, g(net), width)
        via2(top, x, g(net))
    verticals.append((net, layer, x, min(y, g(net)), max(y, g(net)), width))
    landed[net].append(x)


def place(block, x, nets):
    top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(nm(x), 0)))
    for net, dx, y in block.drops:
        land(nets.get(net, net), "met3", x + dx, y)
    for net, dx, y in block.risers:
        land(nets.get(net, net), "met1", x + dx, y)
    return x + block.width + 3.0


x = 2.0
x = place(logic, x, {})
x = place(input_switch, x, {"N1": "n1"})
phases = [("PHB", "PHA", "DPHA", "phb0", "phb1", "dpha0", "dpha1"), ("PHA", "PHB", "DPHB", "pha0", "pha1", "dphb0", "dphb1")]
for k in range(6):
    X, Y, DY, XG0, XG1, DY0, DY1 = phases[k % 2]
    nets = {"LO": f"n{k + 1}", "HI": f"n{k + 2}" if k < 5 else "OUT", "X": X, "Y": Y, "DY": DY,
            "XG0": XG0, "XG1": XG1, "DY0": DY0, "DY1": DY1}
    x = place(stage, x, nets)
row_right = x

# large MIMs, in columns of nine units, a dummy column at each end
unit = SIZES["coupling_unit"]
rows = 9
A0 = g(GLOBAL[-1]) + 4.0
array_top = A0 + rows * (unit + 0.84) - 0.84
CAPS = [(None, None, rows)]
CAPS += [("n1", "P1", SIZES["input_coupling_units"])]
CAPS += [(f"n{k}", f"P{k}", SIZES["coupling_units"]) for k in (2, 3)]
for k in (4, 5, 6):
    CAPS += [(f"n{k}", f"m{k}", SIZES["series_units"]), (f"m{k}", f"P{k}", SIZES["series_units"])]
CAPS += [(None, None, rows)]
x = 2.0
for top_net, bottom_net, units in CAPS:
    dummy = top_net is None
    if dummy:
        x += 0.86
    left, right, bottom = mim_sheet(top, x, array_top, math.ceil(units / rows), rows, unit, dummy, units)
    # dummies go to VSS too, since a floating plate pair leaves the simulator a node with no DC path
    plate = left + 2.0 if not dummy else left + 26.0
    wire(top, "met3", plate, bottom, plate, A0 - 3.0, 2.0)
    for dx in (-0.6, 0, 0.6):
        via2(top, plate + dx, g(bottom_net or "VSS"))
    land(bottom_net or "VSS", "met3", plate, A0 - 3.0, 2.0)
    if not dummy:
        # the top-plate feed comes down beside the blocks' own met3 verticals, 0.3 um clear of them
        feed = right - 2.0
        while any(layer == "met3" and abs(feed - vx) < 1.0 + w / 2 + 0.3 for _, layer, vx, _, _, w in verticals):
            feed -= 0.5
        wire(top, "met4", feed, bottom + 1.0, feed, A0 - 2.5, 2.0)
        for dx in (-0.6, 0, 0.6):
            for dy in (-0.6, 0, 0.6):
                via3(top, feed + dx, A0 - 2.5 + dy)
        wire(top, "met3", feed, A0 - 2.5, feed, A0 - 3.0, 2.0)
        for dx in (-0.6, 0, 0.6):
            via2(top, feed + dx, g(top_net))
        land(top_net, "met3", feed, A0 - 3.0, 2.0)
    x = right + 1.48

# midpoint resistors under the large MIMs, right of the blocks
array_right = x
x = array_right - 6 * (segments + 1.6)
for a, b in (("n4", "m4"), ("m4", "P4"), ("n5", "m5"), ("m5", "P5"), ("n6", "m6"), ("m6", "P6")):
    left = x + 1.0
    top.insert(db.CellInstArray(divider.cell_index(), db.Trans(nm(left), nm(A0 + 1.0))))
    for net, (dx, y) in zip((a, b), divider_ends):
        land(net, "met1", left + dx, A0 + 1.0 + y)
    x = left + segments + 0.6

# global tracks; ports reach the left edge, with their labels there
for net in GLOBAL:
    xs = landed[net] + ([0.5] if net in PORTS else [])
    if xs:
        wire(top, "met2", min(xs), g(net), max(xs), g(net), 0.5)
for net in PORTS:
    top.shapes(LAYER["met2_label"]).insert(db.Text(net, db.Trans(nm(0.5), nm(g(net)))))

# no two nets' verticals may touch in the channel
clashes = [(a, b) for i, a in enumerate(verticals) for b in verticals[i + 1:]
           if a[0] != b[0] and a[1] == b[1] and abs(a[2] - b[2]) < (a[5] + b[5]) / 2 + 0.4 and a[3] < b[4] + 0.5 and b[3] < a[4] + 0.5]
for a, b in clashes:
    print("clash:", a, b, file=sys.stderr)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/filkor_pump.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"{out}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
sys.exit(1 if clashes else 0)
