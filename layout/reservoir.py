#!/usr/bin/env python3
"""Draw the reservoir core (C_ref, the vref switch, the C_aux and C_reset banks and their switches) for SKY130."""

import argparse
import os
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["met1", "met2", "met3", "met4"]
CUTS = {"met1": "via1", "met2": "via2", "met3": "via3"}

# cut size, and the square pad that each cut needs below and above it
CUT_SIZE = {"via1": 0.15, "via2": 0.2, "via3": 0.2}
PAD = {("met1", "via1"): 0.32, ("met2", "via1"): 0.32, ("met2", "via2"): 0.37, ("met3", "via2"): 0.37,
       ("met3", "via3"): 0.38, ("met4", "via3"): 0.33}
WIDTH = {"met1": 0.23, "met2": 0.2, "met3": 0.3, "met4": 0.34}

# capacitor unit and array pitch
UNIT = 1.0
PITCH = 1.84


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)
        self.kit = None

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))

    def hline(self, layer, x0, x1, y, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def vline(self, layer, x, y0, y1, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit in the box, centred."""
        columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        left = snap((x0 + x1 - (columns * size + (columns - 1) * space)) / 2)
        bottom = snap((y0 + y1 - (rows * size + (rows - 1) * space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, x, y, bottom, top):
        """A stack of single cuts from one metal to another, with the least pads."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for lower, upper in zip(levels, levels[1:]):
            cut = CUTS[lower]
            self.square(cut, x, y, CUT_SIZE[cut])
            self.square(lower, x, y, PAD[lower, cut])
            self.square(upper, x, y, PAD[upper, cut])

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def place(self, name, x, y):
        """A kit standard cell with its origin at (x, y)."""
        if self.kit is None:
            self.kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT_CELLS)).cells}
        cell = self.kit["sky130_fd_sc_hd__" + name]
        if cell.name not in [each.name for each in self.library.cells]:
            self.library.add(cell, *cell.dependencies(True))
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))


# transistors

FINGER = 0.43  # strip to strip: gate, two licon spaces and a licon


def licon_column(drawing, x, y0, y1):
    """Licons, local interconnect, mcons and a met1 strip on one source or drain strip."""
    top, bottom = y1 - 0.06, y0 + 0.06
    count = max(1, int((top - bottom - 0.17) / 0.34 + 1e-6) + 1)
    first = (top + bottom) / 2 - (count * 0.34 - 0.17) / 2
    for n in range(count):
        drawing.square("licon", x, first + n * 0.34 + 0.085, 0.17)
    low, high = first - 0.08, first + count * 0.34 - 0.17 + 0.08
    drawing.box("li", x - 0.085, low, x + 0.085, high)
    count = max(1, int((high - low - 0.17) / 0.36 + 1e-6) + 1)
    start = (low + high) / 2 - (count * 0.36 - 0.19) / 2
    for n in range(count):
        drawing.square("mcon", x, start + n * 0.36 + 0.085, 0.17)
    return start - 0.06, start + count * 0.36 - 0.19 + 0.06


def gate_contact(drawing, x, y):
    """Poly pad with one licon, up to a met1 pad."""
    drawing.square("poly", x, y, 0.33)
    drawing.square("licon", x, y, 0.17)
    drawing.square("npc", x, y, 0.37)
    drawing.square("li", x, y, 0.33)
    drawing.square("mcon", x, y, 0.17)
    drawing.square("met1", x, y, 0.32)


