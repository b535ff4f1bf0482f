#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# prevga.py
# Drawn Duilex pre-VGA half on IHP SG13G2
# ------------------------------------------------------------------------------
"""Write the layout of prevga (spice/prevga.spice) as build/layout/prevga.gds.

The transistors are drawn with the islands, rows and channels of atten.py.
The PMOS row is on top, with groups of NMOS devices and rppd blocks between
its wells, and the NMOS row is below it. Nets run on Metal2 buses in the
channel between the rows, two servo nodes on a local track under the PMOS
row. The bypass pair stands above the PMOS rail, and the other MIMs lie over
the channel. Lengths are in nm.
"""

import argparse
import sys
from pathlib import Path

import gdstk

from atten import (ACTIV, ACTIV_CONT, BAR, BAR_GAP, BOUNDARY, BUS, BUS_PITCH, CHANNEL_MARGIN, CONT, CONT_SIZE,
                   GRID, METAL1, METAL1L, METAL1P, METAL3, METAL4, NWELL, NWELL_OVER, NWELL_TAP_OVER, PAD, PSD,
                   PSD_OVER, RAIL, SPACE, STRAP_MIN, STUB, TAP, VIA, VIA2, VIA3, Channel, Drawing, Island, Row,
                   draw_island, draw_rail, snap)

# ------------------------------------------------------------------------------
# device sizes
# Width of one finger, length and finger count, in nm. Each line is one
# instance of spice/prevga.spice, and xr1a and xr1b are the two devices of xr1.

SIZES = {
    # bias from ib
    "xmib":    (4000,  500,   1),
    "xmpoff":  (500,   130,   1),

    # copy reference
    "xmtb":    (150,   1000,  1),
    "xmtc":    (2400,  1000,  1),
    "xmts":    (2640,  2000,  1),
    "xmtf":    (3600,  300,   2),
    "xmtp":    (2400,  1000,  1),
    "xmtr":    (500,   15000, 1),
    "xmtgof":  (500,   130,   1),
    "xmtsof":  (500,   130,   1),
    "xmtpof":  (500,   130,   1),
    "xmtg":    (1000,  2000,  1),
    "xmtgb":   (600,   500,   1),
    "xmtgd":   (500,   2000,  1),
    "xmtdof":  (500,   130,   1),
    "xmnrf":   (2400,  1000,  1),
    "xmnd":    (1000,  2000,  1),
    "xmndof":  (500,   130,   1),

    # common-gate input and x
    "xmcs":    (4000,  500,   2),
    "xmcg":    (4500,  130,   2),
    "xmxs":    (2000,  500,   1),
    "xr1a":    (1000,  500,   1),
    "xr1b":    (1000,  500,   1),
    "xmqu":    (500,   500,   1),
    "xmqs":    (2000,  500,   1),
    "xmqc":    (300,   300,   1),
    "xmvr":    (4000,  500,   1),
    "xmvsw":   (2000,  130,   1),
    "xmvoff":  (500,   130,   1),

    # follower and batteries
    "xmfs":    (4000,  500,   4),
    "xmf":     (4000,  130,   2),
    "xmfsw":   (4000,  130,   1),
    "xmsoff":  (500,   130,   1),
    "xmsn":    (2000,  2000,  1),
    "xmpu":    (6000,  500,   1),
    "xmsp":    (4000,  2000,  1),

    # copies
    "xmpa":    (2000,  130,   4),
    "xmpb":    (2000,  130,   4),
    "xmna":    (500,   130,   4),
    "xmnb":    (500,   130,   4),

    # replica follower, batteries and copies
    "xmfsr":   (4000,  500,   4),
    "xmfr":    (4000,  130,   2),
    "xmfrsw":  (4000,  130,   1),
    "xmsroff": (500,   130,   1),
    "xmsnr":   (2000,  2000,  1),
    "xmpur":   (6000,  500,   1),
    "xmspr":   (4000,  2000,  1),
    "xmnr":    (500,   130,   1),
    "xmrn":    (5350,  1000,  2),
    "xmpr":    (2000,  130,   1),
    "xmrp":    (1000,  2000,  4),

    # servo amplifiers
    "xmstn":   (2000,  500,   1),
    "xmsan":   (4000,  500,   1),
    "xmsbn":   (4000,  500,   1),
    "xmsln":   (500,   1000,  1),
    "xmson":   (500,   1000,  1),
    "xmoffn":  (500,   130,   1),
    "xmstp":   (4800,  500,   1),
    "xmsap":   (2000,  1000,  1),
    "xmsbp":   (2000,  1000,  1),
    "xmslp":   (1200,  1000,  1),
    "xmsop":   (1200,  1000,  1),
    "xmoffp":  (500,   130,   1),

    # enable inverters
    "xmei_p":  (2000,  130,   1),
    "xmei_n":  (1000,  130,   1),
    "xmek_p":  (4000,  130,   1),
    "xmek_n":  (2000,  130,   1),
}

# rppd width, length of one segment and segment count; segments are joined in series
RESISTORS = {
    "xrn":  (500, 12665, 3),
    "xrp":  (500, 12665, 3),
    "xrnr": (500, 12665, 3),
    "xrpr": (500, 12665, 3),
    "xrrn": (500, 12665, 3),
    "xrrp": (500, 12665, 3),
    "xrtg": (500, 17500, 6),
    "xrcg": (500, 12500, 4),
}

# cap_cmim sides
CAPACITORS = {
    "xcn":   20000,
    "xcp":   20000,
    "xccp":  17500,
    "xckib": 24000,
    "xccn":  9850,
    "xckp":  9100,
    "xckn":  7400,
    "xctk":  5500,
}

# ------------------------------------------------------------------------------
# connections, as in the schematic
# MOS: drain gate source bulk. Resistor: plus minus. Capacitor: top bottom.

