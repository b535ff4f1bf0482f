#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# atten.py
# Drawn Duilex attenuator on IHP SG13G2
# ------------------------------------------------------------------------------
"""Write the layout of atten (spice/atten.spice) as build/layout/atten.gds.

Every device is drawn from the kit's layers. Devices stand in three rows,
the PMOS row on top, the NMOS row and the transresistor row below, and the
nets run on Metal2 buses in the two channels between the rows. Each device
terminal reaches its bus by one vertical Metal3 stub. Lengths are in nm.
"""

import argparse
import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# layers

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL1P = (8, 2)
METAL1L = (8, 25)
METAL2  = (10, 0)
METAL2P = (10, 2)
METAL2L = (10, 25)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
NWELL   = (31, 0)
BOUNDARY = (189, 4)

# ------------------------------------------------------------------------------
# rules and drawing sizes, nm

CONT_SIZE      = 160
CONT_SPACE     = 180
ACTIV_CONT     = 70
GATE_CONT      = 110
STRIP          = 210
STRIP_END      = 20
GATE_END       = 180
BAR_GAP        = 380
BAR            = 300
BAR_MIN        = 400
VIA            = 190
VIA_END        = 145
PAD            = 390
STRAP          = 260
STRAP_PITCH    = 500
STRAP_MIN      = 600
STUB           = 210
SPACE          = 210
BUS            = 260
BUS_PITCH      = 560
RAIL           = 600
TAP            = 360
PSD_OVER       = 300
NWELL_OVER     = 310
NWELL_TAP_OVER = 240
ISLAND_GAP     = 1000
WELL_GAP       = 2500
CHANNEL_MARGIN = 600
GRID           = 5

# ------------------------------------------------------------------------------
# devices
# Each island is one diffusion: strips holds the net of every source or drain
# column, gates the net of every finger between them. far names the gate net
# whose poly bar lies on the far side of a two-bar island. A finger whose gate
# is "tie" is a dummy, tied to the outer column beside it.


