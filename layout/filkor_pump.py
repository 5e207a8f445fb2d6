#!/usr/bin/env python3
"""Filkor pump core (filkor_pump), drawn with klayout.db shape by shape."""

import math
import os
import sys

import klayout.db as db

# device sizes, in um; W is the total of all fingers
SIZES = {
    "transfer_w": 18, "transfer_fingers": 2,    # stage M1
    "reset_w": 20, "reset_fingers": 2,          # stage M3
    "small_w": 4,                               # clamps, well switches, forward diodes
    "switch_w": 1,                              # reset switches MR
    "leak_w_per_unit": 1,                       # leak switches ML, ML0, ML1, per bank unit
    "input_half_w": 100, "input_fingers": 8,    # input M1A and M1B, each; 12.5 um fingers keep the tap near
    "input_m3_w": 10,
    "input_reset_w": 2,                         # input MR
    "gate_p_w": 4, "gate_n_w": 2, "nand_n_w": 4,
    "bank_unit": 3.04,                          # C_LK unit MIM side, 20 fF
    "bank_rows": 3,                             # each bank column holds this many units
    "bank_columns": {"base": 2, "code0": 1, "code1": 5},
    "input_leak_cap": 9.85,                     # one MIM
    "coupling_unit": 33.34,                     # large MIM unit side
    "coupling_rows": 9,
    "driver_p_w": 660, "driver_p_fingers": 7,   # final plate driver, fingers under the kit's 100 um bin
    "driver_n_w": 175, "driver_n_fingers": 2,
    "predriver_p_w": 140, "predriver_p_fingers": 2,
    "predriver_n_w": 40, "predriver_n_fingers": 1,
    "resistor_w": 0.35, "resistor_l": 5000, "resistor_segments": 20,
}
GATE_L = 0.5

# GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "polyres": (66, 13),
    "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# typical sheet and cut resistance, for the strap table
SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT_OHM = {"via1": 4.5, "via2": 3.41, "via3": 3.41}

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


def via_array(cell, kind, x1, y1, x2, y2, pitch=None):
    """Cuts of KIND filling the box with their enclosure inside it; the box's metals are the caller's.
    Returns the number of cuts."""
    size, gap, margin = {"via1": (0.15, 0.18, 0.1), "via2": (0.2, 0.21, 0.1), "via3": (0.2, 0.21, 0.1)}[kind]
    pitch = pitch or size + gap
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, kind, x0 + i * pitch, y0 + j * pitch, size)
    return columns * rows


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


def power_mos(cell, kind, x, y0, width, fingers):
    """A wide MOS in tall fingers for the plate drivers, so the extracted netlist holds few devices:
    a poly contact under every finger joined by a met1 gate bus below the diffusion, and a met2
    stripe over every source and drain column, joined to it by via1 all along.
    Returns the gate bus box, the drain and source stripe x, and the device's right edge."""
    finger_w = width / fingers
    x0 = x + 0.3
    right = x0 + 0.29 + fingers * (GATE_L + 0.29)
    top = y0 + finger_w
    rect(cell, "diff", x0, y0, right, top)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    bar = (y0 - 0.9, y0 - 0.3)
    for n in range(fingers):
        left = x0 + 0.29 + n * (GATE_L + 0.29)
        rect(cell, "poly", left, bar[0], left + GATE_L, top + 0.35)
        poly_contact(cell, left + GATE_L / 2, bar[0] + 0.3)
    rect(cell, "poly", x0 + 0.29, bar[0], right - 0.29, bar[1])
    gate_bus = (x0 + 0.29 + GATE_L / 2 - 0.16, bar[0] + 0.14, right - 0.29 - GATE_L / 2 + 0.16, bar[0] + 0.46)
    rect(cell, "met1", *gate_bus)
    drains, sources = [], []
    for n in range(fingers + 1):
        column = x0 + 0.145 + n * (GATE_L + 0.29)
        low, high = contact_column(cell, column, y0, top)
        rect(cell, "met1", column - 0.16, low, column + 0.16, high)
        rect(cell, "met2", column - 0.16, low, column + 0.16, high)
        for k in range(int((high - low - 0.5) / 0.4) + 1):
            square(cell, "via1", column, low + 0.25 + k * 0.4, 0.15)
        (drains if n % 2 else sources).append(column)
    return gate_bus, drains, sources, right, top


