"""Draws the CML divider stage (div_cml) and its tail bias (cml_bias) as GDS."""

import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# contacted source/drain strip, as the schematic's ad/as assume
STRIP = 0.29


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One cell; y can be mirrored so that a stage is drawn once for both orientations."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.flip = False
        self.origin = 0.0

    def y(self, value):
        return self.origin + (-value if self.flip else value)

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = self.y(y0), self.y(y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        layer, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.y(y))), layer=layer, texttype=texttype))

    # via stacks, pads sized for the kit's end-of-line enclosures
    def stack(self, x, y, cut, size, lower, lower_pad, upper, upper_pad):
        self.box(cut, x, y, size, size)
        self.box(lower, x, y, lower_pad, lower_pad)
        self.box(upper, x, y, upper_pad, upper_pad)

    def via1(self, x, y):
        self.stack(x, y, VIA1, 0.15, MET1, 0.32, MET2, 0.32)

    def via2(self, x, y):
        self.stack(x, y, VIA2, 0.2, MET2, 0.37, MET3, 0.5)

    def via3(self, x, y):
        self.stack(x, y, VIA3, 0.2, MET3, 0.5, MET4, 0.5)

    def mcon(self, x, y):
        self.box(MCON, x, y, 0.17, 0.17)
        self.box(LI, x, y, 0.17, 0.33)
        self.box(MET1, x, y, 0.32, 0.32)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)


class Mos:
    """Geometry of one multi-finger device; strips alternate source, drain, source."""

    def __init__(self, center, bottom, width, length, fingers, gate_gap=0.0, mirror=False, both_ends=False):
        self.pitch = length + STRIP
        self.total = fingers * length + (fingers + 1) * STRIP
        self.left = center - self.total / 2
        self.right = center + self.total / 2
        self.bottom = bottom
        self.top = bottom + width
        self.width = width
        self.length = length
        self.fingers = fingers
        self.strips = [self.left + STRIP / 2 + k * self.pitch for k in range(fingers + 1)]
        order = self.strips[::-1] if mirror else self.strips
        self.sources = order[0::2]
        self.drains = order[1::2]
        self.gate_gap = gate_gap
        self.both_ends = both_ends
        self.gate_y = bottom - 0.305 - gate_gap
        self.top_gate_y = self.top + 0.305
        self.drain_bus = (self.top + 0.25, self.top + 0.57)
        self.source_bus = (bottom - 0.95, bottom - 0.65)