MOS = {
    "xmib":    "ib   ib    vdd  vdd",
    "xmpoff":  "ib   en    vdd  vdd",
    "xmtb":    "vtg  ib    vdd  vdd",
    "xmtc":    "vtg  pref  vdd  vdd",
    "xmts":    "vtg  vts   vss  vss",
    "xmtf":    "pref vtgr  vts  vss",
    "xmtp":    "pref pref  vdd  vdd",
    "xmtr":    "vts  tg    vss  vss",
    "xmtgof":  "vtg  enb   vss  vss",
    "xmtsof":  "vts  enb   vss  vss",
    "xmtpof":  "pref en    vdd  vdd",
    "xmtg":    "tg   tgd   vss  vss",
    "xmtgb":   "tgd  ib    vdd  vdd",
    "xmtgd":   "tgd  tgd   vss  vss",
    "xmtdof":  "tgd  enb   vss  vss",
    "xmnrf":   "nref pref  vdd  vdd",
    "xmnd":    "nref nref  vss  vss",
    "xmndof":  "nref enb   vss  vss",
    "xmcs":    "in   ib    vdd  vdd",
    "xmcg":    "x    vcg   in   in",
    "xmxs":    "x    xcm   vss  vss",
    "xr1a":    "x    vg1   vr   vss",
    "xr1b":    "vr   vg1   x    vss",
    "xmqu":    "qc   ib    vdd  vdd",
    "xmqs":    "qc   vg1   vr   vss",
    "xmqc":    "x    qc    vr   vss",
    "xmvr":    "vcg  ib    vdd  vdd",
    "xmvsw":   "vcgs en    vss  vss",
    "xmvoff":  "vcg  en    vdd  vdd",
    "xmfs":    "s    ib    vdd  vdd",
    "xmf":     "fd   x     s    s",
    "xmfsw":   "fd   en    vss  vss",
    "xmsoff":  "s    en    vdd  vdd",
    "xmsn":    "gn   vshn  vss  vss",
    "xmpu":    "gp   ib    vdd  vdd",
    "xmsp":    "gp   vshp  vss  vss",
    "xmpa":    "oa   gp    vdd  vdd",
    "xmna":    "oa   gn    vss  vss",
    "xmpb":    "ob   gp    vdd  vdd",
    "xmnb":    "ob   gn    vss  vss",
    "xmfsr":   "sr   ib    vdd  vdd",
    "xmfr":    "fdr  vr    sr   sr",
    "xmfrsw":  "fdr  en    vss  vss",
    "xmsroff": "sr   en    vdd  vdd",
    "xmsnr":   "gnr  vshnr vss  vss",
    "xmpur":   "gpr  ib    vdd  vdd",
    "xmspr":   "gpr  vshpr vss  vss",
    "xmnr":    "rn   gnr   vss  vss",
    "xmrn":    "rn   pref  vdd  vdd",
    "xmpr":    "rp   gpr   vdd  vdd",
    "xmrp":    "rp   nref  vss  vss",
    "xmstn":   "stn  ib    vdd  vdd",
    "xmsan":   "san  vr    stn  stn",
    "xmsbn":   "vshn rn    stn  stn",
    "xmsln":   "san  san   vss  vss",
    "xmson":   "vshn san   vss  vss",
    "xmoffn":  "vshn enb   vss  vss",
    "xmstp":   "stp  ib    vdd  vdd",
    "xmsap":   "sap  vr    stp  stp",
    "xmsbp":   "vshp rp    stp  stp",
    "xmslp":   "sap  sap   vss  vss",
    "xmsop":   "vshp sap   vss  vss",
    "xmoffp":  "vshp enb   vss  vss",
    "xmei_p":  "enb  en    vdd  vdd",
    "xmei_n":  "enb  en    vss  vss",
    "xmek_p":  "enk  enb   vdd  vdd",
    "xmek_n":  "enk  enb   vss  vss",
}

RES = {
    "xrtg": "vdd  tg",
    "xrcg": "vcg  vcgs",
    "xrn":  "s    gn",
    "xrp":  "s    gp",
    "xrnr": "sr   gnr",
    "xrpr": "sr   gpr",
    "xrrn": "rn   vr",
    "xrrp": "rp   vr",
}

CAPS = {
    "xctk":  "vtg  en",
    "xcn":   "s    gn",
    "xcp":   "s    gp",
    "xccn":  "vshn vss",
    "xckn":  "vshn enk",
    "xccp":  "vshp vss",
    "xckp":  "vshp enk",
    "xckib": "ib   enb",
}

# nets on the top tracks, in this order: the pole of x, the copy gates and
# the N servo nodes
FIRST = ("x", "s", "gp", "gpr", "rn", "gnr")

# P servo nodes, on a local track under the PMOS row; wire on them took 10
# deg from the P servo's margin when they crossed the channel. They meet at
# xmpr, whose gate takes gpr from the main channel, and xmpur joins the two
# buses of gpr.
LOCAL = ("rp", "gpr")
JOINED = ("gpr",)

PINS = ["vdd", "vss", "in", "vr", "vg1", "ib", "en", "oa", "ob", "xcm", "x", "vshn", "vshnr", "vshp", "vshpr",
        "vtg", "vtgr"]

# ------------------------------------------------------------------------------
# layers beyond those of atten.py

