#!/usr/bin/env python3
"""sense_columns layout"""

import pathlib
import sys

import klayout.db as db

# SKY130 GDS layers (drawing, label)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}

AMPLIFIERS = 4
# Amplifier pitch. Neighbouring deep n-wells stay 6.44 um apart (dnwell.3: 6.3 um).
PITCH = 26.0
HEIGHT = 24.6

# Source and drain length, as the schematic's ad = w * 0.29
SD = 0.29
# Implant enclosure of diffusion and tap
IMPLANT = 0.125

# Input device well. The device sits 3.2 um from every edge of its p-well, past the
# 1 to 3 um over which scatter from the well implant moves the threshold, and at the
# same distance on every side in both wells, so the n-well edges shift both devices
# alike. Its corners are 4.5 um from the well's corners ("Layout proximity effects
# in depth: how WPE and STI stress affect chip performance and matching" 2.1, 2.3, 4.1,
# 4.3, 6.1).
INPUT_W, INPUT_L = 4.0, 0.5
WELL_MARGIN = 3.2
HOLE_W = INPUT_L + 2 * SD + 2 * WELL_MARGIN
HOLE_H = INPUT_W + 2 * WELL_MARGIN
# The n-well stripe that splits the deep n-well into the pwa and pwb wells
STRIPE = 2.0
HOLE_X = STRIPE / 2 + HOLE_W / 2
HOLE_Y = 7.5
# Ring 0.5 um outside and 1.3 um inside the deep n-well (nwell.5a, nwell.6: 0.4 and 1.03 um)
RING_OUT, RING_IN = 0.5, 1.3
DNW_X = STRIPE / 2 + HOLE_W + RING_IN
DNW_BOTTOM = HOLE_Y - HOLE_H / 2 - RING_IN
DNW_TOP = HOLE_Y + HOLE_H / 2 + RING_IN
# A dummy on each side, 0.3 um away on a diffusion of its own size, so both input devices
# see the same STI edges and poly neighbours (same reference, 2.2, 4.1, 4.2).
DUMMY_X = INPUT_L + 2 * SD + 0.3
# P-taps on a 2 um grid around the device, 18 % of the p-well, strapped in met1 to the
# well's own port. No point of the device is more than 2.5 um from a tap, so the body
# holds its bias under the evaluation current ("The physical meaning of the NMOS and
# PMOS arrow symbols in CMOS layout, and how to check it in practice" 2.3, 3.2, 4.2, 5.3;
# "Physical verification: understanding and handling the bulk (body) in LVS" 3.3).
TAP_SIZE = 1.0
TAPS = [(x, y) for x in (-3, 3) for y in (-4, -2, 0, 2, 4)] + [(x, y) for x in (-1, 1) for y in (-4, 4)]

# Rows outside the deep n-well, in the amplifier's coordinates
TAIL_Y = 14.9
SAE_Y = TAIL_Y + SD + 0.25
VSS_Y = (16.3, 16.8)
LATCH_N_Y = 17.1
GATE_CONTACT_Y = 19.6
# The PMOS n-well stays 5.6 um from the deep n-well (nwell.7: 4.5 um)
PMOS_WELL_Y = 19.6
LATCH_P_Y = 20.1
RESET_GATE_Y = 22.7
VDD_Y = (23.5, 24.0)
NWELL_TOP = 24.3

# Columns of the right half; the left half is mirrored about the axis
LATCH_X = 4.345
DRAIN_X = LATCH_X - 0.395
SAE_X = 6.5
RESET_FB_X = 5.35
RING_FEED_X = 8.0