def column(start, stop, pitch, size):
    count = int((stop - start - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch + size
    first = (start + stop) / 2 - span / 2 + size / 2
    return [first + k * pitch for k in range(count)]


def mos(canvas, device, implant, lvt=False):
    """Fingers, contacted strips and the gate bar with its met2 gate line."""
    bottom, top = device.bottom, device.top
    canvas.rect(DIFF, device.left, bottom, device.right, top)
    canvas.rect(implant, device.left - 0.125, bottom - 0.125, device.right + 0.125, top + 0.125)
    if lvt:
        canvas.rect(LVTN, device.left - 0.18, bottom - 0.18, device.right + 0.18, top + 0.18)

    # gates
    half = device.length / 2
    gates = [x + STRIP / 2 + half for x in device.strips[:-1]]
    gap = device.gate_gap
    for x in gates:
        canvas.rect(POLY, x - half, bottom - 0.13 - gap, x + half, top + 0.13)

    # strips
    licons = column(bottom + 0.12, top - 0.12, 0.34, 0.17)
    mcons = column(bottom + 0.12, top - 0.12, 0.36, 0.17)
    for x in device.strips:
        for y in licons:
            canvas.box(LICON, x, y, 0.17, 0.17)
        canvas.rect(LI, x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
        for y in mcons:
            canvas.box(MCON, x, y, 0.17, 0.17)
    low, high = mcons[0] - 0.145, mcons[-1] + 0.145
    for x in device.drains:
        canvas.rect(MET1, x - 0.115, low, x + 0.115, device.drain_bus[1])
    for x in device.sources:
        canvas.rect(MET1, x - 0.115, device.source_bus[0], x + 0.115, high)

    # gate bar and contacts below, under the drain strips or under the gate of a single finger
    if device.fingers > 1 or device.both_ends:
        gate_bar(canvas, gates, half, device.drains, bottom - 0.13 - gap, -1, 0.32)
    else:
        gate_bar(canvas, gates, half, gates, bottom - 0.13 - gap, -1, 0.26)

    # a long gate is fed from its top end too, over the source strips, whose met1 leaves downwards
    if device.both_ends:
        gate_bar(canvas, gates, half, device.sources, top + 0.13, 1, 0.32)


def gate_bar(canvas, gates, half, contacts, edge, direction, pad):
    x0 = min(gates[0] - half, min(contacts) - 0.135)
    x1 = max(gates[-1] + half, max(contacts) + 0.135)
    canvas.rect(POLY, x0, edge, x1, edge + direction * 0.35)
    canvas.rect(NPC, x0 - 0.1, edge - direction * 0.01, x1 + 0.1, edge + direction * 0.36)
    y = edge + direction * 0.175
    for x in contacts:
        canvas.box(LICON, x, y, 0.17, 0.17)
        canvas.box(LI, x, y, 0.34, 0.17)
        canvas.box(MCON, x, y, 0.17, 0.17)
        canvas.box(MET1, x, y, pad, 0.32)
        canvas.box(VIA1, x, y, 0.15, 0.15)


def gate_line(canvas, device, x0=None, x1=None, top=False):
    x0 = device.left if x0 is None else min(x0, device.left)
    x1 = device.right if x1 is None else max(x1, device.right)
    canvas.hline(MET2, x0, x1, device.top_gate_y if top else device.gate_y, 0.33)


def ptap(canvas, x0, x1, y0, y1, contacts=None):
    """Substrate tap strip with li along it; mcons only where listed."""
    canvas.rect(TAP, x0, y0, x1, y1)
    canvas.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if y1 - y0 > x1 - x0:
        x = (x0 + x1) / 2
        for y in column(y0 + 0.12, y1 - 0.12, 0.34, 0.17):
            canvas.box(LICON, x, y, 0.17, 0.17)
        canvas.rect(LI, x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
        for y in column(y0 + 0.12, y1 - 0.12, 0.36, 0.17):
            canvas.box(MCON, x, y, 0.17, 0.17)
        return
    y = (y0 + y1) / 2
    for x in column(x0 + 0.12, x1 - 0.12, 0.34, 0.17):
        canvas.box(LICON, x, y, 0.17, 0.17)
    canvas.rect(LI, x0, y - 0.085, x1, y + 0.085)
    for x in contacts if contacts is not None else column(x0 + 0.12, x1 - 0.12, 0.36, 0.17):
        canvas.box(MCON, x, y, 0.17, 0.17)


def resistor(canvas, x, bottom, width, length):
    """res_high_po segment; returns the centres of its two contact heads."""
    top = bottom + length + 4.16
    canvas.rect(POLY, x - width / 2, bottom, x + width / 2, top)
    canvas.rect(POLY_RESISTOR, x - width / 2, bottom + 2.08, x + width / 2, top - 2.08)
    canvas.rect(PSDM, x - width / 2 - 0.11, bottom - 0.11, x + width / 2 + 0.11, top + 0.11)
    canvas.rect(NPC, x - width / 2 - 0.095, bottom - 0.095, x + width / 2 + 0.095, top + 0.095)
    slots = [x] if width < 1 else [x - 0.355, x + 0.355]
    mcons = [x] if width < 1 else [x - 0.18, x + 0.18]
    heads = []
    for start in (bottom, top - 2.08):
        inner = start + 2.08 if start == bottom else start
        for slot in slots:
            canvas.rect(LICON, slot - 0.095, start + 0.08 if start == bottom else inner,
                        slot + 0.095, inner if start == bottom else top - 0.08)
        canvas.rect(LI, x - width / 2, start if start == bottom else top - 2.16,
                    x + width / 2, start + 2.16 if start == bottom else top)
        low = bottom if start == bottom else top - 2.16
        for mx in mcons:
            for my in column(low + 0.09, low + 2.07, 0.36, 0.17):
                canvas.box(MCON, mx, my, 0.17, 0.17)
        canvas.rect(MET1, x - width / 2 + 0.05, low + 0.03, x + width / 2 - 0.05, low + 2.13)
        heads.append(low + 1.08)
    return heads[0], heads[1], top


def mim(canvas, x0, y0, side):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 field and met4 top plate."""
    canvas.rect(CAPM, x0, y0, x0 + side, y0 + side)
    canvas.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    canvas.rect(MET4, x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    for x in column(x0 + 0.3, x0 + side - 0.3, 0.4, 0.2):
        for y in column(y0 + 0.3, y0 + side - 0.3, 0.4, 0.2):
            canvas.box(VIA3, x, y, 0.2, 0.2)


# div_cml rows, in the master stage's frame (the slave is its mirror below y = 0)
TAIL_Y = 1.35
CLOCK_Y = 14.55
LATCH_Y = 28.2
LOAD_Y = 38.35
OUTER_X = 5.275
INNER_X = 2.225
CROSS_X = 0.3
HOLD_END_X = 0.8
EXIT_X = 3.6
TRUNK_X = 7.0
RETURN_X = 7.8
CLOCK_X = OUTER_X
TAP_X = 8.6
SUPPLY_X = 9.4


def cross(canvas, bus_y, gate_y):
    """Hold-pair gates cross at the axis: the left home jogs on met3, the right one on met1."""
    for side in (-1, 1):
        canvas.via1(side * CROSS_X, bus_y)
        canvas.vline(MET2, side * CROSS_X, gate_y, bus_y, 0.2)
    canvas.via2(-CROSS_X, gate_y)
    canvas.hline(MET3, -CROSS_X - 0.25, HOLD_END_X + 0.25, gate_y, 0.37)
    canvas.via2(HOLD_END_X, gate_y)
    canvas.via1(CROSS_X, gate_y)
    canvas.hline(MET1, -HOLD_END_X, CROSS_X, gate_y, 0.32)
    canvas.via1(-HOLD_END_X, gate_y)


def stage(canvas, flip, inner_clock_side, outer_gate_x):
    """One latch pair with its clock pair, tail and loads."""
    canvas.flip = flip
    tail = Mos(0, TAIL_Y, 12, 0.5, 4)
    mos(canvas, tail, NSDM)
    gate_line(canvas, tail)

    # clock halves are single 12 um fingers, the left ones mirrored about the axis
    clocks = {}
    latches = {}
    for side in (-1, 1):
        for name, x in (("outer", OUTER_X), ("inner", INNER_X)):
            latches[side, name] = Mos(side * x, LATCH_Y, 8, 0.15, 2)
            clocks[side, name] = Mos(side * x, CLOCK_Y, 12, 0.15, 1, mirror=side < 0, both_ends=True)
            clocks[side, name].drain_bus = latches[side, name].source_bus
            mos(canvas, clocks[side, name], NSDM, lvt=True)
            mos(canvas, latches[side, name], NSDM, lvt=True)

    # tail drain and clock sources
    clock = clocks[-1, "outer"]
    canvas.rect(MET1, clock.left, tail.drain_bus[0], clocks[1, "outer"].right, tail.drain_bus[1])

    # clock drains to latch sources: track outside, hold in the middle
    bus = latches[-1, "outer"].source_bus
    for side in (-1, 1):
        outer = latches[side, "outer"]
        canvas.rect(MET1, outer.left, bus[0], outer.right, bus[1])
        canvas.via1(side * OUTER_X, (bus[0] + bus[1]) / 2)
    canvas.rect(MET1, latches[-1, "inner"].left, bus[0], latches[1, "inner"].right, bus[1])
    canvas.hline(MET2, -OUTER_X, OUTER_X, (bus[0] + bus[1]) / 2, 0.32)

    # outer clock gates: both ends of each half on met3, the halves joined by a met3 line below
    low_y = CLOCK_Y - 1.2
    for side in (-1, 1):
        for top in (False, True):
            gate_line(canvas, clocks[side, "outer"], top=top)
        canvas.via2(side * OUTER_X, clock.gate_y)
        canvas.via2(side * OUTER_X, clock.top_gate_y)
        canvas.vline(MET3, side * OUTER_X, low_y, clock.top_gate_y, 0.5)
    canvas.hline(MET3, -OUTER_X - 0.25, OUTER_X + 0.25, low_y, 0.5)
    canvas.via3(-inner_clock_side * CLOCK_X, low_y)

    # inner clock gates: both ends joined on the axis, then a met4 jog to their clock line
    jog_y = CLOCK_Y + clock.width / 2
    for top in (False, True):
        gate_line(canvas, clocks[-1, "inner"], x1=clocks[1, "inner"].right, top=top)
    canvas.via2(0, clock.gate_y)
    canvas.via2(0, clock.top_gate_y)
    canvas.vline(MET3, 0, clock.gate_y, clock.top_gate_y, 0.3)
    canvas.via3(0, jog_y)
    jog_end = inner_clock_side * CLOCK_X
    canvas.hline(MET4, min(0, jog_end) - 0.15, max(0, jog_end) + 0.15, jog_y, 0.3)

    # latch gates
    latch = latches[-1, "outer"]
    for side in (-1, 1):
        outer = latches[side, "outer"]
        canvas.hline(MET2, side * outer_gate_x, outer.left if side < 0 else outer.right, latch.gate_y, 0.33)
        gate_line(canvas, outer)
        canvas.hline(MET2, side * (EXIT_X + 0.185), side * (HOLD_END_X - 0.16), latch.gate_y, 0.33)
    cross(canvas, (latch.drain_bus[0] + latch.drain_bus[1]) / 2, latch.gate_y)

    # drains, ptap row and loads
    canvas.rect(MET1, latches[-1, "outer"].left, latch.drain_bus[0], -CROSS_X + 0.16, latch.drain_bus[1])
    canvas.rect(MET1, CROSS_X - 0.16, latch.drain_bus[0], latches[1, "outer"].right, latch.drain_bus[1])
    tap_y = latch.drain_bus[1] + 0.55
    ptap(canvas, -TAP_X - 0.1, TAP_X + 0.1, tap_y - 0.25, tap_y + 0.25, contacts=[-TAP_X, TAP_X])
    for side in (-1, 1):
        canvas.box(MET1, side * TAP_X, tap_y, 0.3, 0.32)
    for x in (-3.0, 3.0):
        bottom, top, end = resistor(canvas, x, LOAD_Y, 1.41, 2.6)
        canvas.rect(RPM, x - 0.905, LOAD_Y - 0.2, x + 0.905, end + 0.2)
        canvas.rect(MET1, x - 0.2, latch.drain_bus[0], x + 0.2, LOAD_Y + 0.1)
    supply_y = end - 0.3
    canvas.rect(MET1, -SUPPLY_X - 0.15, supply_y - 0.3, SUPPLY_X + 0.15, supply_y + 0.3)
    for side in (-1, 1):
        canvas.via1(side * SUPPLY_X, supply_y)

    # vss bus over the middle tap
    canvas.rect(MET1, -TAP_X - 0.25, 0, TAP_X + 0.25, tail.source_bus[1])
    canvas.flip = False
    return latch.gate_y, latch.drain_bus, supply_y, tap_y, jog_y


def series(canvas, xs, bottom, length):
    """Equal straight segments joined head to head; returns the free heads (x, y)."""
    heads = [resistor(canvas, x, bottom, 0.35, length) for x in xs]
    canvas.rect(RPM, xs[0] - 0.635, bottom - 0.2, xs[-1] + 0.635, heads[0][2] + 0.2)
    for k in range(len(xs) - 1):
        y = heads[k][1] if k % 2 == 0 else heads[k][0]
        canvas.rect(MET1, xs[k] - 0.125, y - 1.05, xs[k + 1] + 0.125, y + 1.05)
    last = heads[-1][0] if len(xs) % 2 == 0 else heads[-1][1]
    return (xs[0], heads[0][0]), (xs[-1], last)


def clock_bias(canvas, supply_y, cap_y):
    """Clock bias divider, its feed resistors and decoupling, in the two side columns."""
    bias_x = 10.6
    floor_y = -supply_y - 1.2
    top = cap_y + 10.2
    for side in (-1, 1):
        canvas.vline(MET2, side * bias_x, floor_y, top - 12.58, 0.3)
    canvas.hline(MET1, -bias_x - 0.15, bias_x + 0.15, floor_y, 0.3)
    for side in (-1, 1):
        canvas.via1(side * bias_x, floor_y)

    # feed resistors from the coupling caps' bottom plates
    for side in (-1, 1):
        bottom, head, end = resistor(canvas, side * 12.0, top - 13.66, 0.35, 9.5)
        canvas.rect(RPM, side * 12.0 - 0.635, top - 13.86, side * 12.0 + 0.635, top + 0.2)
        canvas.via1(side * 12.0, head)
        canvas.via2(side * 12.0, head)
        canvas.rect(MET3, side * 11.0, head - 0.25, side * 12.25, head + 0.25)
        canvas.rect(MET1, side * 12.0, bottom - 0.16, side * bias_x, bottom + 0.16)
        canvas.via1(side * bias_x, bottom)

    # upper leg, 2 x 40 um: the core end to vdd, the far end to the bias line
    first, last = series(canvas, [-15.2, -14.2], 0.8, 40)
    canvas.rect(MET1, last[0], last[1] - 0.16, -SUPPLY_X, last[1] + 0.16)
    canvas.via1(-SUPPLY_X, last[1])
    canvas.via1(first[0], first[1])
    canvas.vline(MET2, first[0], 0.2, first[1], 0.3)
    canvas.hline(MET2, first[0] - 0.15, -bias_x + 0.15, 0.2, 0.3)

    # lower leg, 3 x 41.665 um: the core end to vss, the far end to the bias line
    first, last = series(canvas, [14.0, 15.0, 16.0], -4.2, 41.665)
    canvas.rect(MET1, TAP_X, -0.7, first[0] + 0.125, 0.7)
    canvas.rect(MET1, first[0] - 0.125, first[1], first[0] + 0.125, 0.0)
    canvas.via1(last[0], last[1])
    canvas.hline(MET2, bias_x - 0.15, last[0] + 0.15, last[1], 0.3)

    # decoupling cap, top plate on the bias line
    low = -10.8
    mim(canvas, 12.2, low, 5)
    canvas.rect(MET3, 12.0, low - 1.0, 13.0, low)
    canvas.via2(12.5, low - 0.6)
    canvas.via1(12.5, low - 0.6)
    canvas.hline(MET1, TAP_X, 12.5, low - 0.6, 0.32)
    canvas.rect(MET4, bias_x - 0.25, low + 2.25, 12.6, low + 2.75)
    canvas.via3(bias_x, low + 2.5)
    canvas.via2(bias_x, low + 2.5)


def div_cml():
    canvas = Canvas("div_cml")

    # master above the middle tap, slave mirrored below it
    gate_y, drain_bus, supply_y, tap_y, jog_y = stage(canvas, False, 1, RETURN_X + 0.15)
    stage(canvas, True, -1, TRUNK_X + 0.185)
    bus_y = (drain_bus[0] + drain_bus[1]) / 2
    ptap(canvas, -TAP_X - 0.25, TAP_X + 0.25, -0.3, 0.3)

    # The tall tail and clock rows would sit more than 15 um from the tap rows (LU.2),
    # so taps also run under the side vss lines.
    for side in (-1, 1):
        for low, high in ((0.3, tap_y - 0.25), (-tap_y + 0.25, -0.3)):
            ptap(canvas, side * TAP_X - 0.25, side * TAP_X + 0.25, low, high)

    # master hold gates out to the trunks down to the slave track gates
    for side in (-1, 1):
        canvas.via2(side * EXIT_X, gate_y)
        canvas.hline(MET3, side * EXIT_X, side * TRUNK_X, gate_y, 0.3)
        canvas.vline(MET3, side * TRUNK_X, -gate_y - 0.2, gate_y + 0.2, 0.4)
        canvas.via2(side * TRUNK_X, -gate_y)

    # slave outputs back up to the master track gates
    for side in (-1, 1):
        canvas.vline(MET2, side * RETURN_X, -bus_y, gate_y, 0.3)
        canvas.rect(MET1, side * RETURN_X, -drain_bus[1], side * 4.0, -drain_bus[0])
        canvas.via1(side * RETURN_X, -bus_y)

    # tail gates, supplies and taps
    canvas.vline(MET2, 0, -(TAIL_Y - 0.305), TAIL_Y - 0.305, 0.3)
    for side in (-1, 1):
        canvas.vline(MET1, side * TAP_X, -tap_y, tap_y, 0.3)
        canvas.vline(MET2, side * SUPPLY_X, -supply_y, supply_y, 0.3)

    # clock lines on met4 from the coupling caps
    for side in (-1, 1):
        canvas.vline(MET4, side * CLOCK_X, -jog_y - 0.25, supply_y + 0.9, 0.3)

    # input coupling caps above the master loads
    cap_y = supply_y + 1.4
    for side in (-1, 1):
        x0 = -10.8 if side < 0 else 0.8
        mim(canvas, x0, cap_y, 10)
        canvas.rect(MET3, side * CLOCK_X - 0.25, supply_y + 0.65, side * CLOCK_X + 0.25, cap_y)
        canvas.via3(side * CLOCK_X, supply_y + 0.9)
        canvas.label(MET4, "clk_p" if side < 0 else "clk_n", x0 + 5, cap_y + 5)

    clock_bias(canvas, supply_y, cap_y)

    # ports
    canvas.label(MET1, "out_p", -2.0, -bus_y)
    canvas.label(MET1, "out_n", 2.0, -bus_y)
    canvas.label(MET2, "nbias", 0, 0)
    canvas.label(MET1, "vss", -6.0, 0.3)
    canvas.label(MET1, "vdd", -6.0, supply_y)
    return canvas.cell


def cml_bias():
    canvas = Canvas("cml_bias")
    columns = [1.0, 4.0, 7.0, 12.0]
    top_y = 7.8

    # nfet row: input diode, mirror, the two tail diodes
    nfets = [Mos(x, 0, width, 0.5, 1) for x, width in zip(columns, (3, 3, 3.05, 3.1))]
    for device in nfets:
        mos(canvas, device, NSDM)
        canvas.rect(MET1, device.left, device.drain_bus[0], device.right, device.drain_bus[1])
    gate_line(canvas, nfets[0], x1=nfets[1].right)
    gate_line(canvas, nfets[2])
    gate_line(canvas, nfets[3])
    for device in (nfets[0], nfets[2], nfets[3]):
        middle = (device.drain_bus[0] + device.drain_bus[1]) / 2
        canvas.vline(MET2, columns[nfets.index(device)], device.gate_y, middle, 0.2)
        canvas.via1(columns[nfets.index(device)], middle)
    ptap(canvas, -1.0, 14.0, -1.6, -1.1)
    canvas.rect(MET1, -1.5, -1.65, 14.0, nfets[0].source_bus[1])

    # pfet row, drawn upside down in its nwell: diode, first stage, second stage
    canvas.flip = True
    canvas.origin = top_y
    # gate contacts sit a little further out, as the kit wants 0.235 um from p+ diffusion
    pfets = [Mos(x, 0, 4, 0.5, fingers, gate_gap=0.02) for x, fingers in zip(columns[1:], (1, 2, 1))]
    for device in pfets:
        mos(canvas, device, PSDM)
        canvas.rect(MET1, device.left, device.drain_bus[0], device.right, device.drain_bus[1])
    gate_line(canvas, pfets[0], x1=pfets[2].right)
    middle = (pfets[0].drain_bus[0] + pfets[0].drain_bus[1]) / 2
    canvas.vline(MET2, columns[1], pfets[0].gate_y, middle, 0.2)
    canvas.via1(columns[1], middle)
    canvas.rect(TAP, 2.5, -1.6, 13.5, -1.1)
    canvas.rect(NSDM, 2.375, -1.725, 13.625, -0.975)
    for x in column(2.62, 13.38, 0.34, 0.17):
        canvas.box(LICON, x, -1.35, 0.17, 0.17)
    canvas.rect(LI, 2.54, -1.435, 13.46, -1.265)
    for x in column(2.62, 13.38, 0.36, 0.17):
        canvas.box(MCON, x, -1.35, 0.17, 0.17)
    canvas.rect(MET1, 2.4, -1.65, 13.6, pfets[0].source_bus[1])
    canvas.rect(NWELL, 2.2, -1.9, 13.8, 4.18)
    canvas.flip = False
    canvas.origin = 0.0

    # tail bias caps above, bottom plates to vss down the left edge
    cap_y = 11.5
    for x0, index in ((-0.5, 2), (10.34, 3)):
        mim(canvas, x0, cap_y, 10)
        x = columns[index]
        middle = (nfets[index].drain_bus[0] + nfets[index].drain_bus[1]) / 2
        canvas.rect(MET4, x - 0.25, cap_y - 1.85, x + 0.25, cap_y + 0.5)
        canvas.via3(x, cap_y - 1.6)
        canvas.vline(MET3, x, middle, cap_y - 1.6, 0.5)
        canvas.via2(x, middle)
    canvas.rect(MET3, -0.7, cap_y - 0.2, 20.54, cap_y + 10.2)
    canvas.vline(MET3, -1.2, -1.4, cap_y, 0.5)
    canvas.rect(MET3, -1.45, cap_y - 0.2, -0.7, cap_y + 1.0)
    canvas.via2(-1.2, -1.4)
    canvas.via1(-1.2, -1.4)

    # ports
    canvas.label(MET1, "ibias", columns[0], (nfets[0].drain_bus[0] + nfets[0].drain_bus[1]) / 2)
    canvas.label(MET1, "nbias1", columns[2] + 0.3, (nfets[2].drain_bus[0] + nfets[2].drain_bus[1]) / 2)
    canvas.label(MET1, "nbias2", columns[3] + 0.3, (nfets[3].drain_bus[0] + nfets[3].drain_bus[1]) / 2)
    canvas.label(MET1, "vdd", 8.0, top_y + 1.2)
    canvas.label(MET1, "vss", 8.0, -1.3)
    return canvas.cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for build in (div_cml, cml_bias):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