def tap_strip(cell, kind, x1, x2, y1, y2):
    """A well or substrate tap from x1 to x2 with its contacts and met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    middle = (y1 + y2) / 2
    count = int((x2 - x1 - 0.4) / 0.5)
    for n in range(count + 1):
        square(cell, "licon", x1 + 0.2 + 0.085 + n * 0.5, middle, 0.17)
        square(cell, "mcon", x1 + 0.2 + 0.085 + n * 0.5, middle, 0.17)
    rect(cell, "li1", x1 + 0.2, middle - 0.165, x1 + 0.37 + count * 0.5, middle + 0.165)
    rect(cell, "met1", x1 + 0.17, middle - 0.145, x1 + 0.4 + count * 0.5, middle + 0.145)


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


def mim_sheet(cell, x, y_top, columns, rows, unit, dummy=None, count=None):
    """Units on one met3 bottom plate, top edge of the capm at y_top, filled column by column.
    A dummy sheet (dummy = "left" or "right") has its top plate shorted to the bottom plate on that
    side. Returns (left, right, bottom) of the capm."""
    step = unit + 0.84
    count = columns * rows if count is None else count
    width, height = columns * step - 0.84, rows * step - 0.84
    bottom = y_top - height
    left_extra = 1.0 if dummy == "left" else 0.14
    right_extra = 1.0 if dummy == "right" else 0.14
    rect(cell, "met3", x - left_extra, bottom - 0.14, x + width + right_extra, y_top + 0.14)
    for n in range(count):
        mim(cell, x + n // rows * step, y_top - unit - n % rows * step, unit, unit)
    if dummy:
        # top plate shorted to the bottom plate, so the unit drops out of the netlist
        edge = x - 0.55 if dummy == "left" else x + width + 0.55
        rect(cell, "met4", min(edge - 0.35, x + 0.15), bottom + 0.15, max(edge + 0.35, x + width - 0.15), y_top - 0.15)
        for j in range(rows):
            square(cell, "via3", edge, bottom + j * step + unit / 2, 0.2)
    else:
        rect(cell, "met4", x + 0.15, bottom + 0.15, x + width - 0.15, y_top - 0.15)
    return x, x + width, bottom


# C_LK bank: a grid of unit MIMs at one pitch, each on its own plates, a dummy ring round it
BANK_PITCH_X = SIZES["bank_unit"] + 2.1   # room for each unit's via2 tab
BANK_PITCH_Y = SIZES["bank_unit"] + 1.48


def bank(cell, x, y_top, segments):
    """Draws the bank with the top edge of its dummy ring at y_top and its left edge at x.

    SEGMENTS is a list of (bottom net, top net, columns); each column holds bank_rows units, so
    every unit has the same plates and tab. The bottom plates, D, are tapped from below through a
    via2 on each unit's tab and a met2 line under the column; the top plates, the delayed phase,
    are joined by met4 across the row gaps and leave upward between the ring's units.
    Returns (risers, right, bottom): risers are (net, x, y) where a met1 line leaves the bank upward."""
    unit, rows = SIZES["bank_unit"], SIZES["bank_rows"]
    columns = sum(count for _, _, count in segments)
    grid_columns, grid_rows = columns + 2, rows + 2
    bottom = y_top - grid_rows * BANK_PITCH_Y + 1.48
    owner = []
    for bottom_net, top_net, count in segments:
        owner += [(bottom_net, top_net)] * count

    def corner(i, j):
        return x + i * BANK_PITCH_X, bottom + j * BANK_PITCH_Y

    def tab(i, j):
        cx, cy = corner(i, j)
        return cx + unit + 0.44, cy + unit / 2

    # every unit alike: capm, met4 with via3, met3 plate with a tab and its via2 to met2
    for i in range(grid_columns):
        for j in range(grid_rows):
            cx, cy = corner(i, j)
            mim(cell, cx, cy, unit, unit)
            rect(cell, "met3", cx - 0.14, cy - 0.14, cx + unit + 0.14, cy + unit + 0.14)
            tx, ty = tab(i, j)
            rect(cell, "met3", cx + unit, ty - 0.5, tx + 0.3, ty + 0.5)
            square(cell, "via2", tx, ty, 0.2)
            square(cell, "met2", tx, ty, 0.4)
            if i in (0, grid_columns - 1) or j in (0, grid_rows - 1):
                # dummy: top shorted to bottom on the tab
                rect(cell, "met4", cx + unit - 0.3, ty - 0.3, tx + 0.2, ty + 0.3)
                square(cell, "via3", tx, ty, 0.2)

    # dummies to VSS: a met2 ring through their tabs
    left_x, right_x = tab(0, 0)[0], tab(grid_columns - 1, 0)[0]
    low_y, high_y = tab(0, 0)[1], tab(0, grid_rows - 1)[1]
    for y in (low_y, high_y):
        wire(cell, "met2", left_x, y, right_x, y, 0.4)
    for rx in (left_x, right_x):
        wire(cell, "met2", rx, low_y, rx, high_y, 0.4)
    risers = []
    exit_y = y_top + 3.0
    join_y = y_top + 2.0
    wire(cell, "met2", left_x, high_y, left_x, exit_y, 0.4)
    via1(cell, left_x, exit_y)
    risers.append(("VSS", left_x, exit_y))

    # D: a met2 line down each column's tabs, then met1 up under the ring
    for i, (bottom_net, top_net) in enumerate(owner, start=1):
        tx, _ = tab(i, 1)
        y_low, y_high = tab(i, 1)[1], tab(i, rows)[1]
        turn = y_high + BANK_PITCH_Y / 2
        wire(cell, "met2", tx, y_low, tx, turn, 0.4)
        via1(cell, tx, turn)
        wire(cell, "met1", tx, turn, tx, exit_y, 0.32)
        risers.append((bottom_net, tx, exit_y))

    # delayed phase: met4 across the row gaps, then up through the ring beside the column
    taps = {}
    for i, (bottom_net, top_net) in enumerate(owner, start=1):
        cx, _ = corner(i, 1)
        middle = cx + unit / 2
        _, top_y = corner(i, rows)
        wire(cell, "met4", middle, corner(i, 1)[1] + unit / 2, middle, top_y + unit + 0.74, 0.8)
        lane = cx + unit + 1.425
        wire(cell, "met4", middle, top_y + unit + 0.74, lane, top_y + unit + 0.74, 0.5)
        wire(cell, "met4", lane, top_y + unit + 0.74, lane, join_y, 0.5)
        taps.setdefault(top_net, []).append(lane)
    for top_net, lanes in taps.items():
        wire(cell, "met4", min(lanes), join_y, max(lanes), join_y, 0.5)
        px = max(lanes)
        # the met3 pad keeps 1.34 um from the ring's capm
        rect(cell, "met3", px - 0.3, join_y - 0.3, px + 0.3, exit_y + 0.3)
        square(cell, "via3", px, join_y, 0.2)
        square(cell, "via2", px, exit_y, 0.2)
        via1(cell, px, exit_y)
        square(cell, "met2", px, exit_y, 0.4)
        risers.append((top_net, px, exit_y))
    return risers, x + grid_columns * BANK_PITCH_X, bottom


class Block:
    """A row of pMOS (in one n-well) and nMOS over a channel of local met2 tracks, with a C_LK bank
    or one leak MIM below the channel.

    TRACKS are (net, width). LIFTS are nets that leave upward as wide met3 (the chain nodes and
    the input switch's supply); DROPS are the other global nets, which the level above lands."""

    def __init__(self, name, pmos, nmos, p_body, tracks, global_nets, lifts=(), segments=None, leak_cap=None):
        self.cell = layout.create_cell(name)
        cell = self.cell
        self.track_y, self.track_w = {}, {}
        cursor = -1.6
        for net, width in tracks:
            self.track_y[net] = cursor - width / 2
            self.track_w[net] = width
            cursor -= width + 0.6
        self.channel_bottom = cursor
        landings = []  # (net, x, y from which met1 runs down)

        # pMOS group in its well
        x = 1.6
        p_left = x
        p_top = max(mos.finger_w for mos in pmos)
        for mos in pmos:
            landings += mos.draw(cell, x, 0)
            x += mos.size_x + 1.0
        p_right = x - 1.0
        tap_low, tap_high = p_top + 0.6, p_top + 1.2
        tap_strip(cell, "n", p_left - 0.6, p_right, tap_low, tap_high)
        nwell = (p_left - 1.2, -1.5, p_right + 0.6, tap_high + 0.5)
        rect(cell, "nwell", *nwell)
        self.risers = []
        if p_body in self.track_y:
            landings.append((p_body, p_left - 0.35, tap_low + 0.3))
            wire(cell, "met1", p_left - 0.35, tap_low + 0.3, p_left - 0.35, 0.0, 0.32)
        else:
            self.risers.append((p_body, p_right - 0.9, tap_high - 0.3))

        # nMOS group on the substrate
        x = nwell[2] + 1.6
        n_left = x
        n_top = max(mos.finger_w for mos in nmos)
        for mos in nmos:
            landings += mos.draw(cell, x, 0)
            x += mos.size_x + 1.0
        n_right = x - 1.0
        tap_low, tap_high = n_top + 0.6, n_top + 1.2
        tap_strip(cell, "p", n_left, n_right, tap_low, tap_high)
        self.risers.append(("VSS", n_right - 0.9, tap_high - 0.3))
        rect(cell, "hvntm", n_left + 0.8 - 0.185, -0.185, n_right + 0.185, n_top + 0.185)
        self.top = max(p_top, n_top) + 1.2
        self.width = n_right + 1.6

        # device pins down to their tracks
        spans = {}
        for net, px, py in landings:
            y, width = self.track_y[net], self.track_w[net]
            rows = max(1, int((width - 0.3) / 0.4) + 1)
            wire(cell, "met1", px, py, px, y - (rows - 1) * 0.2, 0.32)
            for k in range(rows):
                via1(cell, px, y - (rows - 1) * 0.2 + k * 0.4)
            spans.setdefault(net, []).append(px)

        # bank or leak MIM below the channel, and its risers up to the tracks
        below = self.channel_bottom - 3.6
        taken = []
        if segments:
            risers, right, self.bottom = bank(cell, 1.0, below, segments)
        elif leak_cap:
            risers, right, self.bottom = self.single_mim(leak_cap, below)
        else:
            risers, right, self.bottom = [], 0, self.channel_bottom
        for net, px, py in risers:
            y = self.track_y[net]
            wire(cell, "met1", px, py, px, y, 0.32)
            via1(cell, px, y)
            spans.setdefault(net, []).append(px)
            taken.append(px)
        self.width = max(self.width, right + 1.0)

        # wide lifts up through the devices, then the other global nets' drops
        self.lifts = []
        used = [px for _, px, _ in landings]
        for net, x1, x2 in lifts:
            y, width = self.track_y[net], self.track_w[net]
            count = via_array(cell, "via2", x1, y - width / 2, x2, y + width / 2)
            rect(cell, "met2", x1, y - width / 2, x2, y + width / 2)
            rect(cell, "met3", x1, y - width / 2, x2, self.top + 0.6)
            spans.setdefault(net, []).extend([x1, x2])
            self.lifts.append((net, x1, x2, self.top + 0.6, count))
        self.drops = []
        x = 1.0
        for net in global_nets:
            while (any(abs(x - other) < 1.2 for other in taken)
                   or any(x1 - 1.0 < x < x2 + 1.0 for _, x1, x2, _, _ in self.lifts)):
                x += 0.6
            y = self.track_y[net]
            via2(cell, x, y)
            spans.setdefault(net, []).append(x)
            self.drops.append((net, x, y))
            taken.append(x)
            x += 1.2
        for net, xs in spans.items():
            y = self.track_y[net]
            wire(cell, "met2", min(xs), y, max(xs), y, self.track_w[net])
        self.width = max(self.width, x + 1.0)
        rect(cell, "hvi", 0, self.bottom - 1.0, self.width, self.top + 0.7)
        self.used = used

    def single_mim(self, side, top):
        """One leak MIM, top plate D (met4 up to a met3 pad clear of the capm), bottom plate the delayed phase."""
        cell = self.cell
        left = 2.0
        bottom = top - side
        rect(cell, "met3", left - 0.14, bottom - 0.14, left + side + 0.14, top + 0.14)
        mim(cell, left, bottom, side, side)
        plate_x, top_x = left + 1.0, left + side - 1.0
        exit_y = top + 3.0
        rect(cell, "met3", plate_x - 0.3, top, plate_x + 0.3, exit_y + 0.3)
        square(cell, "via2", plate_x, exit_y, 0.2)
        via1(cell, plate_x, exit_y)
        square(cell, "met2", plate_x, exit_y, 0.4)
        wire(cell, "met4", top_x, top - 0.5, top_x, top + 2.0, 0.4)
        via3(cell, top_x, top + 2.0)
        rect(cell, "met3", top_x - 0.3, top + 2.0 - 0.3, top_x + 0.3, exit_y + 0.3)
        square(cell, "via2", top_x, exit_y, 0.2)
        via1(cell, top_x, exit_y)
        square(cell, "met2", top_x, exit_y, 0.4)
        return [("DPHB", plate_x, exit_y), ("d", top_x, exit_y)], left + side + 1.0, bottom - 0.14


def tap_column(cell, kind, x1, x2, y1, y2):
    """A vertical well or substrate tap with a column of contacts and its met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    low, high = contact_column(cell, (x1 + x2) / 2, y1, y2)
    rect(cell, "met1", (x1 + x2) / 2 - 0.16, low, (x1 + x2) / 2 + 0.16, high)
    return (x1 + x2) / 2, low, high


def driver_cell():
    """Final two stages of a plate driver, in one row of tall devices. Drains of the final pair
    rise to a met3 bus at the top that runs up to the plate; sources, and the predriver's drains,
    run down to met3 buses at the bottom. Returns the cell, its pins, width and height."""
    cell = layout.create_cell("filkor_pump_driver")
    y0 = 7.0
    fin_p = power_mos(cell, "p", 2.5, y0, SIZES["driver_p_w"], SIZES["driver_p_fingers"])
    pre_p = power_mos(cell, "p", fin_p[3] + 1.6, y0, SIZES["predriver_p_w"], SIZES["predriver_p_fingers"])
    well_right = pre_p[3] + 1.8
    pre_n = power_mos(cell, "n", well_right + 1.6, y0, SIZES["predriver_n_w"], SIZES["predriver_n_fingers"])
    fin_n = power_mos(cell, "n", pre_n[3] + 1.6, y0, SIZES["driver_n_w"], SIZES["driver_n_fingers"])
    top = max(device[4] for device in (fin_p, pre_p, pre_n, fin_n))

    # wells, taps and implants
    rect(cell, "nwell", 0.2, y0 - 1.5, well_right, top + 0.6)
    well_taps = [tap_column(cell, "n", 0.9, 1.5, y0, top), tap_column(cell, "n", fin_p[3] + 0.5, fin_p[3] + 1.1, y0, top),
                 tap_column(cell, "n", pre_p[3] + 0.6, pre_p[3] + 1.2, y0, top)]
    sub_tap = tap_column(cell, "p", fin_n[3] + 0.6, fin_n[3] + 1.2, y0, top)
    rect(cell, "hvntm", pre_n[1][0] - 0.5, y0 - 0.185, fin_n[3] + 0.185, top + 0.185)
    width = fin_n[3] + 2.0
    height = top + 3.5
    rect(cell, "hvi", 0, 0, width, height)

    # supply buses at the bottom, each fed by its sources and taps
    vdd_bus, vss_bus, mid_bus = (0.5, 0.0, well_right - 0.5, 3.0), (well_right + 0.5, 0.0, width - 0.3, 3.0), (3.6, 5.0)
    rect(cell, "met3", *vdd_bus)
    rect(cell, "met3", *vss_bus)
    for columns, bus in ((fin_p[2] + pre_p[2] + [tap[0] for tap in well_taps], vdd_bus),
                         (fin_n[2] + pre_n[2] + [sub_tap[0]], vss_bus)):
        for column in columns:
            rect(cell, "met2", column - 0.16, 0.4, column + 0.16, y0 + 0.2)
            via_array(cell, "via2", column - 0.16, 0.4, column + 0.16, 2.6, pitch=0.5)
    for tap in well_taps + [sub_tap]:
        rect(cell, "met2", tap[0] - 0.16, tap[1], tap[0] + 0.16, tap[2])
        for k in range(int((tap[2] - tap[1] - 0.5) / 0.4) + 1):
            square(cell, "via1", tap[0], tap[1] + 0.25 + k * 0.4, 0.15)

    # mid: the predriver's drains down to a met3 bus, which rises onto each final gate bus beside it
    fin_p_stack = fin_p[2][0] - 1.0
    fin_n_stack = (pre_n[2][-1] + fin_n[2][0]) / 2
    rect(cell, "met3", fin_p_stack - 0.3, mid_bus[0], fin_n_stack + 0.3, mid_bus[1])
    for column in pre_p[1] + pre_n[1]:
        rect(cell, "met2", column - 0.16, mid_bus[0], column + 0.16, y0 + 0.2)
        via_array(cell, "via2", column - 0.16, mid_bus[0], column + 0.16, mid_bus[1], pitch=0.5)
    for gate, stack in ((fin_p[0], fin_p_stack), (fin_n[0], fin_n_stack)):
        y = (gate[1] + gate[3]) / 2
        wire(cell, "met1", stack, y, gate[0] + 0.16, y, 0.32)
        via1(cell, stack, y)
        via2(cell, stack, y)
        rect(cell, "met3", stack - 0.3, mid_bus[1] - 0.1, stack + 0.3, y + 0.2)

    # IN: the predriver's gate buses joined, fed from below
    y = (pre_p[0][1] + pre_p[0][3]) / 2
    wire(cell, "met1", pre_p[0][0] + 0.16, y, pre_n[0][2] - 0.16, y, 0.32)
    in_x = (pre_p[3] + pre_n[1][0]) / 2 + 0.8

    # OUT: the final drains up to a met3 bus over the top
    out_bus = (fin_p[1][0] - 0.3, top + 0.8, fin_n[1][-1] + 0.3, height)
    rect(cell, "met3", *out_bus)
    # met3 stripes over the drains as well, since the whole plate current runs along them
    for device in (fin_p, fin_n):
        for column in device[1]:
            rect(cell, "met2", column - 0.16, device[4] - 0.5, column + 0.16, height - 0.5)
            rect(cell, "met3", column - 0.17, y0 + 0.2, column + 0.17, top + 1.0)
            via_array(cell, "via2", column - 0.16, y0 + 0.2, column + 0.16, device[4] - 0.2, pitch=1.0)
    for column in fin_p[1] + fin_n[1]:
        via_array(cell, "via2", column - 0.16, top + 0.9, column + 0.16, height - 0.5, pitch=0.5)

    pins = {"IN": (in_x, y), "OUT": (out_bus[0], out_bus[2], height), "VDD": (vdd_bus[0], vdd_bus[2], 0.0),
            "VSS": (vss_bus[0], vss_bus[2], 0.0)}
    return cell, pins, width, height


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


# cells
def p(name, drain, gate, source, width, fingers=1):
    return Mos(name, "p", drain, gate, source, width, fingers)


def n(name, drain, gate, source, width, fingers=1):
    return Mos(name, "n", drain, gate, source, width, fingers)


small, switch = SIZES["small_w"], SIZES["switch_w"]
rows = SIZES["bank_rows"]
units = {segment: count * rows for segment, count in SIZES["bank_columns"].items()}
leak = SIZES["leak_w_per_unit"]
STAGE_TRACKS = [("LO", 2.0), ("HI", 2.0), ("GT", 0.5), ("well", 0.5), ("clamp", 0.5), ("X", 0.5), ("Y", 0.5),
                ("XG0", 0.5), ("XG1", 0.5), ("VSS", 0.5), ("d", 0.5), ("d0", 0.5), ("d1", 0.5),
                ("DY", 0.5), ("DY0", 0.5), ("DY1", 0.5)]
stage = Block(
    "filkor_pump_stage",
    [p("M1", "HI", "GT", "LO", SIZES["transfer_w"], SIZES["transfer_fingers"]),
     p("M3", "GT", "LO", "HI", SIZES["reset_w"], SIZES["reset_fingers"]),
     p("K1", "clamp", "clamp", "LO", small), p("K2", "GT", "GT", "clamp", small),
     p("MW1", "well", "HI", "LO", small), p("MW2", "well", "LO", "HI", small), p("MD", "HI", "HI", "LO", small)],
    [n("ML", "GT", "X", "d", leak * units["base"]), n("MR", "d", "Y", "VSS", switch),
     n("ML0", "GT", "XG0", "d0", leak * units["code0"]), n("MR0", "d0", "Y", "VSS", switch),
     n("ML1", "GT", "XG1", "d1", leak * units["code1"], 2), n("MR1", "d1", "Y", "VSS", switch)],
    "well", STAGE_TRACKS, ["X", "Y", "XG0", "XG1", "VSS", "DY", "DY0", "DY1"],
    lifts=[("LO", 1.0, 4.0), ("HI", 4.8, 7.8)],
    segments=[("d", "DY", SIZES["bank_columns"]["base"]), ("d0", "DY0", SIZES["bank_columns"]["code0"]),
              ("d1", "DY1", SIZES["bank_columns"]["code1"])])

half, fingers = SIZES["input_half_w"], SIZES["input_fingers"]
input_switch = Block(
    "filkor_pump_input",
    [p("M1A", "N1", "gt", "VDD", half, fingers), p("M1B", "N1", "gt", "VDD", half, fingers),
     p("M3", "gt", "PHA", "N1", SIZES["input_m3_w"]),
     p("MW1", "well", "N1", "VDD", small), p("MW2", "well", "VDD", "N1", small), p("MD", "N1", "N1", "VDD", small)],
    [n("ML", "gt", "PHA", "d", small), n("MR", "d", "PHB", "VSS", SIZES["input_reset_w"])],
    "well",
    [("VDD", 3.0), ("N1", 3.0), ("gt", 0.5), ("well", 0.5), ("PHA", 0.5), ("d", 0.5), ("PHB", 0.5), ("VSS", 0.5),
     ("DPHB", 0.5)],
    ["PHA", "PHB", "VSS", "DPHB"],
    lifts=[("VDD", 1.0, 4.0), ("N1", 15.0, 18.0)],
    leak_cap=SIZES["input_leak_cap"])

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
              [(net, 0.5) for net in ["na0", "na1", "nb0", "nb1", "dphan", "dphbn"] + ["mid" + name for name, *_ in NANDS]
               + LOGIC_GLOBAL], LOGIC_GLOBAL)

driver, DRIVER_PINS, DRIVER_W, DRIVER_H = driver_cell()
segments = SIZES["resistor_segments"]
midres, midres_ends = resistor("filkor_pump_res", segments, SIZES["resistor_l"] / segments)

# floorplan, from the bottom: stage row, global channel, node lane, VSS and VDD straps, driver row,
# coupling MIM array with the midpoint resistors under it
top = layout.create_cell("filkor_pump")
GLOBAL_TRACKS = ([(net, 1.0) for net in ("dphb1", "dphb0", "dpha1", "dpha0")]
                 + [(net, 0.5) for net in ("phb1", "phb0", "pha1", "pha0", "CODE1", "CODE0")]
                 + [("DPHB", 2.0), ("DPHA", 2.0), ("PHB", 1.0), ("PHA", 1.0)]
                 + [(f"DRIVE{k}", 1.0) for k in range(6, 0, -1)] + [("VDD", 2.0), ("VSS", 2.0)])
PORTS = ["VDD", "VSS", "PHA", "PHB", "DPHA", "DPHB", "DRIVE1", "DRIVE2", "DRIVE3", "DRIVE4", "DRIVE5", "DRIVE6",
         "CODE0", "CODE1", "OUT"]
row_top = max(block.top for block in (stage, input_switch, logic)) + 0.6
G, GW = {}, {}
cursor = row_top + 2.5
for net, width in GLOBAL_TRACKS:
    G[net], GW[net] = cursor + width / 2, width
    cursor += width + 0.8
CHANNEL_TOP = cursor
LANE_W = 10.0
LANE_Y = CHANNEL_TOP + 2.0 + LANE_W / 2
VSS_STRAP = (LANE_Y + LANE_W / 2 + 2.0, LANE_Y + LANE_W / 2 + 18.0)
VDD_STRAP = (VSS_STRAP[1] + 2.0, VSS_STRAP[1] + 18.0)
DRIVER_Y = VDD_STRAP[1] + 3.0
ARRAY_BOTTOM = DRIVER_Y + DRIVER_H + 3.5

verticals = []  # (net, layer, x, y1, y2, width) between the row and the straps, for the clash check
landed = {net: [] for net, _ in GLOBAL_TRACKS}


def land(net, layer, x, y, width=0.4):
    """A vertical from (x, y) up to the net's global track."""
    if layer == "met1":
        wire(top, "met1", x, y, x, G[net], 0.32)
        via1(top, x, G[net])
    else:
        wire(top, "met3", x, y, x, G[net], width)
        via2(top, x, G[net])
    verticals.append((net, layer, x, min(y, G[net]), max(y, G[net]), width))
    landed[net].append(x)


# large MIMs: sheets of 33.34 um units in columns of nine, a dummy column at each end
unit, array_rows = SIZES["coupling_unit"], SIZES["coupling_rows"]
step = unit + 0.84
ARRAY_TOP = ARRAY_BOTTOM + array_rows * step - 0.84
SHEETS = [("dummy", None, None, 9, 2.0), ("C1", "n1", "P1", 27, 2.0), ("C2", "n2", "P2", 9, 2.0),
          ("C3", "n3", "P3", 9, 2.0)]
# series pairs: nodes 4 to 6 to their plates, and OUT to VSS
PAIRS = [(f"C{k}", f"n{k}", f"m{k}", f"P{k}") for k in (4, 5, 6)] + [("CO", "OUT", "mout", "VSS")]
for name, upper, middle, lower in PAIRS:
    SHEETS += [(name + "A", upper, middle, 18, 3.4), (name + "B", middle, lower, 18, 2.0)]
SHEETS += [("dummy", None, None, 9, 0)]
sheet = {}
x = 8.0
for index, (name, top_net, bottom_net, count, gap) in enumerate(SHEETS):
    side = None if top_net else ("left" if index == 0 else "right")
    left, right, bottom = mim_sheet(top, x, ARRAY_TOP, math.ceil(count / array_rows), array_rows, unit, side, count)
    sheet[name if top_net else f"dummy{index}"] = (left, right)
    x = right + gap
ARRAY_RIGHT = x

# dummies to VSS: their shorted top plate runs down on met4 into the VSS strap
for name in ("dummy0", f"dummy{len(SHEETS) - 1}"):
    left, right = sheet[name]
    middle = (left + right) / 2
    rect(top, "met4", middle - 4.0, VSS_STRAP[0] + 0.5, middle + 4.0, ARRAY_BOTTOM + 1.0)
    via_array(top, "via3", middle - 4.0, VSS_STRAP[0] + 0.5, middle + 4.0, VSS_STRAP[1] - 0.5)

# series pairs: A's bottom plate joined to B's top plate through via3 in the gap between them
for name, *_ in PAIRS:
    a_right, b_left = sheet[name + "A"][1], sheet[name + "B"][0]
    rect(top, "met3", a_right, ARRAY_BOTTOM - 0.14, a_right + 1.74, ARRAY_TOP + 0.14)
    rect(top, "met4", a_right + 0.6, ARRAY_BOTTOM + 0.15, b_left + 0.15, ARRAY_TOP - 0.15)
    JOIN_CUTS = via_array(top, "via3", a_right + 0.7, ARRAY_BOTTOM, a_right + 1.3, ARRAY_TOP, pitch=0.5)

# the OUT pair's lower plate is VSS, so it joins the dummy sheet beside it
rect(top, "met3", sheet["COB"][1], ARRAY_BOTTOM - 0.14, sheet[f"dummy{len(SHEETS) - 1}"][0], ARRAY_TOP + 0.14)


def centre(name):
    left, right = sheet[name]
    return (left + right) / 2


def spread(items, gap):
    """Left edges for (name, width, wanted centre) in order, each at least GAP clear of the last."""
    edges, last = {}, -1e9
    for name, width, middle in items:
        edges[name] = max(middle - width / 2, last + gap)
        last = edges[name] + width
    return edges


# stage row, each cell under the capacitors it joins
STAGES = [("input", input_switch, sheet["dummy0"][1] - 10.0)]
boundaries = [sheet["C1"][1], sheet["C2"][1], sheet["C3"][1]]
STAGES += [(f"s{k}", stage, boundaries[k - 1] + 1.0) for k in (1, 2, 3)]
STAGES += [("s4", stage, centre("C4B")), ("logic", logic, centre("C5A")), ("s5", stage, centre("C5B")),
           ("s6", stage, centre("C6B"))]
cell_x = spread([(name, block.width, middle) for name, block, middle in STAGES], 3.0)
STAGE_NETS = {"input": {"N1": "n1"}}
phases = [("PHB", "PHA", "DPHA", "phb0", "phb1", "dpha0", "dpha1"), ("PHA", "PHB", "DPHB", "pha0", "pha1", "dphb0", "dphb1")]
for k in range(1, 7):
    X, Y, DY, XG0, XG1, DY0, DY1 = phases[(k - 1) % 2]
    STAGE_NETS[f"s{k}"] = {"LO": f"n{k}", "HI": f"n{k + 1}" if k < 6 else "OUT", "X": X, "Y": Y, "DY": DY,
                           "XG0": XG0, "XG1": XG1, "DY0": DY0, "DY1": DY1}
STAGE_NETS["logic"] = {}
lifts = {}  # chain net -> [(x1, x2, y)]
for name, block, _ in STAGES:
    x = cell_x[name]
    nets = STAGE_NETS[name]
    top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(nm(x), 0)))
    for net, dx, y in block.drops:
        land(nets.get(net, net), "met3", x + dx, y)
    for net, dx, y in block.risers:
        land(nets.get(net, net), "met1", x + dx, y)
    for net, x1, x2, y, count in block.lifts:
        lifts.setdefault(nets.get(net, net), []).append((x + x1, x + x2, y, count))