class Island:
    def __init__(self, name, kind, w, l, strips, gates, far=None, rail=None, channels=None, gap=ISLAND_GAP, reach=240):
        assert len(strips) == len(gates) + 1, name
        assert w % GRID == 0 and l % GRID == 0, name
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.strips, self.gates, self.far, self.rail = strips, gates, far, rail
        self.channels = channels or {}
        self.gap, self.reach = gap, reach
        self.pitch = CONT_SIZE + 2 * GATE_CONT + l
        self.width = 2 * (ACTIV_CONT + CONT_SIZE // 2) + (len(strips) - 1) * self.pitch
        self.near = next((net for net in gates if net not in (far, "tie")), None)
        self.strapped = [net for net in dict.fromkeys(strips) if net != rail]
        self.straps = self._straps()

    def column(self, index):
        return ACTIV_CONT + CONT_SIZE // 2 + index * self.pitch

    def finger(self, index):
        left = self.column(index) + CONT_SIZE // 2 + GATE_CONT
        return left, left + self.l

    def _straps(self):
        count = len(self.strapped)
        inside = (count - 1) * STRAP_PITCH <= self.w - 2 * (STRIP_END + VIA_END)
        if inside:
            first = floor(self.w // 2 - (count - 1) * STRAP_PITCH // 2)
        else:
            assert self.far is None, f"{self.name}: two gate bars leave no room for straps"
            first = self.w + 300
        return {net: first + index * STRAP_PITCH for index, net in enumerate(self.strapped)}

    def extent(self):
        """Furthest local y on the far side."""
        top = self.w + GATE_END
        if self.far:
            top = self.w + BAR_GAP + BAR // 2 + PAD // 2 + 50
        if self.straps:
            top = max(top, max(self.straps.values()) + STRAP // 2)
        return top


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("atten")
        self.stubs = []

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            assert value % GRID == 0, f"{value} nm is off the {GRID} nm grid on layer {layer}"
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, pin, label, text, x0, y0, x1, y1):
        self.rect(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=label[0], texttype=label[1]))

    def contacts(self, x0, y0, x1, y1):
        """A row or column of contacts centred in the box."""
        columns = max(1, (x1 - x0 + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
        rows = max(1, (y1 - y0 + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
        pitch = CONT_SIZE + CONT_SPACE
        left = x0 + floor((x1 - x0 - columns * pitch + CONT_SPACE) // 2)
        bottom = y0 + floor((y1 - y0 - rows * pitch + CONT_SPACE) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)

    def clear(self, net, layer, x, half, y0, y1):
        return all(other_layer != layer or abs(x - other) >= half + other_half + SPACE or y1 + SPACE <= lo or y0 - SPACE >= hi
                   or (other_net == net and other == x) for other_net, other_layer, other, other_half, lo, hi in self.stubs)

    def stub(self, net, layer, low, high, y, buses, metal=METAL3):
        """A vertical stub on Metal3 (or Metal4) from a terminal on Metal1 or Metal2 at y to the buses at the heights given.

        The x nearest the middle of [low, high] is taken where the stub clears every other one. A Metal4 stub lands on
        Metal3 pads, which must clear the Metal3 stubs of the neighbouring row.
        """
        points = (y, *buses)
        lo, hi = min(points) - VIA_END, max(points) + VIA_END
        middle = snap((low + high) // 2)
        shared = [other for other_net, _, other, _, _, _ in self.stubs if other_net == net]
        scan = [x for step in range(0, max(high - low, 0) // 2 // GRID + 1) for x in (middle - step * GRID, middle + step * GRID)]
        for x in shared + scan:
            if not low <= x <= high or not self.clear(net, metal, x, STUB // 2, lo, hi):
                continue
            if metal == METAL4 and not all(self.clear(net, METAL3, x, PAD // 2, point - PAD // 2, point + PAD // 2) for point in points):
                continue
            break
        else:
            raise SystemExit(f"atten.py: no room for the stub of {net} between x = {low} and {high} nm")

        self.stubs.append((net, metal, x, STUB // 2, lo, hi))
        self.rect(metal, x - STUB // 2, lo, x + STUB // 2, hi)
        for point in points:
            self.square(VIA2, x, point, VIA)
            if metal == METAL4:
                self.square(VIA3, x, point, VIA)
                self.square(METAL3, x, point, PAD)
                self.stubs.append((net, METAL3, x, PAD // 2, point - PAD // 2, point + PAD // 2))
        if layer == METAL1:
            self.square(VIA1, x, y, VIA)
            self.square(METAL2, x, y, PAD)
        return x


def snap(value):
    return GRID * round(value / GRID)


def floor(value):
    return GRID * (value // GRID)


# ------------------------------------------------------------------------------
# rows


class Row:
    """Islands side by side. sign +1 puts the gate bars below the diffusion, -1 above it."""

    def __init__(self, name, sign, channel, groups, metal=METAL3):
        self.name, self.sign, self.channel, self.groups, self.metal = name, sign, channel, groups, metal
        self.islands = [island for group in groups for island in group[1]]
        self.positions = {}
        x = 0
        for index, (_, group) in enumerate(groups):
            if index:
                x += WELL_GAP if self.kind == "p" else ISLAND_GAP
            for number, island in enumerate(group):
                if number:
                    x += island.gap
                self.positions[island.name] = x
                x += island.width
        self.width = x
        self.rail_local = max(island.extent() for island in self.islands) + 400

    @property
    def kind(self):
        return self.islands[0].kind

    def shift(self, dx):
        self.positions = {name: x + dx for name, x in self.positions.items()}

    def left(self):
        return min(self.positions.values())

    def right(self):
        return max(self.positions[island.name] + island.width for island in self.islands)

    def y(self, local):
        return self.base + self.sign * local


def draw_island(drawing, row, island):
    x0 = row.positions[island.name]
    y = row.y
    w, l = island.w, island.l
    terminals = []

    # diffusion
    drawing.rect(ACTIV, x0, y(0), x0 + island.width, y(w))

    # source and drain columns
    for index, net in enumerate(island.strips):
        cx = x0 + island.column(index)
        top = w - STRIP_END
        if net == island.rail:
            top = row.rail_local + RAIL // 2
        elif net in island.straps:
            top = max(top, island.straps[net] + VIA_END)
        bottom = STRIP_END
        if "tie" in island.gates and index in (0, len(island.strips) - 1):
            bottom = -(BAR_GAP + BAR - 20)
        drawing.rect(METAL1, cx - STRIP // 2, y(bottom), cx + STRIP // 2, y(top))
        drawing.contacts(cx - CONT_SIZE // 2, min(y(ACTIV_CONT), y(w - ACTIV_CONT)),
                         cx + CONT_SIZE // 2, max(y(ACTIV_CONT), y(w - ACTIV_CONT)))
        if net in island.straps:
            drawing.square(VIA1, cx, y(island.straps[net]), VIA)

    # straps on Metal2, drawn once their stubs are placed
    straps = {}
    for net, local in island.straps.items():
        columns = [x0 + island.column(index) for index, strip in enumerate(island.strips) if strip == net]
        left, right = min(columns) - VIA_END, max(columns) + VIA_END
        if right - left < STRAP_MIN:
            middle = (left + right) // 2
            left, right = middle - STRAP_MIN // 2, middle + STRAP_MIN // 2
        terminals.append((net, METAL2, left + 150 - island.reach, right - 150 + island.reach, y(local)))
        straps[net, y(local)] = [left, right]

    # gate fingers
    for index, net in enumerate(island.gates):
        left, right = (x0 + edge for edge in island.finger(index))
        low, high = -GATE_END, w + GATE_END
        if net == island.far:
            high = w + BAR_GAP + BAR
        elif net in (island.near, "tie"):
            low = -(BAR_GAP + BAR)
        drawing.rect(GATPOLY, left, y(low), right, y(high))

    # gate bars
    for net, side in ((island.near, -1), (island.far, +1)):
        if net is None:
            continue
        fingers = [island.finger(index) for index, gate in enumerate(island.gates) if gate == net]
        left, right = x0 + min(f[0] for f in fingers), x0 + max(f[1] for f in fingers)
        if right - left < BAR_MIN:
            middle = (left + right) // 2
            left, right = middle - BAR_MIN // 2, middle + BAR_MIN // 2
        inner = -BAR_GAP if side < 0 else w + BAR_GAP
        outer = inner + side * BAR
        drawing.rect(GATPOLY, left, y(inner), right, y(outer))
        drawing.contacts(left + ACTIV_CONT, min(y(inner + side * 70), y(outer - side * 70)),
                         right - ACTIV_CONT, max(y(inner + side * 70), y(outer - side * 70)))
        drawing.rect(METAL1, left, y(inner + side * 20), right, y(outer - side * 20))
        terminals.append((net, METAL1, left + 200, right - 200, y((inner + outer) // 2)))

    # dummy heads
    for index, net in enumerate(island.gates):
        if net != "tie":
            continue
        left, right = (x0 + edge for edge in island.finger(index))
        middle = (left + right) // 2
        outer_column = 0 if index == 0 else len(island.strips) - 1
        cx = x0 + island.column(outer_column)
        drawing.rect(GATPOLY, middle - 150, y(-BAR_GAP), middle + 150, y(-BAR_GAP - BAR))
        drawing.rect(CONT, middle - 80, y(-BAR_GAP - 70), middle + 80, y(-BAR_GAP - 230))
        drawing.rect(METAL1, min(cx - STRIP // 2, middle - 130), y(-BAR_GAP - 20),
                     max(cx + STRIP // 2, middle + 130), y(-BAR_GAP - BAR + 20))

    # stubs to the channel buses, narrowest terminal first
    for net, layer, low, high, terminal_y in sorted(terminals, key=lambda terminal: terminal[3] - terminal[2]):
        channels = island.channels.get(net, [row.channel])
        if low > high:
            low = high = snap((low + high) // 2)
        x = drawing.stub(net, layer, low, high, terminal_y, [channel.y(net) for channel in channels], row.metal)
        for channel in channels:
            channel.reach(net, x)
        if layer == METAL2:
            span = straps[net, terminal_y]
            span[:] = [min(span[0], x - VIA_END), max(span[1], x + VIA_END)]
    for (net, strap_y), (left, right) in straps.items():
        drawing.rect(METAL2, left, strap_y - STRAP // 2, right, strap_y + STRAP // 2)


class Channel:
    """Horizontal Metal2 buses, one a net, from top to bottom in the order given."""

    def __init__(self, name, nets):
        self.name, self.nets = name, nets
        self.spans = {}

    def height(self):
        return 2 * CHANNEL_MARGIN + (len(self.nets) - 1) * BUS_PITCH + BUS

    def y(self, net):
        if net not in self.nets:
            raise SystemExit(f"atten.py: net {net} has no bus in channel {self.name}")
        return self.top - CHANNEL_MARGIN - BUS // 2 - self.nets.index(net) * BUS_PITCH

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = min(low, x), max(high, x)

    def draw(self, drawing, pins):
        for net in self.nets:
            if net not in self.spans:
                raise SystemExit(f"atten.py: the bus of {net} in channel {self.name} reaches no terminal")
            low, high = self.spans[net]
            left, right = low - VIA_END, high + VIA_END
            if right - left < STRAP_MIN:
                right = left + STRAP_MIN
            bus_y = self.y(net)
            drawing.rect(METAL2, left, bus_y - BUS // 2, right, bus_y + BUS // 2)
            if net in pins and net not in drawing.pinned:
                drawing.label(METAL2P, METAL2L, net, left, bus_y - BUS // 2, left + PAD, bus_y + BUS // 2)
                drawing.pinned.add(net)


def draw_rail(drawing, row, wells):
    """A Metal1 rail on the far side of the row, over a tap in each well or in the substrate."""
    bottom, top = row.y(row.rail_local), row.y(row.rail_local + RAIL)
    left, right = row.left() - 400, row.right() + 400
    drawing.rect(METAL1, left, bottom, right, top)
    middle = (bottom + top) // 2
    spans = wells if wells else [(left + 100, right - 100)]
    for low, high in spans:
        drawing.rect(ACTIV, low, middle - TAP // 2, high, middle + TAP // 2)
        drawing.contacts(low + ACTIV_CONT, middle - TAP // 2 + ACTIV_CONT, high - ACTIV_CONT, middle + TAP // 2 - ACTIV_CONT)
        if not wells:
            drawing.rect(PSD, low - 100, middle - TAP // 2 - 100, high + 100, middle + TAP // 2 + 100)
    return left, bottom, right, top


# ------------------------------------------------------------------------------
# floorplan
# The comment beside each island names its devices in spice/ota.spice and
# spice/xres.spice.

P_CHANNEL = ["tail", "ib", "en", "nbias", "enb", "ina", "inb", "na", "nb", "p1", "out", "d2", "d1"]
R_CHANNEL = ["na", "nb", "vg2", "vg1", "vr", "vss"]
PINS = ["vdd", "vss", "na", "nb", "ina", "inb", "vr", "vg1", "vg2", "ib", "en", "out"]


def build():
    upper, lower = Channel("upper", P_CHANNEL), Channel("lower", R_CHANNEL)
    both = [upper, lower]

    # PMOS row, left well on vdd
    vdd_left = [
        Island("off",   "p", 500,  130, ["ib", "vdd", "p1"], ["en", "en"], rail="vdd"),             # xmoff, xmp1off
        Island("ibsr",  "p", 4000, 500, ["ib", "vdd", "nbias"], ["ib", "ib"], rail="vdd"),         # xmib, xmsr
        Island("tail",  "p", 4165, 500, ["vdd", "tail"] * 6 + ["vdd"], ["ib"] * 12, rail="vdd"),   # xmt1, xmt2
    ]

    # xm1a (A) and xm2a (B) in finger pairs A B B A A B B A A B B A, with a dummy at each end
    drains, gates = {"A": "na", "B": "nb"}, {"A": "ina", "B": "inb"}
    pair_units = "ABBAABBAABBA"
    pair_strips = ["tail"] + [net for unit in pair_units for net in ("tail", drains[unit])] + ["tail", "tail"]
    pair_gates = ["tie"] + [gates[unit] for unit in pair_units for _ in range(2)] + ["tie"]

    # xm1b (A) and xm2b (B) as A B B A A B
    copies_strips = ["d1", "tail", "d2", "tail", "d1", "tail", "d2"]
    copies_gates = ["ina", "inb", "inb", "ina", "ina", "inb"]
    tail_well = [
        Island("pair",   "p", 4000, 130, pair_strips, pair_gates, far="ina"),                      # xm1a, xm2a
        Island("copies", "p", 4000, 130, copies_strips, copies_gates, far="ina",
               gap=1600, reach=600),                                                               # xm1b, xm2b
    ]

    # PMOS row, right well on vdd
    vdd_right = [
        Island("mirror", "p", 3000, 300, ["out", "vdd", "p1", "vdd", "out"], ["p1"] * 4, rail="vdd"),  # xmp1, xmp1o
        Island("inv_p",  "p", 4000, 130, ["enb", "vdd"], ["en"], rail="vdd"),                        # xmei_p
    ]
    row_p = Row("pmos", +1, upper, [("vdd", vdd_left), ("tail", tail_well), ("vdd", vdd_right)])

    # NMOS row, with xmna (A) and xmnb (B) in A B B A
    sinks_strips = ["na", "vss", "nb", "vss", "na"]
    row_n = Row("nmos", -1, upper, [("", [
        Island("kick_n",  "n", 10000, 6000, ["nbias", "nbias", "nbias"], ["en", "en"]),            # xmkn
        Island("inv_n",   "n", 2000, 130,  ["enb", "vss"], ["en"], rail="vss"),                    # xmei_n
        Island("soff",    "n", 500,  130,  ["nbias", "vss"], ["enb"], rail="vss"),                 # xmsoff
        Island("sref",    "n", 2000, 2000, ["nbias", "vss"], ["nbias"], rail="vss"),               # xmsd
        Island("sinks",   "n", 5000, 2000, sinks_strips, ["nbias"] * 4, rail="vss",
               channels={"na": both, "nb": both}),                                                 # xmna, xmnb
        Island("mirror1", "n", 2000, 200,  ["d1", "vss", "p1", "vss", "p1"], ["d1"] * 4, rail="vss"),     # xmn1, xmn1oa to xmn1oc
        Island("mirror2", "n", 2000, 200,  ["d2", "vss", "out", "vss", "out"], ["d2"] * 4, rail="vss"),   # xmn2, xmn2oa to xmn2oc
        Island("d2_load", "n", 2000, 500,  ["vss", "vss"], ["d2"], rail="vss"),                    # xmd2
        Island("kick_i",  "n", 10000, 6000, ["enb", "enb", "enb"], ["ib", "ib"]),                  # xmki
    ])], metal=METAL4)

    # transresistor row, xr2 (R2) and xr1 (R1) as R2a R1a R1b R2b, a on the left of each
    row_r = Row("xres", -1, lower, [("", [
        Island("dummy_left",  "n", 1000, 500, ["vss", "vss"], ["vss"], rail="vss"),
        Island("r2a",         "n", 1000, 500, ["na", "vr"],   ["vg2"], rail="vss"),
        Island("r1a",         "n", 1000, 500, ["nb", "vr"],   ["vg1"], rail="vss"),
        Island("r1b",         "n", 1000, 500, ["nb", "vr"],   ["vg1"], rail="vss"),
        Island("r2b",         "n", 1000, 500, ["na", "vr"],   ["vg2"], rail="vss"),
        Island("dummy_right", "n", 1000, 500, ["vss", "vss"], ["vss"], rail="vss"),
    ])])
    return row_p, row_n, row_r, upper, lower, tail_well, vdd_left, vdd_right


def place(row_p, row_n, row_r, upper, lower):
    """Centre the OTA pair, the sinks and the transresistors on x = 0, and stack the rows."""
    for row, anchor in ((row_p, "pair"), (row_n, "sinks")):
        island = next(one for one in row.islands if one.name == anchor)
        row.shift(-(row.positions[anchor] + island.width // 2))
    row_r.shift(-snap(row_r.width // 2))

    row_p.base = 0
    upper.top = -(BAR_GAP + BAR + 1000 + TAP + NWELL_TAP_OVER)
    row_n.base = upper.top - upper.height() - (BAR_GAP + BAR + PAD // 2 + 400)
    lower.top = row_n.y(row_n.rail_local + RAIL)
    row_r.base = lower.top - lower.height() - (BAR_GAP + BAR + PAD // 2 + 400)


def draw(drawing):
    row_p, row_n, row_r, upper, lower, tail_well, vdd_left, vdd_right = build()
    place(row_p, row_n, row_r, upper, lower)
    drawing.pinned = set()

    # devices
    for row in (row_p, row_n, row_r):
        for island in row.islands:
            draw_island(drawing, row, island)

    # wells, pSD and the tail tie
    def span(islands):
        return (min(row_p.positions[one.name] for one in islands),
                max(row_p.positions[one.name] + one.width for one in islands))

    wells = []
    for group in (vdd_left, vdd_right):
        low, high = span(group)
        top_w = max(one.w for one in group)
        drawing.rect(PSD, low - PSD_OVER, -PSD_OVER, high + PSD_OVER, top_w + PSD_OVER)
        wells.append((low, high))
    rail = row_p.rail_local
    for low, high in wells:
        drawing.rect(NWELL, low - NWELL_OVER, -NWELL_OVER, high + NWELL_OVER, rail + RAIL // 2 + TAP // 2 + NWELL_TAP_OVER)

    low, high = span(tail_well)
    top_w = max(one.w for one in tail_well)
    drawing.rect(PSD, low - PSD_OVER, -PSD_OVER, high + PSD_OVER, top_w + PSD_OVER)
    tap_top = -(BAR_GAP + BAR + 1000)
    tap_bottom = tap_top - TAP
    drawing.rect(ACTIV, low, tap_bottom, high, tap_top)
    drawing.contacts(low + ACTIV_CONT, tap_bottom + ACTIV_CONT, high - ACTIV_CONT, tap_top - ACTIV_CONT)
    drawing.rect(METAL1, low, tap_bottom + 20, high, tap_top - 20)
    drawing.rect(NWELL, low - NWELL_OVER, tap_bottom - NWELL_TAP_OVER, high + NWELL_OVER, top_w + NWELL_OVER)
    x = drawing.stub("tail", METAL1, low + 200, high - 200, (tap_top + tap_bottom) // 2, [upper.y("tail")])
    upper.reach("tail", x)

    # supply rails and their ties
    vdd_box = draw_rail(drawing, row_p, [(low + 100, high - 100) for low, high in wells])
    vss_box = draw_rail(drawing, row_n, None)
    vss_low = draw_rail(drawing, row_r, None)
    for box, metal in ((vss_box, METAL4), (vss_low, METAL3)):
        middle = (box[1] + box[3]) // 2
        x = drawing.stub("vss", METAL1, box[0] + 400, box[2] - 400, middle, [lower.y("vss")], metal)
        lower.reach("vss", x)

    # buses and pins
    upper.draw(drawing, PINS)
    lower.draw(drawing, PINS)
    drawing.label(METAL1P, METAL1L, "vdd", vdd_box[0], vdd_box[1], vdd_box[0] + 1000, vdd_box[3])
    drawing.label(METAL1P, METAL1L, "vss", vss_box[0], vss_box[1], vss_box[0] + 1000, vss_box[3])
    missing = [net for net in PINS if net not in drawing.pinned and net not in ("vdd", "vss")]
    if missing:
        raise SystemExit(f"atten.py: ports without a pin: {', '.join(missing)}")

    # cell boundary
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return (x1 - x0) * (y1 - y0), x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout/atten.gds", help="GDS file to write")
    args = parser.parse_args()

    out = Path(args.out)
    if out.suffix.lower() != ".gds":
        raise SystemExit(f"atten.py: the output {out} must end in .gds")
    if out.exists() and out.is_dir():
        raise SystemExit(f"atten.py: the output {out} is a folder")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SystemExit(f"atten.py: cannot make the folder {out.parent}: {error.strerror}")

    drawing = Drawing()
    area, width, height = draw(drawing)
    library = gdstk.Library("duilex", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    try:
        library.write_gds(str(out))
    except OSError as error:
        raise SystemExit(f"atten.py: cannot write {out}: {error}")
    print(f"atten area_um2 = {area:.1f} ({width:.2f} um x {height:.2f} um), {out}")


if __name__ == "__main__":
    sys.exit(main())