class Painter:
    """Rectangles in um on one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Fill a box with a centred array of square cuts."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.square(layer, left + column * pitch, bottom + row * pitch, size)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.square("li", x, y, 0.33)

    def mcon(self, x, y, width=0.26, height=0.32):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, width, height)

    def via1(self, x, y, width=0.26, height=0.32):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, width, height)
        self.square("met2", x, y, width, height)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.33)

    def wire(self, layer, x1, y1, x2, y2, width=0.26):
        """A straight, square-ended wire between two points on one axis."""
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def sd_column(self, x, y1, y2, metal=True):
        """Contacts along one source or drain, with li and, if asked, a met1 strip."""
        self.cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.34)
        count = int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34 + 0.17
        bottom, top = (y1 + y2) / 2 - span / 2 - 0.08, (y1 + y2) / 2 + span / 2 + 0.08
        self.rect("li", x - 0.085, bottom, x + 0.085, top)
        if metal:
            count = int((top - bottom - 0.17) / 0.36 + 1e-6) + 1
            span = (count - 1) * 0.36 + 0.17
            self.cuts("mcon", x - 0.085, (bottom + top) / 2 - span / 2, x + 0.085, (bottom + top) / 2 + span / 2, 0.17, 0.36)
            self.rect("met1", x - 0.115, (bottom + top) / 2 - span / 2 - 0.06, x + 0.115, (bottom + top) / 2 + span / 2 + 0.06)
        return bottom, top

    def mos(self, x, y, width, length, implant, poly=(0.13, 0.13), metal=(True, True)):
        """A vertical-gate transistor centred on x with its diffusion from y to y + width.
        Returns the x of its left and right source or drain."""
        half = length / 2 + SD
        self.rect("diff", x - half, y, x + half, y + width)
        if implant:
            self.rect(implant, x - half - IMPLANT, y - IMPLANT, x + half + IMPLANT, y + width + IMPLANT)
        if poly:
            self.rect("poly", x - length / 2, y - poly[0], x + length / 2, y + width + poly[1])
        sides = x - length / 2 - SD / 2, x + length / 2 + SD / 2
        for side, with_metal in zip(sides, metal):
            self.sd_column(side, y, y + width, with_metal)
        return sides

    def tap(self, x1, y1, x2, y2, implant, pitch=0.5):
        """A tap strip with li and met1 over it."""
        self.rect("tap", x1, y1, x2, y2)
        self.rect(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        self.rect("li", x1, y1, x2, y2)
        self.rect("met1", x1, y1, x2, y2)
        self.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, pitch)
        self.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, pitch)


def input_well(layout):
    """One input device with its dummies, taps and strap, centred on its p-well."""
    cell = layout.create_cell("sense_input_well")
    paint = Painter(layout, cell)
    bottom, top = -INPUT_W / 2, INPUT_W / 2
    # Gate contacts sit below the diffusion, 0.19 um clear of it (licon.14).
    contact_y = bottom - 0.275
    poly = (-contact_y + 0.165 + bottom, 0.13)

    # Draw the input device, w=4 l=0.5 for its matching, as in the schematic
    paint.rect("nsdm", -DUMMY_X - INPUT_L / 2 - SD - IMPLANT, bottom - IMPLANT, DUMMY_X + INPUT_L / 2 + SD + IMPLANT, top + IMPLANT)
    source, drain = paint.mos(0, bottom, INPUT_W, INPUT_L, None, poly)
    paint.poly_contact(0, contact_y)
    paint.mcon(0, contact_y)
    paint.via1(0, contact_y)
    paint.via1(source, top - 0.3)
    paint.via1(drain, top - 0.3)

    # Tie each dummy's gate, source and drain to the well, so LVS drops it as shorted
    for side in (-1, 1):
        x = side * DUMMY_X
        left, right = paint.mos(x, bottom, INPUT_W, INPUT_L, None, poly, metal=(False, False))
        paint.poly_contact(x, contact_y)
        for column in (left, right):
            paint.rect("li", column - 0.085, contact_y, column + 0.085, bottom + 0.2)
        paint.rect("li", side * (DUMMY_X + 1.22), contact_y - 0.165, side * (DUMMY_X - 0.48), contact_y + 0.165)

    # Draw the p-taps and their met1 strap
    for x, y in TAPS:
        paint.square("tap", x, y, TAP_SIZE)
        paint.square("psdm", x, y, TAP_SIZE + 2 * IMPLANT)
        paint.square("li", x, y, TAP_SIZE)
        paint.cuts("licon", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.17, 0.34)
        paint.cuts("mcon", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.17, 0.36)
    # Leave the strap open where the gate lead leaves the well. Where the lead crossed the
    # strap, it added 0.08 fF from the input to its own well, which the read's data line
    # swing couples straight into the body.
    for x1, y1, x2, y2 in ((-3.35, -4.35, -0.5, -3.65), (0.5, -4.35, 3.35, -3.65), (-3.35, 3.65, 3.35, 4.35),
                           (-3.35, -4.35, -2.65, 4.35), (2.65, -4.35, 3.35, 4.35)):
        paint.rect("met1", x1, y1, x2, y2)
    paint.via1(-2, -4)
    return cell, {"gate": (0, contact_y), "source": (source, top - 0.3), "drain": (drain, top - 0.3), "strap": (-2, -4)}


def amplifier(layout):
    """One StrongARM amplifier, its axis at x = 0."""
    cell = layout.create_cell("sense_amplifier")
    paint = Painter(layout, cell)
    well, pins = input_well(layout)

    # Draw the deep n-well with its ring and stripe. Each p-well inside is isolated, so the
    # extractor gives each input device its own body net, pwa or pwb, as the schematic does
    # ("Physical verification: understanding and handling the bulk (body) in LVS" 2.2, 3.2,
    # 4.1 to 4.3; "The physical meaning of the NMOS and PMOS arrow symbols" 4.4).
    paint.rect("dnwell", -DNW_X, DNW_BOTTOM, DNW_X, DNW_TOP)
    outer = (-DNW_X - RING_OUT, DNW_BOTTOM - RING_OUT, DNW_X + RING_OUT, DNW_TOP + RING_OUT)
    hole_bottom, hole_top = HOLE_Y - HOLE_H / 2, HOLE_Y + HOLE_H / 2
    paint.rect("nwell", outer[0], outer[1], outer[2], hole_bottom)
    paint.rect("nwell", outer[0], hole_top, outer[2], outer[3])
    paint.rect("nwell", outer[0], outer[1], -DNW_X + RING_IN, outer[3])
    paint.rect("nwell", DNW_X - RING_IN, outer[1], outer[2], outer[3])
    paint.rect("nwell", -STRIPE / 2, outer[1], STRIPE / 2, outer[3])

    # Tie the ring and stripe to vdd with taps all round, which hold the n-well at the
    # highest potential (same reference, 2.2, 4.3). They sit 0.6 um clear of both p-wells.
    inner = 0.1
    for x1, y1, x2, y2 in ((-DNW_X + inner, DNW_BOTTOM + inner, DNW_X - inner, DNW_BOTTOM + inner + 0.6),
                           (-DNW_X + inner, DNW_TOP - inner - 0.6, DNW_X - inner, DNW_TOP - inner),
                           (-DNW_X + inner, DNW_BOTTOM + inner + 0.6, -DNW_X + inner + 0.6, DNW_TOP - inner - 0.6),
                           (DNW_X - inner - 0.6, DNW_BOTTOM + inner + 0.6, DNW_X - inner, DNW_TOP - inner - 0.6),
                           (-0.3, DNW_BOTTOM + inner + 0.6, 0.3, DNW_TOP - inner - 0.6)):
        paint.tap(x1, y1, x2, y2, "nsdm")

    # Place both input wells the same way round, so the devices share one orientation
    for side in (-1, 1):
        cell.insert(db.DCellInstArray(well.cell_index(), db.DTrans(side * HOLE_X, HOLE_Y)))

    def at(name, side):
        x, y = pins[name]
        return side * HOLE_X + x, HOLE_Y + y

    # Draw the tail, w=1 l=0.5 to limit the integration current, with its gate across the
    # axis so that it is its own mirror image
    tail_top = TAIL_Y + 2 * SD + 0.5
    paint.rect("diff", -0.5, TAIL_Y, 0.5, tail_top)
    paint.rect("nsdm", -0.5 - IMPLANT, TAIL_Y - IMPLANT, 0.5 + IMPLANT, tail_top + IMPLANT)
    paint.rect("poly", -0.97, TAIL_Y + SD, 0.97, TAIL_Y + SD + 0.5)
    drain_y, source_y = TAIL_Y + SD / 2, tail_top - SD / 2
    for y in (drain_y, source_y):
        paint.cuts("licon", -0.44, y - 0.085, 0.44, y + 0.085, 0.17, 0.34)
    paint.rect("li", -0.505, drain_y - 0.085, 0.505, drain_y + 0.085)
    paint.cuts("mcon", -0.505, drain_y - 0.085, 0.505, drain_y + 0.085, 0.17, 0.36)
    paint.rect("met1", -0.505, drain_y - 0.13, 0.505, drain_y + 0.13)
    paint.via1(0, drain_y)
    paint.rect("li", -0.505, source_y - 0.085, 0.505, VSS_Y[1])
    for side in (-1, 1):
        paint.poly_contact(side * 0.805, SAE_Y)
        paint.mcon(side * 0.805, SAE_Y)
        paint.via1(side * 0.805, SAE_Y)
        paint.via2(side * 0.805, SAE_Y)

    # Join both input sources to the tail drain on met3, over the ring
    tail_rail = DNW_TOP - 1.0
    paint.wire("met2", 0, tail_rail, 0, drain_y)
    paint.via2(0, tail_rail)
    sources = [at("source", side) for side in (-1, 1)]
    for x, y in sources:
        paint.wire("met2", x, y, x, tail_rail)
        paint.via2(x, tail_rail)
    # The rail runs as far on both sides, so it crosses each pair drain once.
    paint.wire("met3", -HOLE_X - 0.395, tail_rail, HOLE_X + 0.395, tail_rail, 0.33)

    # Draw the latch, w=2 l=0.5 to keep its mismatch small. One poly line a side is the gate
    # of both the NMOS and the PMOS, contacted between them.
    for side in (-1, 1):
        x = side * LATCH_X
        paint.rect("poly", x - 0.25, LATCH_N_Y - 0.13, x + 0.25, LATCH_P_Y + 2 + 0.13)
        paint.mos(x, LATCH_N_Y, 2, 0.5, "nsdm", poly=None)
        paint.mos(x, LATCH_P_Y, 2, 0.5, None, poly=None)
        paint.poly_contact(x, GATE_CONTACT_Y)
        paint.mcon(x, GATE_CONTACT_Y)
        paint.via1(x, GATE_CONTACT_Y)
    paint.rect("psdm", -RESET_FB_X - 0.335, LATCH_P_Y - IMPLANT, RESET_FB_X + 0.335, RESET_GATE_Y + 0.44 + IMPLANT)

    # Run each latch drain (outb left, out right) as one met1 column up to its reset device,
    # and the PMOS sources up to the vdd rail
    for side in (-1, 1):
        paint.rect("met1", side * DRAIN_X - 0.115, LATCH_N_Y + 0.1, side * DRAIN_X + 0.115, RESET_GATE_Y - 0.145 + 0.16)
        paint.rect("met1", side * (LATCH_X + 0.395) - 0.115, LATCH_P_Y + 0.5, side * (LATCH_X + 0.395) + 0.115, VDD_Y[1])

    # Cross-couple each gate to the other side's drain, with wires of equal length
    cross_low, cross_high = LATCH_N_Y + 2, LATCH_P_Y
    paint.via1(-DRAIN_X, cross_low)
    paint.wire("met2", -DRAIN_X, cross_low, LATCH_X, cross_low)
    paint.wire("met2", LATCH_X, cross_low, LATCH_X, GATE_CONTACT_Y)
    paint.wire("met2", -LATCH_X, GATE_CONTACT_Y, -LATCH_X, cross_high)
    paint.wire("met2", -LATCH_X, cross_high, DRAIN_X, cross_high)
    paint.via1(DRAIN_X, cross_high)

    # Route the pair drains (fb left, fa right) to the latch sources and the reset devices.
    # Both wells are the same way round, so the drains are not mirror images. Jogs of equal
    # length over the ring bring them to mirrored columns, which keeps fa and fb loaded alike.
    jog_y, source_x, bridge_y = DNW_TOP - 0.4, LATCH_X + 0.395, LATCH_N_Y + 0.35
    for side in (-1, 1):
        x, y = at("drain", side)
        paint.wire("met2", x, y, x, jog_y)
        paint.wire("met2", x, jog_y, side * source_x, jog_y)
        paint.wire("met2", side * source_x, jog_y, side * source_x, bridge_y)
        paint.via1(side * source_x, bridge_y)
        paint.wire("met2", side * source_x, bridge_y, side * RESET_FB_X, bridge_y)
        paint.wire("met2", side * RESET_FB_X, bridge_y, side * RESET_FB_X, RESET_GATE_Y - 0.145)
        paint.via1(side * RESET_FB_X, RESET_GATE_Y - 0.145)

    # Draw the reset devices, minimum size since they only precharge, on one sae poly line
    paint.rect("poly", -SAE_X - 0.165, RESET_GATE_Y, SAE_X + 0.165, RESET_GATE_Y + 0.15)
    for x in (-RESET_FB_X, -DRAIN_X, DRAIN_X, RESET_FB_X):
        paint.rect("diff", x - 0.21, RESET_GATE_Y - SD, x + 0.21, RESET_GATE_Y + 0.15 + SD)
        drain, source = RESET_GATE_Y - SD / 2, RESET_GATE_Y + 0.15 + SD / 2
        paint.square("licon", x, drain, 0.17)
        paint.rect("li", x - 0.165, drain - 0.165, x + 0.165, drain + 0.085)
        paint.mcon(x, drain)
        paint.square("licon", x, source, 0.17)
        paint.rect("li", x - 0.165, source - 0.085, x + 0.165, VDD_Y[0] + 0.1)

    # Feed sae to the reset poly line's ends from the met3 rail at the tail gate
    for side in (-1, 1):
        x = side * SAE_X
        paint.rect("poly", x - 0.165, RESET_GATE_Y + 0.075 - 0.135, x + 0.165, RESET_GATE_Y + 0.075 + 0.135)
        paint.poly_contact(x, RESET_GATE_Y + 0.075)
        paint.mcon(x, RESET_GATE_Y + 0.075)
        paint.via1(x, RESET_GATE_Y + 0.075)
        paint.wire("met2", x, SAE_Y, x, RESET_GATE_Y + 0.075)
        paint.via2(x, SAE_Y)

    # Bring the outputs up to the top edge
    for side in (-1, 1):
        paint.via1(side * DRAIN_X, RESET_GATE_Y - 0.4)
        paint.wire("met2", side * DRAIN_X, RESET_GATE_Y - 0.4, side * DRAIN_X, HEIGHT - 0.13)

    # Feed the ring from the vdd rail
    for side in (-1, 1):
        x = side * RING_FEED_X
        paint.via1(x, DNW_TOP - 0.4)
        paint.wire("met2", x, DNW_TOP - 0.4, x, sum(VDD_Y) / 2)
        paint.via1(x, sum(VDD_Y) / 2)
    ports = {"inp": at("gate", -1), "pwa": at("strap", -1), "inn": at("gate", 1), "pwb": at("strap", 1)}
    return cell, ports


def sense_columns():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sense_columns")
    paint = Painter(layout, top)
    cell, ports = amplifier(layout)
    width = AMPLIFIERS * PITCH

    # Place four copies at one pitch, with inputs and well straps down to the bottom edge
    for index in range(AMPLIFIERS):
        axis = PITCH / 2 + index * PITCH
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(axis, 0)))
        for name, (x, y) in ports.items():
            paint.wire("met2", axis + x, 0.13, axis + x, y)
            paint.label("met2_label", f"{name}{index}", axis + x, 0.2)
        paint.label("met2_label", f"outb{index}", axis - DRAIN_X, HEIGHT - 0.2)
        paint.label("met2_label", f"out{index}", axis + DRAIN_X, HEIGHT - 0.2)

    # Draw the rails that the amplifiers share, and label the supplies and sae
    paint.tap(0.3, VSS_Y[0], width - 0.3, VSS_Y[1], "psdm")
    paint.rect("met1", 0, VSS_Y[0], width, VSS_Y[1])
    paint.tap(0.3, VDD_Y[0], width - 0.3, VDD_Y[1], "nsdm")
    paint.rect("met1", 0, VDD_Y[0], width, VDD_Y[1])
    paint.rect("nwell", 0, PMOS_WELL_Y, width, NWELL_TOP)
    paint.rect("met3", 0, SAE_Y - 0.165, width, SAE_Y + 0.165)
    paint.label("met3_label", "sae", 1.0, SAE_Y)
    paint.label("met1_label", "vdd", 1.0, sum(VDD_Y) / 2)
    paint.label("met1_label", "vss", 1.0, sum(VSS_Y) / 2)
    return layout


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_columns.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    sense_columns().write(str(target))
    print(f"wrote {target}")