ROW_RIGHT = max(cell_x[name] + block.width for name, block, _ in STAGES)

# drivers under their plates
DRIVERS = [("P1a", "C1", -1), ("P1b", "C1", 0), ("P1c", "C1", 1), ("P2", "C2", 0), ("P3", "C3", 0),
           ("P4", "C4B", 0), ("P5", "C5B", 0), ("P6", "C6B", 0)]
driver_x = spread([(name, DRIVER_W, centre(plate) + offset * (DRIVER_W + 2.0)) for name, plate, offset in DRIVERS], 2.0)
for name, _, _ in DRIVERS:
    top.insert(db.CellInstArray(driver.cell_index(), db.Trans(nm(driver_x[name]), nm(DRIVER_Y))))

# node lane: each chain node is one met4 segment from the stage below its lower end to the stage
# above it, fed from its plate by a riser; OUT runs on to the right edge
LANE = (LANE_Y - LANE_W / 2, LANE_Y + LANE_W / 2)
RISER_W = 16.0
TOP_PLATE = {"n1": "C1", "n2": "C2", "n3": "C3", "n4": "C4A", "n5": "C5A", "n6": "C6A", "OUT": "COA"}
lane_span, riser_x, lane_cuts = {}, {}, {}
for net, pieces in lifts.items():
    if net == "VDD":
        continue
    for x1, x2, y, count in pieces:
        rect(top, "met3", x1, y, x2, LANE[1])
        lane_cuts[net, x1] = via_array(top, "via3", x1, LANE[0], x2, LANE[1])
        verticals.append((net, "met3", (x1 + x2) / 2, y, LANE[1], x2 - x1))
        lane_span.setdefault(net, []).extend([x1, x2])