VIA4      = (66, 0)
METAL5    = (67, 0)
MIM       = (36, 0)
VMIM      = (129, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
SALBLOCK  = (28, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
HEATRES   = (52, 0)
GATPOLY   = (5, 0)

# ------------------------------------------------------------------------------
# drawing sizes, nm

NARROW_PAD     = 300
NARROW_GATE    = 140
RES_PITCH      = 800
RES_HEAD       = 430
RES_REACH      = 800
RES_SLOT       = 900
RES_SAL        = 200
RES_PSD        = 180
RES_PSD_END    = 610
MIM_M5         = 600
MIM_VIA        = 420
MIM_VIA_SPACE  = 840
MIM_VIA_IN     = 360
TM1_VIA        = 420
TM1_MIN        = 1640
TV1_M5         = 100
CAP_GAP        = 6000
TAB_RANGE      = 2000
PAIR_GAP       = 2400
STRAP_M5       = 1000
TM2_VIA        = 900
TM2_VIA_IN     = 1100
TM2_MIN        = 2000
BAND_GAP       = 1500
TAB_REACH      = 1510
TRIM_ROOM      = 4000
REACH          = 500
SPAN_MARGIN    = 1500
SHARE_GAP      = 600
CAP_SLACK      = 20000
RAIL_REACH     = 20000
TAP_GAP        = 1000
NUDGE          = 1000
NUDGES         = 40
REACH_N        = 1000
GAP_N          = 1400
ISLAND_GAP     = 1000


# ------------------------------------------------------------------------------
# islands built from the tables


def terminals(name):
    drain, gate, source, bulk = MOS[name].split()
    return drain, gate, source, bulk


def fingers(name, start="source"):
    """Strips and gates of one device, its fingers alternating from the given side."""
    drain, gate, source, _ = terminals(name)
    count = SIZES[name][2]
    first, second = (source, drain) if start == "source" else (drain, source)
    strips = [first if index % 2 == 0 else second for index in range(count + 1)]
    return strips, [gate] * count


def island(kind, names, rail=None, start="source", far=None, **options):
    """One diffusion holding the named devices side by side, each joined to the last on a shared strip."""
    w, l = SIZES[names[0]][:2]
    strips, gates = [], []
    for name in names:
        assert SIZES[name][:2] == (w, l), f"{name} differs in size from {names[0]}"
        own, own_gates = fingers(name, start)
        if strips and own[-1] in strips[-1:]:
            own.reverse()
        if strips and strips[-1] != own[0] and strips[0] in own[::len(own) - 1]:
            strips.reverse()
            if strips[-1] != own[0]:
                own.reverse()
        if strips:
            assert strips[-1] == own[0], f"{name} shares no strip with its neighbour"
            own = own[1:]
        strips += own
        gates += own_gates
    far_nets = [net for net in dict.fromkeys(gates)][1:]
    assert len(far_nets) <= 1, f"{names}: more than two gate nets"
    far = far or (far_nets[0] if far_nets else None)
    assert not (far and rail), f"{names}: a far gate bar would cross the strips to the rail"
    label = "_".join(name.removeprefix("xm") for name in names)
    options.setdefault("reach", REACH if kind == "p" else REACH_N)
    options.setdefault("gap", ISLAND_GAP if kind == "p" else GAP_N)
    return Island(label, kind, w, l, strips, gates, far=far, rail=rail, **options)


class Narrow(Island):
    """A device narrower than a contact, drawn with diffusion pads at its source and drain."""

    def __init__(self, name, kind, w, l, strips, gates, **options):
        self.channel_w = w
        super().__init__(name, kind, NARROW_PAD, l, strips, gates, **options)
        self.pitch = CONT_SIZE + 2 * NARROW_GATE + l
        self.width = 2 * (ACTIV_CONT + CONT_SIZE // 2) + (len(strips) - 1) * self.pitch
        self.straps = self._straps()

    def finger(self, index):
        left = self.column(index) + CONT_SIZE // 2 + NARROW_GATE
        return left, left + self.l


def draw_narrow(drawing, row, one):
    """Cut the island's diffusion back to a pad at each strip and the channel width between them."""
    x0 = row.positions[one.name]
    y0, y1 = sorted((row.y(0), row.y(one.w)))
    box = ((x0 / 1000, y0 / 1000), ((x0 + one.width) / 1000, y1 / 1000))
    for polygon in drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) == ACTIV and \
                all(abs(a - b) < 1e-6 for corner, other in zip(polygon.bounding_box(), box) for a, b in zip(corner, other)):
            drawing.cell.remove(polygon)
            break
    else:
        raise SystemExit(f"prevga.py: the diffusion of {one.name} was not found")
    for index in range(len(one.strips)):
        cx = x0 + one.column(index)
        drawing.rect(ACTIV, cx - NARROW_PAD // 2, y0, cx + NARROW_PAD // 2, y1)
    middle = (y0 + y1) // 2
    drawing.rect(ACTIV, x0, middle - one.channel_w // 2, x0 + one.width, middle + one.channel_w // 2)


def narrow(kind, name, rail):
    w, l, _ = SIZES[name]
    strips, gates = fingers(name)
    return Narrow(name.removeprefix("xm"), kind, w, l, strips, gates, rail=rail)


def copies(kind, first, second, rail, gap=None):
    """Two devices of four fingers in finger pairs A B B A, a dummy at each end, sources on the rail."""
    w, l, count = SIZES[first]
    assert SIZES[second] == (w, l, count) and count % 4 == 0, f"{first} and {second} must be equal, 4n fingers"
    drains = {"A": terminals(first)[0], "B": terminals(second)[0]}
    gate, source = terminals(first)[1], terminals(first)[2]
    units = "ABBA" * (count // 4)
    strips = [source] + [net for unit in units for net in (source, drains[unit])] + [source, source]
    gates = ["tie"] + [gate for unit in units for _ in range(2)] + ["tie"]
    return Island("copies_" + kind, kind, w, l, strips, gates, rail=rail, gap=gap or (ISLAND_GAP if kind == "p" else GAP_N))


# ------------------------------------------------------------------------------
# rppd blocks
# Strips run along x, stacked toward the rail. A resistor of several segments
# turns at alternate ends, and only its two outer heads reach the channel.
# The resistors named in right start on the right-hand side.


class Resistors:
    def __init__(self, name, names, right=(), gap=1000):
        self.name, self.kind, self.gap = name, "n", gap
        self.names, self.right = names, right
        widths = {RESISTORS[one][0] for one in names}
        lengths = {RESISTORS[one][1] for one in names}
        assert len(widths) == 1 and len(lengths) == 1, f"{name}: segments must be equal"
        self.w, self.l = widths.pop(), lengths.pop()
        self.segments = [(one, index) for one in names for index in range(RESISTORS[one][2])]
        heads = {-1: 0, +1: 0}
        for one in names:
            for side in self.sides(one):
                heads[side] += 1
        self.reach = {side: RES_SLOT * count + RES_REACH if count else 0 for side, count in heads.items()}
        self.width = self.l + 2 * RES_HEAD + self.reach[-1] + self.reach[+1]
        self.strips = []

    def start(self, name, segment):
        """Side, -1 left or +1 right, at which the segment begins along the resistor."""
        direction = -1 if name in self.right else 1
        return -direction if segment % 2 == 0 else direction

    def sides(self, name):
        """Sides of the plus and the minus head."""
        count = RESISTORS[name][2]
        return self.start(name, 0), -self.start(name, count - 1)

    def extent(self):
        return RES_PSD + (len(self.segments) - 1) * RES_PITCH + self.w + RES_PSD

    def draw(self, drawing, row, channels):
        x0 = row.positions[self.name] + RES_HEAD + self.reach[-1]
        x1 = x0 + self.l
        y = row.y
        top = RES_PSD
        bottom = top + (len(self.segments) - 1) * RES_PITCH + self.w
        drawing.rect(SALBLOCK, x0, y(top - RES_SAL), x1, y(bottom + RES_SAL))
        drawing.rect(PSD, x0 - RES_PSD_END, y(top - RES_PSD), x1 + RES_PSD_END, y(bottom + RES_PSD))
        drawing.rect(EXTBLOCK, x0 - RES_PSD_END, y(top - RES_SAL), x1 + RES_PSD_END, y(bottom + RES_SAL))

        heads = []
        for index, (name, segment) in enumerate(self.segments):
            low = top + index * RES_PITCH
            high = low + self.w
            drawing.rect(POLYRES, x0, y(low), x1, y(high))
            drawing.rect(HEATRES, x0, y(low), x1, y(high))
            count = RESISTORS[name][2]
            plus, minus = RES[name].split()
            start = self.start(name, segment)
            for side, edge in ((-1, x0), (+1, x1)):
                drawing.rect(GATPOLY, edge, y(low), edge + side * RES_HEAD, y(high))
                centre = edge + side * 280
                drawing.rect(CONT, centre - CONT_SIZE // 2, y(low + 170), centre + CONT_SIZE // 2, y(low + 330))
                drawing.rect(METAL1, edge + side * 130, y(low + 20), edge + side * 430, y(high - 20))
                net = None
                if segment == 0 and side == start:
                    net = plus
                elif segment == count - 1 and side == -start:
                    net = minus
                if net:
                    reach = self.reach[side]
                    drawing.rect(METAL1, edge + side * 130, y(low + 20), edge + side * (430 + reach), y(high - 20))
                    near, far = sorted((edge + side * 700, edge + side * (430 + reach - 300)))
                    heads.append((net, near, far, y((low + high) // 2)))

            # series turn to the previous segment
            if segment > 0:
                side = start
                edge = x1 if side > 0 else x0
                drawing.rect(METAL1, edge + side * 130, y(low - RES_PITCH + 20), edge + side * 430, y(high - 20))

        # each head of a side gets its own slot, so that the stubs do not run alongside at the least space
        for side in (-1, +1):
            own = sorted((head for head in heads if (head[1] < x0) == (side < 0)), key=lambda head: abs(head[3]))
            for index, (net, near, far, head_y) in enumerate(own):
                slot = near + index * RES_SLOT if side > 0 else far - index * RES_SLOT
                channel = channels.get(net, [row.channel])[0]
                x = drawing.stub(net, METAL1, slot - STUB, slot + STUB, head_y, [channel.y(net)], row.metal)
                channel.reach(net, x)


# ------------------------------------------------------------------------------
# MIM capacitors


def draw_mim(drawing, x0, y0, side):
    """A cap_cmim with its lower left MIM corner at x0, y0, as the kit's cell draws it."""
    drawing.rect(MIM, x0, y0, x0 + side, y0 + side)
    drawing.rect(METAL5, x0 - MIM_M5, y0 - MIM_M5, x0 + side + MIM_M5, y0 + side + MIM_M5)
    count = (side - 2 * MIM_VIA_IN + MIM_VIA_SPACE) // (MIM_VIA + MIM_VIA_SPACE)
    used = count * (MIM_VIA + MIM_VIA_SPACE) - MIM_VIA_SPACE + 2 * MIM_VIA_IN
    offset = (side - used) // 2 // GRID * GRID
    first = MIM_VIA_IN + offset
    for column in range(count):
        for row in range(count):
            x = x0 + first + column * (MIM_VIA + MIM_VIA_SPACE)
            y = y0 + first + row * (MIM_VIA + MIM_VIA_SPACE)
            drawing.rect(VMIM, x, y, x + MIM_VIA, y + MIM_VIA)
    last = first + (count - 1) * (MIM_VIA + MIM_VIA_SPACE) + MIM_VIA
    low, high = first - TM1_VIA, last + TM1_VIA
    drawing.rect(TOPMETAL1, x0 + low, y0 + low, x0 + high, y0 + high)
    return (x0 + low, y0 + low, x0 + high, y0 + high)


def find_drop(drawing, net, channel, low, high):
    """The x in [low, high] where a via stack to the net's bus clears every stub, or None.

    The search starts from the point nearest the bus as drawn so far, to keep the bus short.
    """
    bus_y = channel.y(net)
    span = channel.spans.get(net)
    start = (span[0] + span[1]) // 2 if span else (low + high) // 2
    start = snap(min(max(start, low), high))
    for step in range(0, (high - low) // GRID + 1):
        for x in (start - step * GRID, start + step * GRID):
            if not low <= x <= high:
                continue
            box = (x, PAD // 2, bus_y - PAD // 2, bus_y + PAD // 2)
            if drawing.clear(net, METAL3, *box) and drawing.clear(net, METAL4, *box):
                return x
    return None


def drop(drawing, net, channel, x):
    """A via stack from Metal5 to the net's bus at x."""
    bus_y = channel.y(net)
    for layer in (VIA2, VIA3, VIA4):
        drawing.square(layer, x, bus_y, VIA)
    for layer in (METAL3, METAL4):
        drawing.square(layer, x, bus_y, PAD)
        drawing.stubs.append((net, layer, x, PAD // 2, bus_y - PAD // 2, bus_y + PAD // 2))
    channel.reach(net, x)
    return x, bus_y


def place_bypass(drawing, channel, left, base):
    """xcn and xcp side by side above the PMOS rail, over bare substrate.

    Each bottom plate reaches its bus by a Metal5 strap. Top plates on one net
    are joined on TopMetal2, because TopMetal1 may not cross the gap between
    two MIMs (MIM.e), and reach their bus by one TopMetal1 strap. Over the
    channel the plates picked up three times the capacitance that they do over
    the substrate, which slowed the copy gates.
    """
    names = ("xcn", "xcp")
    sides = [CAPACITORS[name] for name in names]
    starts = (snap(left), snap(left) + sides[0] + PAIR_GAP)

    # bottom plates
    plates, straps = [], []
    for name, start, side in zip(names, starts, sides):
        bottom_net = CAPS[name].split()[1]
        x = find_drop(drawing, bottom_net, channel, start + STRAP_M5, start + side - STRAP_M5)
        if x is None:
            raise SystemExit(f"prevga.py: no room for the strap of {name}")
        plates.append(draw_mim(drawing, start, base, side))
        bus_x, bus_y = drop(drawing, bottom_net, channel, x)
        drawing.rect(METAL5, x - STRAP_M5 // 2, bus_y - PAD // 2, x + STRAP_M5 // 2, base - MIM_M5)
        straps.append(x)

    # top plates, led down from the first plate on each net
    clearance = STRAP_M5 // 2 + 600 + (TM1_VIA + 2 * TV1_M5 + 200) // 2
    tops = [CAPS[name].split()[0] for name in names]
    for index, top_net in enumerate(tops):
        if top_net in tops[:index]:
            continue
        x = None
        for candidate in range(starts[index] + TM1_MIN, starts[index] + sides[index] - TM1_MIN, GRID * 20):
            if abs(candidate - straps[index]) >= clearance and \
                    find_drop(drawing, top_net, channel, candidate, candidate) is not None:
                x = candidate
                break
        if x is None:
            raise SystemExit(f"prevga.py: no room for the top plate strap of {names[index]}")
        via_x, via_y = drop(drawing, top_net, channel, x)
        drawing.square(TOPVIA1, via_x, via_y, TM1_VIA)
        drawing.square(METAL5, via_x, via_y, TM1_VIA + 2 * TV1_M5 + 200)
        drawing.rect(TOPMETAL1, via_x - TM1_MIN // 2, via_y - TM1_MIN // 2, via_x + TM1_MIN // 2,
                     plates[index][1] + TM1_MIN)

    # TopMetal2 bridge between neighbours on one net
    for one, other in zip(range(len(names) - 1), range(1, len(names))):
        if tops[one] != tops[other]:
            continue
        first, second = plates[one], plates[other]
        bridge_y = (max(first[1], second[1]) + min(first[3], second[3])) // 2
        for x in (first[2] - TM2_VIA_IN, second[0] + TM2_VIA_IN):
            drawing.square(TOPVIA2, x, bridge_y, TM2_VIA)
        drawing.rect(TOPMETAL2, first[2] - 2 * TM2_VIA_IN, bridge_y - TM2_MIN // 2, second[0] + 2 * TM2_VIA_IN,
                     bridge_y + TM2_MIN // 2)
    return starts[1] + sides[1] + CAP_GAP


def place_caps(drawing, channel, order, left):
    """Caps in one line over the channel from x = left, each centred on the bus of its bottom plate.

    The top plate leaves on a TopMetal1 tab to the right, which turns to the bus of its own net.
    """
    x = snap(left)
    for name in order:
        side = CAPACITORS[name]
        top_net, bottom_net = CAPS[name].split()
        top_y, bottom_y = channel.y(top_net), channel.y(bottom_net)
        y0 = snap(bottom_y - side // 2)

        # move right until both via stacks find room
        for _ in range(100):
            bottom_x = find_drop(drawing, bottom_net, channel, x + 200, x + side - 200)
            top_x = find_drop(drawing, top_net, channel, x + side + MIM_M5 + TAB_REACH,
                              x + side + MIM_M5 + TAB_REACH + TAB_RANGE)
            if bottom_x is not None and top_x is not None:
                break
            x += 1000
        else:
            raise SystemExit(f"prevga.py: no room for the via stacks of {name}")
        plate = draw_mim(drawing, x, y0, side)
        drop(drawing, bottom_net, channel, bottom_x)
        via_x, via_y = drop(drawing, top_net, channel, top_x)
        drawing.square(TOPVIA1, via_x, via_y, TM1_VIA)
        drawing.square(METAL5, via_x, via_y, TM1_VIA + 2 * TV1_M5 + 200)
        tab_y = min(max(via_y, plate[1] + TM1_MIN // 2), plate[3] - TM1_MIN // 2)
        drawing.rect(TOPMETAL1, plate[2] - TM1_MIN, tab_y - TM1_MIN // 2, via_x + TM1_MIN // 2, tab_y + TM1_MIN // 2)
        drawing.rect(TOPMETAL1, via_x - TM1_MIN // 2, min(tab_y, via_y) - TM1_MIN // 2,
                     via_x + TM1_MIN // 2, max(tab_y, via_y) + TM1_MIN // 2)
        x += side + CAP_GAP + 800
    return x


# ------------------------------------------------------------------------------
# channel with shared tracks


class Shared(Channel):
    """A channel whose tracks hold several nets where their buses cannot meet.

    Spans are estimated before any stub is placed. Each net in the order given
    takes the first track from the top whose nets it clears, so the PMOS
    row's nets stay on top and the NMOS row's at the bottom. A guarded net has
    an empty track below it.
    """

    def __init__(self, name, nets, spans, guarded=()):
        super().__init__(name, nets)
        self.track, used = {}, []
        for net in nets:
            low, high = spans[net]
            for index, taken in enumerate(used):
                if taken is not None and all(high + SHARE_GAP <= left or low - SHARE_GAP >= right for left, right in taken):
                    taken.append((low, high))
                    self.track[net] = index
                    break
            else:
                self.track[net] = len(used)
                used.append([(low, high)])
                if net in guarded:
                    used.append(None)
        self.count = len(used)

    def height(self):
        return 2 * CHANNEL_MARGIN + (self.count - 1) * BUS_PITCH + BUS

    def y(self, net):
        if net not in self.track:
            raise SystemExit(f"prevga.py: net {net} has no bus in channel {self.name}")
        return self.top - CHANNEL_MARGIN - BUS // 2 - self.track[net] * BUS_PITCH

    def draw(self, drawing, pins):
        for net in self.nets:
            for other in self.nets:
                if other <= net or self.track[other] != self.track[net]:
                    continue
                (low, high), (left, right) = self.spans[net], self.spans[other]
                if not (high + STRAP_MIN + SPACE < left or right + STRAP_MIN + SPACE < low):
                    raise SystemExit(f"prevga.py: the buses of {net} and {other} meet on one track")
        super().draw(drawing, pins)


class Local(Channel):
    """One Metal2 track between the PMOS row's gate bars and its well ties.

    Nets with their terminals in the PMOS row run here, off the main channel,
    so that their stubs are a few um long. They share the track and must not
    meet on it.
    """

    def __init__(self, name, nets, y):
        super().__init__(name, nets)
        self.track_y = y

    def y(self, net):
        if net not in self.nets:
            raise SystemExit(f"prevga.py: net {net} has no local track")
        return self.track_y

    def draw(self, drawing, pins):
        for net in self.nets:
            for other in self.nets:
                if other <= net:
                    continue
                (low, high), (left, right) = self.spans[net], self.spans[other]
                if not (high + 2 * 145 + SPACE <= left or right + 2 * 145 + SPACE <= low):
                    raise SystemExit(f"prevga.py: the local buses of {net} and {other} meet")
        super().draw(drawing, pins)


# ------------------------------------------------------------------------------
# floorplan
# Each row lists its wells (PMOS) or its one substrate group (NMOS) from left
# to right. Every device on x stands in the PMOS row at the left end, the
# NMOS ones in a group of their own between the wells, so that x stays off
# the long stubs of the NMOS row. The battery sinks and xmrp stand in the
# PMOS row for the same reason. Then come the follower, the batteries, the
# copies with room for trim fingers on their right, the servos, and the copy
# reference. Each replica stands beside the device it tracks.


def build():
    p, n = "p", "n"
    row_p_groups = [
        ("vdd", [island(p, ["xmcs"], rail="vdd"), island(p, ["xmqu"], rail="vdd")]),
        ("vss", [
            island(n, ["xmqs"]),
            island(n, ["xmqc"]),
            island(n, ["xr1a", "xr1b"]),
            island(n, ["xmxs"]),
        ]),
        ("in", [island(p, ["xmcg"])]),
        ("s", [island(p, ["xmf"])]),
        ("sr", [island(p, ["xmfr"])]),
        ("vdd", [
            island(p, ["xmfs"], rail="vdd"),
            island(p, ["xmfsr"], rail="vdd"),
            island(p, ["xmsoff"], rail="vdd"),
            island(p, ["xmsroff"], rail="vdd"),
        ]),
        ("", [Resistors("batteries", ["xrnr", "xrn", "xrp", "xrpr"])]),
        ("vss", [
            island(n, ["xmsnr"]),
            island(n, ["xmsn"]),
            island(n, ["xmsp"]),
            island(n, ["xmspr"]),
        ]),
        ("vdd", [
            copies(p, "xmpa", "xmpb", rail="vdd"),
            island(p, ["xmpu", "xmpur"], rail="vdd", gap=TRIM_ROOM),
            island(p, ["xmpr"], rail="vdd"),
            island(p, ["xmstp"], rail="vdd"),
            island(p, ["xmrn"], rail="vdd"),
            island(p, ["xmstn"], rail="vdd"),
        ]),
        ("stp", [island(p, ["xmsbp", "xmsap"])]),
        ("vss", [island(n, ["xmrp"])]),
        ("", [Resistors("loads", ["xrrp", "xrrn"])]),
        ("stn", [island(p, ["xmsbn", "xmsan"])]),
        ("vdd", [
            island(p, ["xmib"], rail="vdd"),
            island(p, ["xmpoff"], rail="vdd"),
            island(p, ["xmvr"], rail="vdd"),
            island(p, ["xmvoff"], rail="vdd"),
            island(p, ["xmtc", "xmtp"], rail="vdd"),
            narrow(p, "xmtb", rail="vdd"),
            island(p, ["xmnrf"], rail="vdd"),
            island(p, ["xmtpof"], rail="vdd"),
            island(p, ["xmtgb"], rail="vdd"),
            island(p, ["xmei_p"], rail="vdd"),
            island(p, ["xmek_p"], rail="vdd"),
        ]),
    ]

    row_n_items = [
        island(n, ["xmfsw", "xmfrsw"], rail="vss"),
        island(n, ["xmvsw"], rail="vss"),
        copies(n, "xmna", "xmnb", rail="vss"),
        island(n, ["xmnr"], rail="vss", gap=TRIM_ROOM),
        island(n, ["xmslp", "xmsop"], rail="vss"),
        island(n, ["xmsln", "xmson"], rail="vss"),
        island(n, ["xmoffn", "xmoffp"], rail="vss"),
        island(n, ["xmts"], rail="vss"),
        island(n, ["xmtf"], start="drain"),
        island(n, ["xmtr"], rail="vss"),
        island(n, ["xmtgof", "xmtsof"], rail="vss"),
        island(n, ["xmtdof", "xmndof"], rail="vss"),
        island(n, ["xmtg"], rail="vss"),
        island(n, ["xmnd"], rail="vss"),
        island(n, ["xmtgd"], rail="vss"),
        island(n, ["xmek_n"], rail="vss"),
        island(n, ["xmei_n"], rail="vss"),
        Resistors("xrtg", ["xrtg"]),
        Resistors("xrcg", ["xrcg"]),
    ]
    return row_p_groups, row_n_items


def nets_of(item):
    if isinstance(item, Resistors):
        return [net for name in item.names for net in RES[name].split()]
    return [net for net in item.strips if net != item.rail] + [net for net in item.gates if net != "tie"]


def channel_order(row_p_groups, row_n_items):
    """Nets of the PMOS row on top, of the NMOS row at the bottom, and the shared ones between."""
    upper, lower = {}, {}
    for bulk, islands in row_p_groups:
        if bulk not in ("vdd", "vss", ""):
            upper[bulk] = upper.get(bulk, 0) + 1
        for one in islands:
            for net in nets_of(one):
                upper[net] = upper.get(net, 0) + 1
    for one in row_n_items:
        for net in nets_of(one):
            lower[net] = lower.get(net, 0) + 1
    for name in CAPS:
        for net in CAPS[name].split():
            upper.setdefault(net, 0)
    upper.setdefault("vdd", 1)
    lower.setdefault("vss", 1)
    nets = (set(upper) | set(lower)) - (set(LOCAL) - set(JOINED))
    return sorted(nets, key=lambda net: (FIRST.index(net) if net in FIRST else len(FIRST), lower.get(net, 0) / (upper.get(net, 0) + lower.get(net, 0) + 1e-9),
                                         net))


def spans(row_p, row_p_groups, row_n):
    """Estimated bus span of every net, from the islands that hold it."""
    found = {}

    def add(net, low, high):
        left, right = found.get(net, (low, high))
        found[net] = min(left, low), max(right, high)

    for row in (row_p, row_n):
        for one in row.islands:
            x = row.positions[one.name]
            for net in nets_of(one):
                add(net, x - SPAN_MARGIN, x + one.width + SPAN_MARGIN)
    for bulk, islands in row_p_groups:
        if bulk not in ("vdd", "vss", ""):
            add(bulk, min(row_p.positions[one.name] for one in islands) - SPAN_MARGIN,
                max(row_p.positions[one.name] + one.width for one in islands) + SPAN_MARGIN)
    return found


class Placed(Row):
    """A row whose islands may be pushed right to stand under a named island of another row."""

    def align(self, name, x):
        shift = x - self.positions[name]
        if shift <= 0:
            return
        found = False
        for one in self.islands:
            found = found or one.name == name
            if found:
                self.positions[one.name] += shift
        self.width = self.right() - self.left()


class Blocked(Exception):
    """A terminal found no room for its stub; the island is moved right and the cell drawn again."""

    def __init__(self, row, island, message):
        super().__init__(message)
        self.row, self.island = row, island


def draw(drawing, nudges):
    # placement, copies above one another
    row_p_groups, row_n_items = build()
    row_p = Placed("pmos", +1, None, row_p_groups)
    row_n = Placed("nmos", -1, None, [("", row_n_items)], metal=METAL4)
    row_n.align("fsw_frsw", row_p.positions["f"])
    row_p.align("copies_p", row_n.positions["copies_n"])
    row_n.align("copies_n", row_p.positions["copies_p"])
    for row in (row_p, row_n):
        for one in row.islands:
            if (row.name, one.name) in nudges:
                row.align(one.name, row.positions[one.name] + nudges[row.name, one.name])
    upper = {one.name: one for one in row_p.islands}

    # channel, with the spans that the capacitors and rail links will add
    known = spans(row_p, row_p_groups, row_n)
    middle = row_p.positions["batteries"] + upper["batteries"].width // 2
    pair = middle - CAPACITORS["xcn"] - PAIR_GAP // 2
    end = pair + CAPACITORS["xcn"] + PAIR_GAP + CAPACITORS["xcp"] + CAP_GAP
    rest = ["xccn", "xckn", "xccp", "xckp", "xckib", "xctk"]
    regions = {"xcn": (pair, end), "xcp": (pair, end)}
    regions.update({name: (end, end + sum(CAPACITORS[one] + CAP_GAP + 800 for one in rest) + CAP_SLACK) for name in rest})
    for name, (low, high) in regions.items():
        for net in CAPS[name].split():
            left, right = known.get(net, (low, high))
            known[net] = min(left, low), max(right, high)
    tg = row_p.right() - RAIL_REACH
    for net, (low, high) in (("vdd", (tg, tg + RAIL_REACH)), ("vss", (pair, pair + RAIL_REACH))):
        left, right = known.get(net, (low, high))
        known[net] = min(left, low), max(right, high)
    channel = Shared("middle", channel_order(row_p_groups, row_n_items), known, guarded={"s", "gp", "gpr"})
    row_p.channel = row_n.channel = channel

    # local track under the gate bars of the PMOS row
    local = Local("local", list(LOCAL), -(BAR_GAP + BAR // 2 + PAD // 2 + SPACE + BUS // 2))
    routes = {net: [local] for net in LOCAL}
    for one in row_p.islands:
        one.channels = routes
    upper["pr"].channels = {"rp": [local]}
    upper["pu_pur"].channels = {"gpr": [local, channel]}

    # stacking
    row_p.base = 0
    channel.top = -(BAR_GAP + BAR + TAP_GAP + TAP + NWELL_TAP_OVER)
    row_n.base = channel.top - channel.height() - (BAR_GAP + BAR + PAD // 2 + 400)
    drawing.pinned = set()

    # devices
    for row in (row_p, row_n):
        for one in row.islands:
            try:
                if isinstance(one, Resistors):
                    one.draw(drawing, row, routes if row is row_p else {})
                else:
                    draw_island(drawing, row, one)
            except SystemExit as error:
                raise Blocked(row.name, one.name, str(error))
            if isinstance(one, Narrow):
                draw_narrow(drawing, row, one)

    # wells, pSD, and the taps of wells that are not on vdd
    vdd_wells = []
    rail = row_p.rail_local
    for bulk, islands in row_p_groups:
        if not bulk:
            continue
        low = min(row_p.positions[one.name] for one in islands)
        high = max(row_p.positions[one.name] + one.width for one in islands)
        top_w = max(one.w for one in islands)
        tap_top = -(BAR_GAP + BAR + TAP_GAP)
        tap_bottom = tap_top - TAP
        if bulk == "vss":
            # substrate tie for the NMOS devices in the PMOS row, which stand far from the NMOS rail
            drawing.rect(ACTIV, low, tap_bottom, high, tap_top)
            drawing.rect(PSD, low - 100, tap_bottom - 100, high + 100, tap_top + 100)
            drawing.contacts(low + ACTIV_CONT, tap_bottom + ACTIV_CONT, high - ACTIV_CONT, tap_top - ACTIV_CONT)
            drawing.rect(METAL1, low, tap_bottom + 20, high, tap_top - 20)
            x = drawing.stub("vss", METAL1, low + 200, high - 200, (tap_top + tap_bottom) // 2, [channel.y("vss")])
            channel.reach("vss", x)
            continue
        drawing.rect(PSD, low - PSD_OVER, -PSD_OVER, high + PSD_OVER, top_w + PSD_OVER)
        if bulk == "vdd":
            vdd_wells.append((low, high))
            drawing.rect(NWELL, low - NWELL_OVER, -NWELL_OVER, high + NWELL_OVER,
                         rail + RAIL // 2 + TAP // 2 + NWELL_TAP_OVER)
            continue
        drawing.rect(ACTIV, low, tap_bottom, high, tap_top)
        drawing.contacts(low + ACTIV_CONT, tap_bottom + ACTIV_CONT, high - ACTIV_CONT, tap_top - ACTIV_CONT)
        drawing.rect(METAL1, low, tap_bottom + 20, high, tap_top - 20)
        drawing.rect(NWELL, low - NWELL_OVER, tap_bottom - NWELL_TAP_OVER, high + NWELL_OVER, top_w + NWELL_OVER)
        x = drawing.stub(bulk, METAL1, low + 200, high - 200, (tap_top + tap_bottom) // 2, [channel.y(bulk)])
        channel.reach(bulk, x)

    # supply rails and their buses
    vdd_box = draw_rail(drawing, row_p, [(low + 100, high - 100) for low, high in vdd_wells])
    vss_box = draw_rail(drawing, row_n, None)
    x = drawing.stub("vdd", METAL1, tg, tg + RAIL_REACH, (vdd_box[1] + vdd_box[3]) // 2, [channel.y("vdd")])
    channel.reach("vdd", x)
    x = drawing.stub("vss", METAL1, pair, pair + RAIL_REACH, (vss_box[1] + vss_box[3]) // 2,
                     [channel.y("vss")], METAL4)
    channel.reach("vss", x)

    # capacitors, the bypass pair above the batteries and the rest over the channel
    base = snap(vdd_box[3] + NWELL_TAP_OVER + BAND_GAP + MIM_M5)
    end = place_bypass(drawing, channel, pair, base)
    place_caps(drawing, channel, rest, end)

    # buses and pins
    local.draw(drawing, PINS)
    channel.draw(drawing, PINS)
    drawing.label(METAL1P, METAL1L, "vdd", vdd_box[0], vdd_box[1], vdd_box[0] + 1000, vdd_box[3])
    drawing.label(METAL1P, METAL1L, "vss", vss_box[0], vss_box[1], vss_box[0] + 1000, vss_box[3])
    missing = [net for net in PINS if net not in drawing.pinned and net not in ("vdd", "vss")]
    if missing:
        raise SystemExit(f"prevga.py: ports without a pin: {', '.join(missing)}")

    # cell boundary
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return (x1 - x0) * (y1 - y0), x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout/prevga.gds", help="GDS file to write")
    args = parser.parse_args()

    out = Path(args.out)
    if out.suffix.lower() != ".gds":
        raise SystemExit(f"prevga.py: the output {out} must end in .gds")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SystemExit(f"prevga.py: cannot make the folder {out.parent}: {error.strerror}")

    # an island whose stub is blocked moves right by one step, and the cell is drawn again
    nudges = {}
    for _ in range(NUDGES):
        drawing = Drawing()
        drawing.cell = gdstk.Cell("prevga")
        try:
            area, width, height = draw(drawing, nudges)
            break
        except Blocked as error:
            blocked = error
            key = blocked.row, blocked.island
            nudges[key] = nudges.get(key, 0) + NUDGE
    else:
        raise SystemExit(f"prevga.py: {blocked}")
    library = gdstk.Library("duilex", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    try:
        library.write_gds(str(out))
    except OSError as error:
        raise SystemExit(f"prevga.py: cannot write {out}: {error}")
    print(f"prevga area_um2 = {area:.1f} ({width:.2f} um x {height:.2f} um), {out}")


if __name__ == "__main__":
    sys.exit(main())