def mos(drawing, x, y, polarity, width, fingers, bar, contacted=None, gap=0.15):
    """Fingers of one width, gates joined by a poly bar below ("down") or above ("up") the diffusion.

    Source and drain strips are numbered from the left; x is the centre of strip 0 and y the bottom of the diffusion.
    Returns the strip centres, the met1 extent of each strip and the bar's centre line.
    """
    strips = [x + n * FINGER for n in range(fingers + 1)]
    contacted = contacted or [True] * (fingers + 1)
    drawing.box("diff", strips[0] - 0.145, y, strips[-1] + 0.145, y + width)
    implant = "nsdm" if polarity == "n" else "psdm"
    drawing.box(implant, strips[0] - 0.27, y - 0.125, strips[-1] + 0.27, y + width + 0.125)
    bar_y = y - gap - 0.165 if bar == "down" else y + width + gap + 0.165
    metal = {}
    for n, strip in enumerate(strips):
        if contacted[n]:
            metal[n] = licon_column(drawing, strip, y, y + width)
            drawing.box("met1", strip - 0.115, metal[n][0], strip + 0.115, metal[n][1])
    for n in range(fingers):
        centre = (strips[n] + strips[n + 1]) / 2
        low, high = y - 0.13, y + width + 0.13
        low, high = (min(low, bar_y), high) if bar == "down" else (low, max(high, bar_y))
        drawing.box("poly", centre - 0.075, low, centre + 0.075, high)
    drawing.box("poly", strips[0] + FINGER / 2 - 0.075, bar_y - 0.165, strips[-1] - FINGER / 2 + 0.075, bar_y + 0.165)
    return strips, metal, bar_y


def gate_bar_end(drawing, strips, bar_y, side):
    """Run the bar past the end strip and contact it there; returns the met1 pad centre."""
    if side == "left":
        end, pad = strips[0] + FINGER / 2 - 0.075, strips[0] - 0.61
    else:
        end, pad = strips[-1] - FINGER / 2 + 0.075, strips[-1] + 0.61
    drawing.box("poly", end, bar_y - 0.165, pad, bar_y + 0.165)
    gate_contact(drawing, pad, bar_y)
    return pad, bar_y