for net, plate in TOP_PLATE.items():
    left, right = sheet[plate]
    low, high = min(lane_span[net]), max(lane_span[net])
    # the riser sits where the plate and the lane segment overlap, or at the plate's nearer edge
    x1 = min(max(low, left + 1.0), right - 1.0 - RISER_W)
    x1 = max(x1, left + 1.0)
    rect(top, "met4", x1, LANE[0], x1 + RISER_W, ARRAY_BOTTOM + 1.0)
    lane_span[net].extend([x1, x1 + RISER_W])
    riser_x[net] = x1
OUT_RIGHT = ARRAY_RIGHT + 2.0
lane_span["OUT"].append(OUT_RIGHT)
for net, xs in lane_span.items():
    rect(top, "met4", min(xs), LANE[0], max(xs), LANE[1])
spans = sorted((min(xs), max(xs), net) for net, xs in lane_span.items())
for (a1, a2, a), (b1, b2, b) in zip(spans, spans[1:]):
    if b1 < a2 + 0.5:
        print(f"clash: lane segments {a} and {b} overlap", file=sys.stderr)
        verticals.append((a, "lane", a2, 0, 1, 1))
        verticals.append((b, "lane", a2, 0, 1, 1))

# VSS and VDD straps across the whole width
STRAP_LEFT, STRAP_RIGHT = 0.5, OUT_RIGHT
rect(top, "met3", STRAP_LEFT, VSS_STRAP[0], STRAP_RIGHT, VSS_STRAP[1])
rect(top, "met3", STRAP_LEFT, VDD_STRAP[0], STRAP_RIGHT, VDD_STRAP[1])

# input switch supply: its lift turns to met4 under the lane, crosses the VSS strap and lands on VDD
for x1, x2, y, count in lifts["VDD"]:
    rect(top, "met3", x1, y, x2, LANE[1])
    via_array(top, "via3", x1, LANE[0], x2, LANE[1])
    rect(top, "met4", x1, LANE[0], x2, VDD_STRAP[1])
    via_array(top, "via3", x1, VDD_STRAP[0], x2, VDD_STRAP[1])
    verticals.append(("VDD", "met3", (x1 + x2) / 2, y, LANE[1], x2 - x1))

# global VDD track to the VDD strap at the left edge, global VSS track to the VSS strap at a few places
rect(top, "met3", 1.0, G["VDD"] - 0.8, 4.0, G["VDD"] + 0.8)
via_array(top, "via2", 1.0, G["VDD"] - 1.0, 4.0, G["VDD"] + 1.0)
via_array(top, "via3", 1.0, G["VDD"] - 0.8, 4.0, G["VDD"] + 0.8)
rect(top, "met4", 1.0, G["VDD"] - 0.8, 4.0, VDD_STRAP[1])
via_array(top, "via3", 1.0, VDD_STRAP[0], 4.0, VDD_STRAP[1])
landed["VDD"].append(1.0)
for x in [cell_x[name] + 30.0 for name in ("s1", "s3", "s4", "s6")] + [cell_x["logic"] + 60.0]:
    while any(layer == "met3" and abs(x - vx) < 1.5 + w / 2 and vy2 > G["VSS"] for _, layer, vx, vy1, vy2, w in verticals):
        x += 1.0
    rect(top, "met3", x - 1.0, G["VSS"] - 1.0, x + 1.0, VSS_STRAP[0] + 1.0)
    via_array(top, "via2", x - 1.0, G["VSS"] - 1.0, x + 1.0, G["VSS"] + 1.0)
    verticals.append(("VSS", "met3", x, G["VSS"], VSS_STRAP[0], 2.0))
    landed["VSS"].append(x)