def tap_row(drawing, x0, x1, y, polarity):
    """Substrate (p) or n-well (n) tap strip under a 0.48 um met1 rail centred on y."""
    drawing.box("tap", x0, y - 0.21, x1, y + 0.21)
    drawing.box("psdm" if polarity == "p" else "nsdm", x0 - 0.125, y - 0.335, x1 + 0.125, y + 0.335)
    drawing.cuts("licon", x0 + 0.06, y - 0.085, x1 - 0.06, y + 0.085, 0.17, 0.17)
    drawing.box("li", x0, y - 0.165, x1, y + 0.165)
    drawing.cuts("mcon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085, 0.17, 0.19)
    drawing.box("met1", x0 - 0.1, y - 0.24, x1 + 0.1, y + 0.24)


# bank switches

# heights above the vdd rail of a switch row, which has its vss rail on top
VRES_Y = 0.8
PFET_Y = 1.7
WELL_TOP = 2.38
COMB_Y = 2.55
NFET_Y = 2.9
VSS_Y = 4.3


def switch(drawing, lead, y0, fingers, width):
    """The join pfet and the stacked ground pair of one bank bit, under the lead that comes down to them.

    Returns the met1 pads where the join gates (gate) and the ground pair's gates (grounded) are met from below.
    """
    last = lead - 0.61
    first = last - fingers * FINGER
    strips, metal, bar_y = mos(drawing, first, y0 + PFET_Y, "p", width, fingers, "down")
    for n, strip in enumerate(strips):
        if n % 2:
            drawing.box("met1", strip - 0.115, metal[n][0], strip + 0.115, y0 + COMB_Y)
        else:
            drawing.box("met1", strip - 0.115, y0 + VRES_Y, strip + 0.115, metal[n][1])
    gate = gate_bar_end(drawing, strips, bar_y, "right")

    # stacked ground pair, its middle node uncontacted
    left = first - 0.215
    pair, metal, pair_bar = mos(drawing, left, y0 + NFET_Y, "n", 0.42, 2, "up", [True, False, True])
    drawing.box("met1", pair[0] - 0.115, y0 + COMB_Y, pair[0] + 0.115, metal[0][1])
    drawing.box("met1", pair[2] - 0.115, metal[2][0], pair[2] + 0.115, y0 + VSS_Y)
    grounded = gate_bar_end(drawing, pair, pair_bar, "left")

    # comb of the switched plate, under the lead
    drawing.hline("met1", pair[0], lead, y0 + COMB_Y)
    drawing.via(lead, y0 + COMB_Y, "met1", "met2")
    # the extent keeps a met3 space between this gate input and the next switch's grounded input
    return {"grounded": grounded, "gate": gate, "left": grounded[0] - 0.35, "right": lead + 0.35}


# vref switch, injection dummy and their drivers

def inverter(drawing, x, y0, fingers):
    """Drivers of fingers pfets (1 um) and nfets (0.65 um) on one poly bar, between the rails of a switch row.

    Returns the met1 pad of the input at the left and the right end of the output comb.
    """
    strips, metal_p, bar_p = mos(drawing, x, y0 + 0.6, "p", 1.0, fingers, "up")
    _, metal_n, bar_n = mos(drawing, x, y0 + 2.95, "n", 0.65, fingers, "down")
    drawing.box("poly", strips[0] + FINGER / 2 - 0.075, bar_p - 0.165, strips[-1] - FINGER / 2 + 0.075, bar_n + 0.165)
    comb = (bar_p + bar_n) / 2
    for n, strip in enumerate(strips):
        if n % 2:
            drawing.box("met1", strip - 0.115, metal_p[n][0], strip + 0.115, metal_n[n][1])
        else:
            drawing.box("met1", strip - 0.115, y0, strip + 0.115, metal_p[n][1])
            drawing.box("met1", strip - 0.115, metal_n[n][0], strip + 0.115, y0 + VSS_Y)
    drawing.box("poly", strips[0] - 0.61, comb - 0.165, strips[0] + 0.215, comb + 0.165)
    gate_contact(drawing, strips[0] - 0.61, comb)
    output = strips[-1] + 0.6
    drawing.hline("met1", strips[1], output, comb, 0.3)
    return (strips[0] - 0.61, comb), (output, comb)


def bar_strap(drawing, strips, bar_y):
    """Contacts on every other gap of a long gate bar, strapped in met2."""
    for strip in strips[1:-1:4]:
        drawing.square("licon", strip, bar_y, 0.17)
        drawing.square("npc", strip, bar_y, 0.37)
        drawing.square("li", strip, bar_y, 0.33)
        drawing.square("mcon", strip, bar_y, 0.17)
        drawing.via(strip, bar_y, "met1", "met2")
    drawing.hline("met2", strips[1], strips[-2], bar_y, 0.32)


def vref_switch(drawing, x, y0):
    """The vref switch and its injection dummy in one n-well on vref, over their three driver stages.

    Returns the input pad of the first stage, the vref and vres rails' centre lines and the block's right edge.
    """
    drawing.box("nwell", x - 1.8, y0 - 0.39, x + 45.3, y0 + 1.78)
    first, offb = inverter(drawing, x, y0, 8)
    onb_in, gate_out = inverter(drawing, x + 5.6, y0, 32)
    gate_in, dummy_out = inverter(drawing, x + 36.0, y0, 16)
    drawing.hline("met1", offb[0], onb_in[0], offb[1], 0.3)
    drawing.hline("met1", gate_out[0], gate_in[0], gate_out[1], 0.3)

    # switch and dummy over vref
    vref_y, pfet_y = y0 + 5.5, y0 + 6.48
    right = x + 59.0
    tap_row(drawing, x - 0.8, right, vref_y, "n")
    # the bars keep 0.2 um from the diffusion for their contacts (licon.9)
    switch, metal, switch_bar = mos(drawing, x, pfet_y, "p", 5.0, 80, "down", gap=0.2)
    dummy, dummy_metal, dummy_bar = mos(drawing, x + 35.5, pfet_y, "p", 5.0, 52, "down", gap=0.2)
    vres_y = pfet_y + 5.0 + 0.6
    for n, strip in enumerate(switch):
        if n % 2:
            drawing.box("met1", strip - 0.115, metal[n][0], strip + 0.115, vres_y)
        else:
            drawing.box("met1", strip - 0.115, vref_y, strip + 0.115, metal[n][1])
    for n, strip in enumerate(dummy):
        drawing.box("met1", strip - 0.115, dummy_metal[n][0], strip + 0.115, vres_y)
    drawing.box("nwell", x - 1.2, vref_y - 0.39, right + 0.4, pfet_y + 5.0 + 0.4)
    bar_strap(drawing, switch, switch_bar)
    bar_strap(drawing, dummy, dummy_bar)
    drawing.hline("met1", x - 0.8, right, vres_y, 0.6)

    # gate drive up to the bars
    drawing.via(gate_out[0] - 0.2, gate_out[1], "met1", "met2")
    drawing.vline("met2", gate_out[0] - 0.2, gate_out[1], switch_bar, 0.32)
    drawing.via(dummy_out[0], dummy_out[1], "met1", "met2")
    drawing.vline("met2", dummy_out[0], dummy_out[1], dummy_bar, 0.32)
    return {"input": first, "vref": vref_y, "vres": vres_y, "right": right}


# bit logic from kit cells

GROUP = 7.36  # a tap and five cells of 1.38 um


def rails(drawing, x0, x1, y):
    """The row's met1 rails, which the kit cells carry only as pin shapes."""
    drawing.box("met1", x0, y - 0.24, x1, y + 0.24)
    drawing.box("met1", x0, y + 2.48, x1, y + 2.96)


def pin(drawing, x, y, via=False):
    """An mcon on a cell pin, with a met1 pad, and a via1 up to met2 if asked."""
    drawing.square("mcon", x, y, 0.17)
    if via:
        drawing.via(x, y, "met1", "met2")
    else:
        drawing.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def logic(drawing, x, y):
    """The control of one bank bit: buffer, ground nor, join nor, gate and sense inverters.

    Returns where the control input leaves downwards and where grounded and gate leave upwards, all in met3.
    """
    drawing.place("tapvpwrvgnd_1", x, y)
    for n, name in enumerate(["inv_1", "nor2_1", "nor2_1", "inv_1", "inv_1"]):
        drawing.place(name, x + 0.46 + n * 1.38, y)

    def at(dx, dy):
        return x + dx, y + dy

    # ctl: buffer A and ground A
    pin(drawing, *at(0.945, 1.195), via=True)
    pin(drawing, *at(2.96, 1.2), via=True)
    drawing.hline("met2", x + 0.945, x + 2.96, y + 1.2)
    drawing.via(*at(1.6, 1.2), "met2", "met3")

    # joined: sense Y to ground B
    pin(drawing, *at(2.1, 1.2))
    drawing.vline("met1", x + 2.1, y + 1.2, y + 1.68)
    drawing.via(*at(2.1, 1.68), "met1", "met2")
    pin(drawing, *at(6.865, 1.9), via=True)
    drawing.hline("met2", x + 2.1, x + 6.865, y + 1.68)
    drawing.vline("met2", x + 6.865, y + 1.68, y + 1.9)

    # ctlb: buffer Y to join A
    pin(drawing, *at(1.345, 2.15), via=True)
    drawing.hline("met2", x + 1.345, x + 4.34, y + 2.15)
    drawing.via(*at(4.34, 2.15), "met1", "met2")
    pin(drawing, *at(4.34, 1.2))
    drawing.vline("met1", x + 4.34, y + 1.2, y + 2.15)

    # grounded: ground Y to join B
    pin(drawing, *at(2.52, 0.55))
    pin(drawing, *at(3.4, 1.2))
    drawing.hline("met1", x + 2.52, x + 3.4, y + 0.55)
    drawing.vline("met1", x + 3.4, y + 0.55, y + 1.2)
    drawing.via(*at(2.95, 0.55), "met1", "met3")

    # joining: join Y to gate A
    pin(drawing, *at(3.9, 0.55))
    pin(drawing, *at(5.085, 1.195))
    drawing.hline("met1", x + 3.9, x + 5.085, y + 0.55)
    drawing.vline("met1", x + 5.085, y + 0.55, y + 1.195)

    # gate: gate Y to sense A
    pin(drawing, *at(5.535, 1.2))
    pin(drawing, *at(6.465, 1.195))
    drawing.hline("met1", x + 5.535, x + 6.465, y + 1.2)
    drawing.via(*at(6.0, 1.2), "met1", "met3")
    return {"ctl": at(1.6, 1.2), "grounded": at(2.95, 0.55), "gate": at(6.0, 1.2)}


# capacitor banks

def bank(drawing, x0, y0, columns, rows):
    """Units of C_u on a common bottom plate (vss), in columns of rows units, centred on x0.

    columns lists, left to right, the bit of each column and how many of its units, counted from the bottom, are
    joined to it. Every other unit, and a ring of units around the whole, is a dummy with its top plate on vss.
    A strip runs over the middle of each column's joined units and drops through the gap beside the bottom dummy,
    so that it stays clear of the next column's plates. Returns {bit: [x of each strip below the bank]}.
    """
    strips = {}
    half = (len(columns) + 1) / 2
    for column in range(len(columns) + 2):
        bit, joined = columns[column - 1] if 0 < column <= len(columns) else (None, 0)
        x = x0 + (column - half) * PITCH - UNIT / 2
        for row in range(rows + 2):
            y = y0 + row * PITCH
            drawing.box("capm", x, y, x + UNIT, y + UNIT)
            drawing.box("via3", x + 0.4, y + 0.4, x + 0.6, y + 0.6)
            drawing.box("met4", x + 0.335, y + 0.335, x + 0.665, y + 0.665)
            if row == 0:
                # dummy, its top plate tied down to the bottom plate below it
                drawing.box("met4", x + 0.335, y - 0.585, x + 0.665, y + 0.665)
                drawing.box("via3", x + 0.4, y - 0.52, x + 0.6, y - 0.32)
            elif row > joined:
                drawing.box("met4", x + 0.335, y + 0.335, x + 0.665, y + 1.585)
                drawing.box("via3", x + 0.4, y + 1.32, x + 0.6, y + 1.52)
        if joined:
            gap, jog = x - 0.42, y0 + UNIT + 0.42
            strips.setdefault(bit, []).append(snap(gap))
            drawing.vline("met4", x + 0.5, jog, y0 + joined * PITCH + 0.5, 0.34)
            drawing.hline("met4", gap, x + 0.5, jog, 0.34)
            drawing.vline("met4", gap, y0 - 0.84, jog, 0.34)
    left, right = x0 - half * PITCH - UNIT / 2, x0 + half * PITCH + UNIT / 2
    drawing.box("met3", left - 0.84, y0 - 0.84, right + 0.84, y0 + (rows + 1) * PITCH + UNIT + 0.84)
    return strips


CREF_PLATE = 19.85
CREF_PITCH = 20.69


def cref(drawing, x0, y0, columns, rows, risers):
    """C_ref: plates of 19.85 um on a common bottom plate (vss), top plates joined in met4 (vres).

    Magic counts met4 over a top plate as coupling to the bottom plate, so each plate is met by one met4 line along
    its middle row of vias, and the rows are joined only in the columns given by risers.
    """
    for row in range(rows):
        y = y0 + row * CREF_PITCH + CREF_PLATE / 2
        drawing.hline("met4", x0 + 0.2, x0 + columns * CREF_PITCH - 1.04, y, 0.6)
        for column in range(columns):
            x = x0 + column * CREF_PITCH
            drawing.box("capm", x, y - CREF_PLATE / 2, x + CREF_PLATE, y + CREF_PLATE / 2)
            drawing.cuts("via3", x + 0.5, y - 0.1, x + CREF_PLATE - 0.5, y + 0.1, 0.2, 0.4)
    for column in risers:
        x = x0 + column * CREF_PITCH + CREF_PLATE / 2
        drawing.vline("met4", x, y0 + CREF_PLATE / 2, y0 + (rows - 1) * CREF_PITCH + CREF_PLATE / 2, 0.6)
    drawing.box("met3", x0 - 0.84, y0 - 0.84, x0 + columns * CREF_PITCH, y0 + rows * CREF_PITCH)


def channel(drawing, strips, leads, tracks, top):
    """Bit buses in met3 under a bank, each bit on its track (0 is the lowest).

    Strips come down in met4 from the bank, whose units start at top, and leads go down in met2 to the switches.
    """
    for bit, track in tracks.items():
        y = bus_y(top, track)
        xs = strips[bit] + [leads[bit]]
        drawing.box("met3", min(xs) - 0.4, y - 0.2, max(xs) + 0.4, y + 0.2)
        for x in strips[bit]:
            drawing.box("met4", x - 0.17, y - 0.2, x + 0.17, top - 0.84)
            drawing.square("via3", x, y, 0.2)
        drawing.square("via2", leads[bit], y, 0.2)
        drawing.square("met2", leads[bit], y, 0.37)


TRACKS = 5


def bus_y(top, track):
    """Buses keep 1.34 um from the lowest capm (Magic's capm.11)."""
    return top - 1.34 - 0.2 - (TRACKS - 1 - track) * 0.7


# bank columns, left to right: every bit of two columns or more is mirrored about the centre column, and a dummy
# column (None) stands wherever two full columns of different bits would meet, which would couple them by 1.4 fF
AUX_COLUMNS = ([("aux8", 16)] * 8 + [("aux1", 2)] + [("aux7", 16)] * 4 + [("aux3", 8)] + [("aux6", 16)] * 2
               + [(None, 0), ("aux5", 16), (None, 0), ("aux4", 16), (None, 0), ("aux5", 16), (None, 0)]
               + [("aux6", 16)] * 2 + [("aux2", 4)] + [("aux7", 16)] * 4 + [("aux0", 1)] + [("aux8", 16)] * 8)
RESET_COLUMNS = [("rst1", 2), ("rst5", 16), ("rst3", 8), ("rst4", 16), ("rst2", 4), ("rst5", 16), ("rst0", 1)]

# switch of each bit: where its lead comes down from the bus, and the join pfet's fingers and width
AUX_SWITCHES = {"aux1": (-21.16, 1, 0.42), "aux3": (-11.96, 1, 0.42), "aux6": (-4.6, 4, 0.5), "aux4": (-0.92, 1, 0.5),
                "aux5": (2.76, 2, 0.5), "aux2": (10.12, 1, 0.42), "aux7": (16.7, 8, 0.5), "aux0": (19.32, 1, 0.42),
                "aux8": (30.0, 16, 0.5)}
RESET_SWITCHES = {"rst4": (-9.05, 1, 0.5), "rst1": (-6.44, 1, 0.42), "rst3": (-2.76, 1, 0.42), "rst2": (0.92, 1, 0.42),
                  "rst0": (4.6, 1, 0.42), "rst5": (7.6, 2, 0.5)}
AUX_TRACKS = {"aux0": 0, "aux1": 0, "aux2": 0, "aux3": 0, "aux4": 0, "aux5": 1, "aux6": 2, "aux7": 3, "aux8": 4}
RESET_TRACKS = {"rst0": 0, "rst1": 0, "rst2": 0, "rst3": 0, "rst4": 1, "rst5": 2}

# floorplan, with the switch row's vdd rail at y = 0
RESET_X = 46.8
LEFT = -38.6
LOGIC_Y = -8.5
BUS_Y = 5.2
VREF_X = 58.0
VRES_X = 55.5
CREF_Y = 46.0
RISERS = (5, 6)
PORT_Y = -10.5


def route(drawing, source, target, track):
    """Up from source in met3, along track in met2, up to target in met3 and down to its met1 pad."""
    (x0, y0), (x1, y1) = source, target
    drawing.vline("met3", x0, y0, track)
    if abs(x1 - x0) < 0.6:
        drawing.hline("met3", x0, x1, track)
    else:
        drawing.via(x0, track, "met2", "met3")
        drawing.hline("met2", x0, x1, track)
        drawing.via(x1, track, "met2", "met3")
    drawing.vline("met3", x1, track, y1)
    drawing.via(x1, y1, "met1", "met3")


def tracks_for(nets, spacing=0.75):
    """Lowest free track for each net. A net that leaves from under another's arrival runs below it."""
    below = {name: {other for other in nets if other != name and abs(nets[other][0] - nets[name][1]) < spacing}
             for name in nets}
    found = {}
    while len(found) < len(nets):
        ready = [name for name in nets if name not in found and below[name] <= set(found)]
        if not ready:
            raise ValueError("the logic outputs and the switch inputs block each other")
        name = min(ready, key=lambda name: min(nets[name]))
        low, high = sorted(nets[name])
        track = max((found[other] + 1 for other in below[name]), default=0)
        while any(taken == track and min(nets[other]) - spacing < high and max(nets[other]) + spacing > low
                  for other, taken in found.items()):
            track += 1
        found[name] = track
    return found


def via_array(drawing, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over the box, with as many cuts as fit between each pair."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[lower]
        size, margin = CUT_SIZE[cut], (PAD[upper, cut] - CUT_SIZE[cut]) / 2 + 0.03
        drawing.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, size + 0.05)
    for level in levels:
        drawing.box(level, x0, y0, x1, y1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build/layout/reservoir.gds")
    options = parser.parse_args(argv)
    drawing = Drawing("reservoir")

    # banks, their buses and switches
    top = BUS_Y + 1.54 + (TRACKS - 1) * 0.7
    switches = {}
    for x0, columns, placed, tracks in ((0, AUX_COLUMNS, AUX_SWITCHES, AUX_TRACKS),
                                        (RESET_X, RESET_COLUMNS, RESET_SWITCHES, RESET_TRACKS)):
        strips = bank(drawing, x0, top, columns, 16)
        leads = {bit: snap(x0 + lead) for bit, (lead, _, _) in placed.items()}
        channel(drawing, strips, leads, tracks, top)
        for bit, (lead, fingers, width) in placed.items():
            switches[bit] = switch(drawing, leads[bit], 0, fingers, width)
            drawing.vline("met2", leads[bit], COMB_Y, bus_y(top, tracks[bit]), 0.28)
    extents = sorted((each["left"], each["right"]) for each in switches.values())
    if any(left < right for (_, right), (left, _) in zip(extents, extents[1:])):
        raise ValueError("two bank switches overlap")
    first = extents[0][0]

    # rails of the switch row, which the vref drivers share
    tap_row(drawing, LEFT, VREF_X + 45.0, 0, "n")
    tap_row(drawing, LEFT, VREF_X + 45.0, VSS_Y, "p")
    drawing.box("nwell", LEFT - 0.3, -0.39, VREF_X - 1.7, WELL_TOP)
    drawing.hline("met1", first, VRES_X, VRES_Y, 0.48)
    drive = vref_switch(drawing, VREF_X, 0)

    # bit logic under the switches, in the same order, and the buffer of ref_on at its end
    order = sorted(switches, key=lambda bit: switches[bit]["left"])
    nets, ends = {}, {}
    for n, bit in enumerate(order):
        pins = logic(drawing, LEFT + 0.5 + n * GROUP, LOGIC_Y)
        for name in ("grounded", "gate"):
            nets[bit, name] = (pins[name][0], switches[bit][name][0])
            ends[bit, name] = (pins[name], switches[bit][name])
        drawing.vline("met3", pins["ctl"][0], pins["ctl"][1], PORT_Y)
        drawing.label("met3", bit, pins["ctl"][0], PORT_Y)
    buffer = LEFT + 0.5 + len(order) * GROUP
    drawing.place("tapvpwrvgnd_1", buffer, LOGIC_Y)
    drawing.place("inv_2", buffer + 0.46, LOGIC_Y)
    pin(drawing, buffer + 0.73, LOGIC_Y + 1.2)
    drawing.via(buffer + 0.73, LOGIC_Y + 1.2, "met1", "met3")
    drawing.vline("met3", buffer + 0.73, LOGIC_Y + 1.2, PORT_Y)
    drawing.label("met3", "ref_on", buffer + 0.73, PORT_Y)
    pin(drawing, buffer + 1.15, LOGIC_Y + 1.9)
    drawing.via(buffer + 1.15, LOGIC_Y + 1.9, "met1", "met3")
    nets["ref_offb"] = (buffer + 1.15, drive["input"][0])
    ends["ref_offb"] = ((buffer + 1.15, LOGIC_Y + 1.9), drive["input"])
    rails(drawing, LEFT + 0.5, buffer + 1.84, LOGIC_Y)
    for net, track in tracks_for(nets).items():
        route(drawing, *ends[net], LOGIC_Y + 3.4 + 0.75 * track)

    # C_ref over everything, on one bottom plate with the banks
    cref(drawing, LEFT, CREF_Y, 8, 5, RISERS)
    drawing.box("met3", LEFT - 0.84, top + 17 * PITCH, RESET_X + 8.7, CREF_Y)

    # vres: switch row to the vref switch, and up to C_ref
    via_array(drawing, VRES_X - 0.3, VRES_Y - 0.24, VRES_X + 0.3, VRES_Y + 0.24, "met1", "met2")
    drawing.vline("met2", VRES_X, VRES_Y, drive["vres"], 0.6)
    drawing.hline("met1", VRES_X, VREF_X, drive["vres"], 0.6)
    via_array(drawing, VRES_X - 0.3, drive["vres"] - 0.3, VRES_X + 0.3, drive["vres"] + 0.3, "met1", "met2")
    for column in RISERS:
        x = LEFT + column * CREF_PITCH + CREF_PLATE / 2
        via_array(drawing, x - 2.0, drive["vres"] - 0.3, x + 2.0, drive["vres"] + 0.3, "met1", "met4")
        drawing.box("met4", x - 0.3, drive["vres"], x + 0.3, CREF_Y + CREF_PLATE / 2)

    # supplies: logic rails and switch row rails on the left, the banks' bottom plate on vss
    drawing.vline("met2", LEFT + 0.3, LOGIC_Y, top, 0.6)
    via_array(drawing, LEFT, LOGIC_Y - 0.24, LEFT + 0.6, LOGIC_Y + 0.24, "met1", "met2")
    via_array(drawing, LEFT, VSS_Y - 0.24, LEFT + 0.6, VSS_Y + 0.24, "met1", "met2")
    via_array(drawing, LEFT, top - 0.6, LEFT + 0.6, top, "met2", "met3")
    drawing.vline("met2", LEFT + 1.2, LOGIC_Y + 2.72, 0, 0.6)
    via_array(drawing, LEFT + 0.9, LOGIC_Y + 2.48, LEFT + 1.5, LOGIC_Y + 2.96, "met1", "met2")
    via_array(drawing, LEFT + 0.9, -0.24, LEFT + 1.5, 0.24, "met1", "met2")

    # ports
    drawing.label("met1", "vss", LEFT + 2.0, VSS_Y)
    drawing.label("met1", "vdd", LEFT + 2.0, 0)
    drawing.label("met1", "vres", first + 0.5, VRES_Y)
    drawing.label("met1", "vref", VREF_X, drive["vref"])

    options.output.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(options.output))


if __name__ == "__main__":
    main()