# drivers: IN from its DRIVE track on met1, VDD up from the VDD strap on met3, VSS down on met2
for k, (name, plate, _) in enumerate(DRIVERS):
    x = driver_x[name]
    net = "DRIVE1" if name.startswith("P1") else f"DRIVE{name[1]}"
    in_x = x + DRIVER_PINS["IN"][0]
    while any(layer == "met1" and abs(in_x - vx) < 1.0 and vy2 > G[net] for _, layer, vx, vy1, vy2, w in verticals):
        in_x += 0.8
    wire(top, "met1", in_x, G[net], in_x, DRIVER_Y + DRIVER_PINS["IN"][1], 0.32)
    via1(top, in_x, G[net])
    landed[net].append(in_x)
    verticals.append((net, "met1", in_x, G[net], DRIVER_Y, 0.32))
    v1, v2, _ = DRIVER_PINS["VDD"]
    rect(top, "met3", x + v1, VDD_STRAP[1] - 0.5, x + v2, DRIVER_Y + 1.0)
    # VSS leaves on met2 under the VDD strap; it joins the source stripes inside the driver
    s1, s2, _ = DRIVER_PINS["VSS"]
    rect(top, "met2", x + s1, VSS_STRAP[0] + 0.5, x + s2, DRIVER_Y + 2.6)
    via_array(top, "via2", x + s1, VSS_STRAP[0] + 0.5, x + s2, VSS_STRAP[1] - 0.5)

plate_neck = {}
# plates down to their drivers on met3, over the width that the plate and the drivers share; the
# neck keeps other met3 1.34 um from the neighbouring plates' capm
for plate, names in (("C1", ["P1a", "P1b", "P1c"]), ("C2", ["P2"]), ("C3", ["P3"]), ("C4B", ["P4"]),
                     ("C5B", ["P5"]), ("C6B", ["P6"])):
    left, right = sheet[plate]
    o1 = min(driver_x[name] + DRIVER_PINS["OUT"][0] for name in names)
    o2 = max(driver_x[name] + DRIVER_PINS["OUT"][1] for name in names)
    neck = ARRAY_BOTTOM - 2.0
    rect(top, "met3", left + 0.5, neck, right - 0.5, ARRAY_BOTTOM)
    x1, x2 = max(o1, left + 0.5), min(o2, right - 0.5)
    rect(top, "met3", x1, DRIVER_Y + DRIVER_H - 0.5, x2, neck)
    plate_neck[plate] = (x1, x2)

# midpoint resistors under the series pairs, at the bottom row of the array
ends_y = ARRAY_BOTTOM + 3.0 + midres_ends[0][1]
for name, upper, *_ in PAIRS:
    a_left, a_right = sheet[name + "A"]
    b_left, b_right = sheet[name + "B"]
    a_x, b_x = a_left + 2.0, b_left + 2.0
    for x in (a_x, b_x):
        top.insert(db.CellInstArray(midres.cell_index(), db.Trans(nm(x), nm(ARRAY_BOTTOM + 3.0))))
    a_ends = [a_x + dx for dx, _ in midres_ends]
    b_ends = [b_x + dx for dx, _ in midres_ends]
    for x in a_ends + b_ends:
        via1(top, x, ends_y)
    a_gap, b_gap = a_left + unit + 0.42, b_left + unit + 0.42
    # m: A's far end and B's near end, up into A's bottom plate between its columns
    wire(top, "met2", a_ends[1], ends_y, b_ends[0], ends_y, 0.4)
    via2(top, a_gap, ends_y)
    # P or VSS: B's far end up into B's bottom plate
    wire(top, "met2", b_ends[1], ends_y, b_gap, ends_y, 0.4)
    via2(top, b_gap, ends_y)
    # n: A's near end down out of the array and across onto the node riser
    island, landing = ARRAY_BOTTOM - 2.5, riser_x[upper] + RISER_W / 2
    wire(top, "met2", a_ends[0], ends_y, a_ends[0], island, 0.4)
    wire(top, "met2", a_ends[0], island, landing, island, 0.4)
    rect(top, "met3", landing - 0.4, island - 0.4, landing + 0.4, island + 0.4)
    square(top, "via2", landing, island, 0.2)
    square(top, "via3", landing, island, 0.2)

# global channel; ports reach the left edge, with their labels there
for net, width in GLOBAL_TRACKS:
    xs = landed[net] + ([0.5] if net in PORTS else [])
    if xs:
        wire(top, "met2", min(xs), G[net], max(xs), G[net], width)
for net in PORTS:
    if net in G and net not in ("VDD", "VSS"):
        top.shapes(LAYER["met2_label"]).insert(db.Text(net, db.Trans(nm(0.5), nm(G[net]))))
top.shapes(LAYER["met3_label"]).insert(db.Text("VSS", db.Trans(nm(STRAP_LEFT + 1.0), nm(sum(VSS_STRAP) / 2))))
top.shapes(LAYER["met3_label"]).insert(db.Text("VDD", db.Trans(nm(STRAP_LEFT + 1.0), nm(sum(VDD_STRAP) / 2))))
top.shapes(LAYER["met4_label"]).insert(db.Text("OUT", db.Trans(nm(OUT_RIGHT - 1.0), nm(LANE_Y))))

# no two nets' verticals may touch
clashes = [(a, b) for i, a in enumerate(verticals) for b in verticals[i + 1:]
           if a[0] != b[0] and a[1] == b[1] and abs(a[2] - b[2]) < (a[5] + b[5]) / 2 + 0.4 and a[3] < b[4] + 0.5 and b[3] < a[4] + 0.5]
for a, b in clashes:
    print("clash:", a, b, file=sys.stderr)


# Wiring resistance of the nets that carry edge or output current, from the drawn squares along
# each net's worst path and the cuts at its changes of layer. Extraction takes capacitance only,
# so this table is the record that the wiring resistance is negligible.
def cut_count(x1, y1, x2, y2, pitch):
    return max(1, int((x2 - x1 - 0.4) / pitch) + 1) * max(1, int((y2 - y1 - 0.4) / pitch) + 1)


def stripes(length, count, layers):
    """COUNT stripes of 0.32 um over a finger of LENGTH, fed all along: a third of the end-to-end figure."""
    sheet = 1 / sum(1 / SHEET_OHM[layer] for layer in layers)
    return sheet * length / 0.32 / 3 / count


def metal(layer, length, width):
    return SHEET_OHM[layer] * length / width


def cuts(kind, count):
    return CUT_OHM[kind] / count


def driver_path(drain):
    """OUT bus to the far drain, through the drain stripes of the weaker half (the nMOS)."""
    fingers, width = SIZES["driver_n_fingers"], SIZES["driver_n_w"]
    columns = fingers // 2
    out1, out2, _ = DRIVER_PINS["OUT"]
    return (metal("met3", (out2 - out1) / 2, 2.7) + cuts("via2", 4 * columns)
            + stripes(width / fingers, columns, ["met1", "met2", "met3"]) if drain else 0)


def node_path(net):
    """Plate, riser, lane, lift, the cell's wide track and the landing of its transfer switch.
    OUT's worst path is the longer of those to its pin at the right edge and to its capacitor."""
    worst = 0.0
    for x1, x2, y, count in lifts[net]:
        middle = riser_x[net] + RISER_W / 2
        ohm = metal("met4", ARRAY_BOTTOM - LANE_Y, RISER_W) + metal("met4", abs((x1 + x2) / 2 - middle) + (x2 - x1) / 2, LANE_W)
        if net == "OUT":
            ohm = max(ohm, metal("met4", OUT_RIGHT - x1, LANE_W))
        ohm += cuts("via3", lane_cuts[net, x1]) + metal("met3", LANE_Y - y + 12.0, x2 - x1) + cuts("via2", count)
        # the stage's 2 um track to the far column of M1, and that column's landing and via1 rows
        ohm += metal("met2", 10.0, 2.0) + metal("met1", 3.0, 0.32) + cuts("via1", 5)
        worst = max(worst, ohm)
    return worst


WIRING = {}
for k in range(1, 7):
    plate = {4: "C4B", 5: "C5B", 6: "C6B"}.get(k, f"C{k}")
    x1, x2 = plate_neck[plate]
    drivers = 3 if k == 1 else 1
    WIRING[f"P{k}"] = metal("met3", ARRAY_BOTTOM - DRIVER_Y - DRIVER_H + 0.5, x2 - x1) + driver_path(True) / drivers
    WIRING[f"n{k}"] = node_path(f"n{k}")
WIRING["OUT"] = node_path("OUT")
for _, _, middle, _ in PAIRS:
    WIRING[middle] = cuts("via3", JOIN_CUTS) + metal("met3", 2 * step, ARRAY_TOP - ARRAY_BOTTOM)
far = max(driver_x.values()) + DRIVER_W
WIRING["VDD"] = (metal("met3", far - STRAP_LEFT, VDD_STRAP[1] - VDD_STRAP[0]) + metal("met3", 4.0, 10.0)
                 + cuts("via2", 4 * 4) + stripes(SIZES["driver_p_w"] / SIZES["driver_p_fingers"], 4, ["met1", "met2"]))
s1, s2, _ = DRIVER_PINS["VSS"]
WIRING["VSS"] = (metal("met3", far - STRAP_LEFT, VSS_STRAP[1] - VSS_STRAP[0])
                 + cuts("via2", cut_count(s1, VSS_STRAP[0] + 0.5, s2, VSS_STRAP[1] - 0.5, 0.41))
                 + metal("met2", DRIVER_Y - VSS_STRAP[0], s2 - s1) + cuts("via2", 3 * 5)
                 + stripes(SIZES["driver_n_w"] / SIZES["driver_n_fingers"], 3, ["met1", "met2"]))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/filkor_pump.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"{out}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
with open(os.path.splitext(out)[0] + "_wiring.txt", "w") as handle:
    handle.write("# wiring resistance of each strapped net, worst path, Ohm (written by layout/filkor_pump.py)\n")
    for net, ohm in WIRING.items():
        handle.write(f"{net} {ohm:.3f}\n")
print("wiring, Ohm: " + ", ".join(f"{net} {ohm:.2f}" for net, ohm in WIRING.items()))
sys.exit(1 if clashes else 0)
