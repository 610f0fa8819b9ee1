import os
from contextlib import contextmanager

import klayout.db as db

OUTPUT = os.environ.get("ACL_WINDOW_GDS", "build/layout/acl_window.gds")

# DEVICE SIZES
UNIT = dict(w=2.0, l=1.65)                              # rppd unit of Rrep and the ladder
STRING_UNITS, LADDER_UNITS, LOWER_TAP = 20, 23, 17         # twelve strings, one a string column
PAIR = dict(w=32.0, l=1.0, ng=8)                        # four fingers of each side for every letter of ABBA
AMP_CASCODE = dict(w=8.0, l=0.3, ng=2)
LOAD = dict(w=2.0, l=30.0)
HOLD = dict(w=14.0, l=14.0)
AMP_TAIL = dict(w=36.0, l=2.0, ng=36, rows=2)
CMP_TAIL = dict(w=2.0, l=0.13, ng=2)                    # two fingers, so its drain sits on the axis
CMP_PAIR = dict(w=8.0, l=0.5, ng=2)
LATCH = dict(w=4.0, l=0.5, ng=1)                        # latch nMOS and pMOS
PRECHARGE = dict(w=1.0, l=0.13, ng=1)
INVERTER = (0.6, 0.3)                                   # set and reset inverters, nMOS and pMOS width
NOR = (0.5, 1.0)
OUTPUT_NOR = (0.5, 2.0)                                 # upper edge's output gate, nMOS and pMOS width
OUTPUT_NAND = (1.0, 1.0)                                # lower edge's output gate
BIAS_SENSE = dict(w=8.0, l=2.0, ng=8)
BIAS_PULLUP = dict(w=0.5, l=10.0, ng=1)
PRESENT = (0.5, 1.0)                                    # inverter from absent to present

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("acl_window")

LAYER_NUMBERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "via1": (19, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
}
LAYER = {name: layout.layer(*number) for name, number in LAYER_NUMBERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIA_BELOW = {"m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4"}

# Each edge is drawn in its own frame, the lower edge mirrored, so every helper below takes local
# coordinates and maps them through FRAME.
FRAME = [db.DCplxTrans()]


@contextmanager
def frame(trans):
    FRAME.append(FRAME[-1] * trans)
    try:
        yield
    finally:
        FRAME.pop()


def mirror_about(x):
    return db.DCplxTrans(1.0, 180.0, True, db.DVector(2 * x, 0))


def shift(x, y):
    return db.DCplxTrans(db.DVector(x, y))


def to_global(x, y):
    point = FRAME[-1] * db.DPoint(x, y)
    return point.x, point.y


def to_local(x, y):
    point = FRAME[-1].inverted() * db.DPoint(x, y)
    return point.x, point.y


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    shape = FRAME[-1] * db.DBox(x1, y1, x2, y2)
    top.shapes(LAYER[layer]).insert(db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right),
                                            snap(shape.top)))


def um(value):
    return "%gu" % value


def pcell(kind, x, y, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    trans = FRAME[-1] * shift(x, y)
    trans = db.DCplxTrans(1.0, trans.angle, trans.is_mirror(), db.DVector(snap(trans.disp.x), snap(trans.disp.y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


# VIAS
def via_array(cut, x1, y1, x2, y2, size=0.19, space=0.22):
    # cuts centred in the box, so any box of at least the cut size plus 0.1 keeps 0.05 of enclosure
    pitch = size + space
    nx = max(1, int((x2 - x1 - size - 0.1) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size - 0.1) / pitch + 1e-6) + 1)
    if nx > 3 and ny > 3:
        # arrays of more than three rows and columns need the wider space (V2.b1)
        pitch = size + max(space, 0.29)
        nx = max(1, int((x2 - x1 - size - 0.1) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size - 0.1) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


VIA_COUNT = {}


def via(lower, upper, x1, y1, x2, y2, count=None):
    """Vias and metal from metal `lower` to metal `upper` over the box; a box thinner than a cut grows.

    With count, the cuts of each level are added to VIA_COUNT[count] for the wiring resistance."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if x2 - x1 < 0.29:
        x1, x2 = (x1 + x2) / 2 - 0.145, (x1 + x2) / 2 + 0.145
    if y2 - y1 < 0.29:
        y1, y2 = (y1 + y2) / 2 - 0.145, (y1 + y2) / 2 + 0.145
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first + 1, last + 1):
        cut = VIA_BELOW[METALS[index]]
        cuts = via_array(cut, x1, y1, x2, y2)
        if count:
            VIA_COUNT.setdefault(count, {}).setdefault(cut, []).append(cuts)


def via_point(lower, upper, x, y, half=0.15):
    via(lower, upper, x - half, y - half, x + half, y + half)


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def label(net, layer, x, y, half=0.15):
    box(layer + "pin", x - half, y - half, x + half, y + half)
    gx, gy = to_global(x, y)
    top.shapes(LAYER[layer + "pin"]).insert(db.DText(net, db.DTrans(db.DVector(snap(gx), snap(gy)))))


# TRANSISTOR ROWS
class Mos:
    """A PCell row of fingers with its gate straps, drain bars and source bar drawn around it.

    Local coordinates put the active area at y = 0 to wf, the gate straps above it and the source bar below.
    """

    def __init__(self, kind, wf, l, ng, x, y):
        self.kind, self.wf, self.l, self.ng = kind, wf, l, ng
        self.x, self.y = x, y
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        cell = pcell(kind, x, y, {"w": um(round(wf * ng, 4)), "l": um(l), "ng": str(ng)})

        # every strap below assumes the PCell's finger pitch, so a change in the kit stops the build here
        active = cell.dbbox_per_layer(LAYER["activ"])
        assert abs(active.width() - self.width) < 0.001 and abs(active.height() - wf) < 0.001, (kind, wf, l, ng)

    def gy(self, ly):
        return self.y + ly

    def gx(self, lx):
        return self.x + lx

    def lbox(self, layer, x1, y1, x2, y2):
        box(layer, self.gx(x1), self.gy(y1), self.gx(x2), self.gy(y2))

    def lvia(self, lower, upper, x1, y1, x2, y2):
        ya, yb = sorted((self.gy(y1), self.gy(y2)))
        via(lower, upper, self.gx(x1), ya, self.gx(x2), yb)

    def strip_x(self, index):
        return 0.15 + index * self.pitch

    def finger_x(self, index):
        return 0.34 + index * self.pitch + self.l / 2

    # gate straps: poly bar, contacts, Metal1 and Metal2 over a run of fingers
    def gate(self, first, last, metal2=True):
        wf = self.wf
        x1 = self.finger_x(first) - self.l / 2 - 0.1
        x2 = self.finger_x(last) + self.l / 2 + 0.1
        self.lbox("poly", x1, wf + 0.18, x2, wf + 0.48)
        for index in range(first, last + 1):
            xc = self.finger_x(index)
            step = 0.34
            count = max(1, int((self.l - 0.16) / step) + 1) if self.l > 0.5 else 1
            start = xc - (count - 1) * step / 2
            for k in range(count):
                cx = start + k * step
                self.lbox("cont", cx - 0.08, wf + 0.25, cx + 0.08, wf + 0.41)
        self.lbox("m1", x1, wf + 0.20, x2, wf + 0.46)
        if not metal2:
            return None
        for index in range(first, last + 1):
            xc = self.finger_x(index)
            self.lvia("m1", "m2", xc - 0.095, wf + 0.235, xc + 0.095, wf + 0.425)
        m2x1 = self.finger_x(first) - 0.145
        m2x2 = self.finger_x(last) + 0.145
        self.lbox("m2", m2x1, wf + 0.185, m2x2, wf + 0.475)
        return self.bar(m2x1, wf + 0.185, m2x2, wf + 0.475)

    # dummy finger at a row end: its gate strap is tied to the outer strip, which is on the source bar
    def dummy_gate(self, finger, strip):
        self.gate(finger, finger, metal2=False)
        xs = self.strip_x(strip)
        xf = self.finger_x(finger)
        self.lbox("m1", xs - 0.08, 0, xs + 0.08, self.wf + 0.46)
        self.lbox("m1", min(xs, xf) - 0.08, self.wf + 0.20, max(xs, xf) + 0.08, self.wf + 0.46)

    # Metal2 bar over the active area, on the listed strips
    def drain(self, strips, yc=None, height=0.29):
        yc = self.wf / 2 if yc is None else yc
        y1, y2 = yc - height / 2, yc + height / 2
        # a lone pad of under 0.5 um is widened to the Metal1 area rule (M1.d)
        half = 0.175 if len(strips) == 1 and height < 0.5 else 0.145
        for index in strips:
            xs = self.strip_x(index)
            self.lbox("m1", xs - half, y1, xs + half, y2)
            self.lvia("m1", "m2", xs - 0.145, y1, xs + 0.145, y2)
        xa = self.strip_x(min(strips)) - 0.145
        xb = self.strip_x(max(strips)) + 0.145
        if len(strips) == 1 and height < 0.5:
            # a lone pad grows across the strip to the Metal2 area rule (M2.d)
            xa, xb = xa - 0.115, xb + 0.115
        self.lbox("m2", xa, y1, xb, y2)
        return self.bar(xa, y1, xb, y2)

    # source strips run south under the row to a Metal2 bar
    def source(self, strips, height=0.6, gap=0.35):
        y1, y2 = -gap - height, -gap
        for index in strips:
            xs = self.strip_x(index)
            self.lbox("m1", xs - 0.08, y2, xs + 0.08, 0)
            self.lbox("m1", xs - 0.145, y1, xs + 0.145, y2)
            self.lvia("m1", "m2", xs - 0.145, y1, xs + 0.145, y2)
        xa = self.strip_x(min(strips)) - 0.145
        xb = self.strip_x(max(strips)) + 0.145
        self.lbox("m2", xa, y1, xb, y2)
        return self.bar(xa, y1, xb, y2)

    def bar(self, x1, y1, x2, y2):
        ya, yb = sorted((self.gy(y1), self.gy(y2)))
        return Bar(self.gx(x1), ya, self.gx(x2), yb)

    def even(self):
        return list(range(0, self.ng + 1, 2))

    def odd(self):
        return list(range(1, self.ng + 1, 2))


class Bar:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2

    @property
    def yc(self):
        return (self.y1 + self.y2) / 2

    @property
    def xc(self):
        return (self.x1 + self.x2) / 2


# CHANNELS AND SPINES
# Every net that leaves a device row runs on its own Metal4 track in the channel above the row, and
# tracks of one net in different channels meet on a Metal5 spine. A channel keeps its tracks and its
# reach in global coordinates, so the mirrored halves of a comparator share its tracks. A pair of nets
# given as a tuple shares one track y, each on its own side of the comparator's axis.
class Channel:
    def __init__(self, y, nets, pitch=1.0, width=0.5):
        self.tracks = {}
        self.width = {}
        cursor = to_global(0, y)[1]
        for entry in nets:
            names = entry if isinstance(entry, tuple) else (entry,)
            track_width = 1.6 if entry in ("vss", "vdd") else width
            for net in names:
                self.tracks[net] = cursor + track_width / 2
                self.width[net] = track_width
            cursor += track_width + (pitch - width)
        self.top = to_local(0, cursor)[1]
        self.reach = {net: [] for net in self.tracks}

    def y(self, net):
        return to_local(0, self.tracks[net])[1]

    def touch(self, net, x):
        self.reach[net].append(to_global(x, 0)[0])

    def draw(self):
        with frame(FRAME[-1].inverted()):
            for net, points in self.reach.items():
                if points:
                    hwire("m4", min(points) - 0.4, max(points) + 0.4, self.tracks[net], self.width[net])


def drop(channel, net, bar, x, width=0.3):
    """Metal3 from a device's Metal2 bar to its track."""
    y_track = channel.y(net)
    y_bar = bar.yc
    vwire("m3", x, min(y_bar, y_track) - 0.15, max(y_bar, y_track) + 0.15, width)
    via_point("m2", "m3", x, y_bar)
    via("m3", "m4", x - width / 2, y_track - 0.15, x + width / 2, y_track + 0.15)
    channel.touch(net, x)


def spine(net, x, channels, width=0.5, down_to=None):
    """Metal5 over the net's tracks; down_to extends it to a rail's y."""
    ys = []
    for channel in channels:
        y = channel.y(net)
        channel.touch(net, x)
        track_width = channel.width[net]
        via("m4", "m5", x - width / 2, y - track_width / 2, x + width / 2, y + track_width / 2)
        ys.append(y)
    if down_to is not None:
        ys.append(down_to)
    vwire("m5", x, min(ys) - 0.3, max(ys) + 0.3, width)


# SUBSTRATE AND WELL TIES
def tap(kind, x1, y1, x2, metal2=True):
    """A ptap1 or ntap1 strip from x1 to x2 with its Metal1 and a Metal2 bar over it."""
    height = 0.78 if kind == "ptap1" else 1.0
    pcell(kind, x1, y1, {"w": um(x2 - x1), "l": um(height)})
    if metal2:
        via("m1", "m2", x1 + 0.2, y1 + 0.14, x2 - 0.2, y1 + height - 0.14)
    return Bar(x1 + 0.2, y1 + 0.14, x2 - 0.2, y1 + height - 0.14)


# RESISTORS AND CAPACITORS
class Resistor:
    """Poly resistor standing on its south contact; terminals are Metal1 bars at both ends."""

    def __init__(self, kind, w, l, x, y):
        self.x, self.y, self.w, self.l = x, y, w, l
        pcell(kind, x, y, {"w": um(w), "l": um(l), "b": "0"})
        self.south = Bar(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        self.north = Bar(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


def terminal_m2(bar, reach=0.0):
    """Via from a resistor terminal to Metal2, with a Metal2 stub reaching east (at least to the M2.d area)."""
    via("m1", "m2", bar.x1, bar.y1, bar.x2, bar.y2)
    reach = max(reach, 0.3)
    box("m2", bar.x1, bar.y1, bar.x2 + reach, bar.y2)
    return Bar(bar.x1, bar.y1, bar.x2 + reach, bar.y2)


def mim(w, l, x, y):
    """cap_cmim with its Metal5 bottom plate at x, y (lower left of the MIM)."""
    pcell("cmim", x, y, {"w": um(w), "l": um(l)})
    return Bar(x, y, x + w, y + l)


def mim_top_tap(cap, x, y_island, island=2.2):
    """TopMetal1 from the top plate south to a TopVia1 on a Metal5 island centred at x, y_island."""
    half = island / 2
    box("tm1", x - 1.0, y_island - 1.0, x + 1.0, cap.y1 + 2.0)
    box("m5", x - half, y_island - half, x + half, y_island + half)
    box("topvia1", x - 0.21, y_island - 0.21, x + 0.21, y_island + 0.21)


# SMALL DEVICES
def mos_width(size):
    return size["ng"] * (size["l"] + 0.38) + 0.3


def extend(bar, x):
    """Metal2 from a bar out to x, at the bar's height; returns the reach point."""
    box("m2", min(x - 0.15, bar.x1), bar.y1, max(x + 0.15, bar.x2), bar.y2)
    return Bar(x - 0.15, bar.y1, x + 0.15, bar.y2)


def device(kind, size, x, y, channel, gate, drain, source, tie=False, drop_source=True):
    """A device with its drops: gate west, drain in the middle, source east unless tied to the row's tap.

    Without drop_source the source bar only reaches east to the drop's place, for the caller to join."""
    w, l, ng = size if isinstance(size, tuple) else (size["w"], size["l"], size["ng"])
    mos = Mos(kind, w / ng, l, ng, x, y)
    bar = mos.gate(0, ng - 1)
    drop(channel, gate, extend(bar, x - 0.7), x - 0.7)
    strips = mos.odd()
    # the drain pad of a narrow finger sits low, clear of the gate strap's Metal2
    bar = mos.drain(strips, yc=min(mos.wf / 2, mos.wf - 0.2))
    drop(channel, drain, bar, mos.gx(mos.strip_x(strips[len(strips) // 2])))
    bar = mos.source(mos.even())
    if tie:
        # the source bar reaches down to the Metal2 of the row's tap
        box("m2", bar.x1, y - 1.76, bar.x2, bar.y1 + 0.1)
    elif drop_source:
        drop(channel, source, extend(bar, x + mos.width + 0.7), x + mos.width + 0.7)
    else:
        mos.source_bar = extend(bar, x + mos.width + 0.7)
    return mos


def tie_row(kind, x1, x2, y, channel, net, *drops):
    """The row's tap under the devices, and its drops to the track."""
    strip = tap(kind, x1, y - (2.3 if kind == "ptap1" else 2.5), x2)
    for x_drop in drops:
        drop(channel, net, Bar(x_drop - 0.2, strip.y1, x_drop + 0.2, strip.y2), x_drop)


def row(kind, placements, y, channel, start):
    """Devices from x = start eastwards, 2.6 um apart; returns them and the end of the row."""
    x = start
    devices = []
    for size, gate, drain, source, tie in placements:
        mos = device(kind, size, x, y, channel, gate, drain, source, tie)
        devices.append(mos)
        x += mos.width + 2.6
    return devices, x - 2.6


# RESISTOR ARRAY
# One rppd array of 13 live columns and 23 live rows in a ring of dummies. The ladder is the centre
# column, with the string columns in mirrored pairs on either side. A string column holds its 20
# units on rows 1 to 20 or 2 to 21, and the two columns of a mirrored pair take one of each, so the
# strings' centroid is the array centre, like the ladder's. The ladder's units 1 to 17 fill rows 19 to
# 3 and units 18 to 23 fill rows 22 to 20 and 0 to 2, so the centroids of both taps are also the
# array centre, and a linear gradient in x or y leaves the ratio of Rrep to either tap unchanged.
PITCH_X, PITCH_Y = 3.0, 2.8
GAP_LADDER = 2.0                                        # poly gap on both sides of the ladder column
LIVE_COLUMNS, LIVE_ROWS = 13, 23
LADDER_COLUMN = LIVE_COLUMNS // 2
STRING_COLUMNS = [c for c in range(LIVE_COLUMNS) if c != LADDER_COLUMN]


def column_x(column):
    """x of a column's units; ring column -1 is at 0, and the ladder column has the wider gaps."""
    wider = GAP_LADDER - (PITCH_X - UNIT["w"])
    return (column + 1) * PITCH_X + wider * ((column >= LADDER_COLUMN) + (column > LADDER_COLUMN))


def string_rows(column):
    """First row of the string in this column; mirrored columns take the other one."""
    side = column if column < LADDER_COLUMN else LIVE_COLUMNS - 1 - column
    low = side % 2 == 0
    return 1 if low == (column < LADDER_COLUMN) else 2


# row of each ladder unit, counted from vdd
LADDER_ROW = {}
for unit in range(1, LOWER_TAP + 1):
    LADDER_ROW[unit] = 20 - unit
for unit, ladder_row in zip(range(LOWER_TAP + 1, LADDER_UNITS + 1), (22, 21, 20, 0, 1, 2)):
    LADDER_ROW[unit] = ladder_row

units = {}


def unit_at(column, row):
    return units[(column, row)]


def draw_array(x0, y0):
    """Place every unit, live or dummy; returns the set of dummy positions."""
    dummies = set()
    live_strings = {(c, r) for c in STRING_COLUMNS for r in range(string_rows(c), string_rows(c) + STRING_UNITS)}
    for column in range(-1, LIVE_COLUMNS + 1):
        for row_index in range(-1, LIVE_ROWS + 1):
            x = x0 + column_x(column)
            y = y0 + row_index * PITCH_Y
            units[(column, row_index)] = Resistor("rppd", UNIT["w"], UNIT["l"], x, y)
            live = (column, row_index) in live_strings or (column == LADDER_COLUMN and 0 <= row_index < LIVE_ROWS)
            if not live:
                dummies.add((column, row_index))
    return dummies


def jumper(column, row_index):
    """Metal1 from the north terminal of a unit to the south terminal of the unit above."""
    below, above = unit_at(column, row_index), unit_at(column, row_index + 1)
    box("m1", below.north.x1, below.north.y1, below.north.x2, above.south.y2)


def short_dummy(column, row_index):
    """A dummy's two terminals joined by a Metal1 strip along its east side."""
    body = unit_at(column, row_index)
    x = body.x + UNIT["w"]
    box("m1", body.south.x2, body.south.y1, x + 0.5, body.south.y2)
    box("m1", body.north.x2, body.north.y1, x + 0.5, body.north.y2)
    box("m1", x + 0.1, body.south.y1, x + 0.5, body.north.y2)


# EDGE: PREAMPLIFIER AND COMPARATOR
# Local x = 0 is the side that faces the array. The preamplifier stands on its axis X_AMP and the
# comparator on x_cmp, with the shared spines between them. Each comparator half is drawn once and then
# mirrored about x_cmp, so the set and reset sides are the same drawing, and so are their tracks and
# spines: a mirrored pair of nets shares one track y, or stands on tracks in mirror order about clk, and
# its spines stand at mirrored places beside the comparator.
X_AMP = 24.0
X_TAIL_DROP = 2.905                                     # the comparator pair's source drops, off its axis
X_SPINES = 48.0
SPINE_NETS = ["nbias", "tail", "inner_plus", "inner_minus", "amp_plus", "amp_minus", "vss", "vdd", "clk"]
COMPARATOR_SPINES = [("drain_plus", "drain_minus"), ("set_b", "reset_b"), ("set", "reset"), ("q_b", "q"),
                     ("out", None), ("flag", "present")]
X_COMPARATOR_SPINES = 15.0                             # from the comparator's axis, clear of its widest row
RAIL_NETS = ("vdd", "vss", "nbias", "clk")


def comparator_halves():
    return [
        dict(drain="drain_plus", amp="amp_plus", latch_out="set_b", latch_in="reset_b", logic="set",
             nor_out="q_b", nor_other="q", nor_top="qb_top", driver=True),
        dict(drain="drain_minus", amp="amp_minus", latch_out="reset_b", latch_in="set_b", logic="reset",
             nor_out="q", nor_other="q_b", nor_top="q_top", driver=False),
    ]


def spine_positions():
    """Spines of the shared band, then those of the comparator on either side of its axis."""
    positions = {}
    x = X_SPINES
    for net in SPINE_NETS:
        width = 2.0 if net in ("vss", "vdd") else 0.5
        x += width / 2
        positions[net] = (x, width)
        x += width / 2 + 0.6
    x_cmp = x + X_COMPARATOR_SPINES + 1.1 * len(COMPARATOR_SPINES)
    for index, nets in enumerate(COMPARATOR_SPINES):
        offset = X_COMPARATOR_SPINES + 1.1 * index
        for net, x_spine in zip(nets, (x_cmp - offset, x_cmp + offset)):
            if net:
                positions[net] = (x_spine, 0.5)
    return positions, x_cmp


def output_gate(gate, kind):
    """The driver half's output gate, on q_b and flag: a NOR for the upper edge, a NAND for the lower edge.

    The device on flag stands farthest from the axis, and a series pair joins on the out_mid track."""
    nmos, pmos = OUTPUT_NOR if gate == "nor" else OUTPUT_NAND
    width = nmos if kind == "nmos" else pmos
    if (gate, kind) == ("nor", "nmos"):
        nets = [("flag", "out", "vss", True), ("q_b", "out", "vss", True)]
    elif (gate, kind) == ("nor", "pmos"):
        nets = [("flag", "out", "out_mid", False), ("q_b", "out_mid", "vdd", True)]
    elif (gate, kind) == ("nand", "nmos"):
        nets = [("flag", "out_mid", "vss", True), ("q_b", "out", "out_mid", False)]
    else:
        nets = [("flag", "out", "vdd", True), ("q_b", "out", "vdd", True)]
    return [((width, 0.13, 1),) + entry for entry in nets]


def draw_edge(rails, tap_inputs, gate, detector=False):
    """One preamplifier and comparator in the current frame; returns the output point and the input tracks' y.

    The output gate's flag input is absent on the upper edge (gate "nor") and present on the lower edge
    (gate "nand"). The edge with the detector draws the bias-presence check above its comparator, and
    present leaves it on a spine down to the south rail, which reaches the other edge's flag spine."""
    positions, x_cmp = spine_positions()
    rail_of = {net: net for net in RAIL_NETS}
    rail_of["present" if detector else "flag"] = "present"

    # ROW 1: PREAMPLIFIER TAIL, FIRST HALF, AND THE STRONGARM'S NMOS
    y1 = 3.0
    # vss and vdd run between the comparator's inputs and its latch, and along the whole comparator.
    # clk is the lowest comparator track, so no clock drop crosses a latch track.
    channel_1 = Channel(y1 + 4.0 + 1.2, ["nbias", "tail", "clk", ("drain_plus", "drain_minus"), "vss", "set_b",
                                         "reset_b", "vdd", "amp_plus", "amp_minus"])
    tail_ng = AMP_TAIL["ng"] // AMP_TAIL["rows"]
    tail_size = (AMP_TAIL["w"] / AMP_TAIL["rows"], AMP_TAIL["l"], tail_ng)
    tail_width = tail_ng * (AMP_TAIL["l"] + 0.38) + 0.3

    def amp_tail(y, channel):
        x = X_AMP - tail_width / 2
        device("nmos", tail_size, x, y, channel, "nbias", "tail", "vss", tie=True)
        tie_row("ptap1", x - 0.5, x + tail_width + 1.8, y, channel, "vss", x + tail_width + 1.3)

    amp_tail(y1, channel_1)
    # The tail's gate reaches the clk track on the axis, and its drain joins the pair's sources sideways on
    # Metal2, so the clock and the tail node are both symmetric about the axis.
    tail_wf = CMP_TAIL["w"] / CMP_TAIL["ng"]
    tail = Mos("nmos", tail_wf, CMP_TAIL["l"], CMP_TAIL["ng"], x_cmp - 0.15 - (CMP_TAIL["l"] + 0.38), y1)
    drop(channel_1, "clk", tail.gate(0, CMP_TAIL["ng"] - 1), x_cmp)
    bar = tail.drain([1], yc=tail_wf / 2)
    box("m2", x_cmp - X_TAIL_DROP - 0.15, bar.y1, x_cmp + X_TAIL_DROP + 0.15, bar.y2)
    for x in (x_cmp - X_TAIL_DROP, x_cmp + X_TAIL_DROP):
        via_point("m2", "m3", x, bar.yc)
    source = tail.source([0, 2])
    box("m2", source.x1, y1 - 1.76, source.x2, source.y1 + 0.1)
    for index, half in enumerate(comparator_halves()):
        with frame(mirror_about(x_cmp) if index else db.DCplxTrans()):
            x = x_cmp - X_TAIL_DROP - 0.7 - mos_width(CMP_PAIR)
            mos = device("nmos", CMP_PAIR, x, y1, channel_1, half["amp"], half["drain"], None, drop_source=False)
            vwire("m3", mos.source_bar.xc, mos.source_bar.yc - 0.15, bar.yc + 0.15, 0.3)
            via_point("m2", "m3", mos.source_bar.xc, mos.source_bar.yc)
            x -= 2.6 + mos_width(LATCH) + 0.6
            device("nmos", LATCH, x, y1, channel_1, half["latch_in"], half["latch_out"], half["drain"])
    tie_row("ptap1", x_cmp - 12.2, x_cmp + 12.2, y1, channel_1, "vss", x_cmp - 11.6, x_cmp + 11.6)

    # ROW 2: TAIL, SECOND HALF, AND THE STRONGARM'S PMOS
    y2 = channel_1.top + 2.8
    channel_2 = Channel(y2 + 4.0 + 1.2, ["nbias", "tail", "clk", ("drain_plus", "drain_minus"), "vss", "set_b",
                                         "reset_b", "vdd"])
    amp_tail(y2, channel_2)
    for index, half in enumerate(comparator_halves()):
        with frame(mirror_about(x_cmp) if index else db.DCplxTrans()):
            placements = [(PRECHARGE, "clk", half["drain"], "vdd", True),
                          (PRECHARGE, "clk", half["latch_out"], "vdd", True),
                          (LATCH, half["latch_in"], half["latch_out"], "vdd", True)]
            row("pmos", placements, y2, channel_2, x_cmp - 1.3 - 1.18 - 2.6 * 2 - 0.81 * 2)
    well_x = (x_cmp - 11.0, x_cmp + 11.0)
    tie_row("ntap1", well_x[0] + 0.5, well_x[1] - 0.5, y2, channel_2, "vdd", x_cmp)
    box("nwell", well_x[0], y2 - 2.9, well_x[1], y2 + LATCH["w"] + 0.6)

    # ROW 3: INPUT PAIR, ABBA WITH A DUMMY AT EACH END, AND THE LATCH'S NMOS
    y3 = channel_2.top + 2.8
    channel_3 = Channel(y3 + 4.0 + 1.2, ["in_plus", "vss", "in_minus", "tail", "inner_plus", "inner_minus",
                                         ("set_b", "reset_b"), ("set", "reset"), "vdd", "q_b", "q", "out", "flag"]
                        + (["out_mid"] if gate == "nand" else []))
    pattern = "ABBA"
    unit_ng = PAIR["ng"] // 2
    pair_ng = len(pattern) * unit_ng + 2
    pair_wf = PAIR["w"] / PAIR["ng"]
    pair_width = pair_ng * (PAIR["l"] + 0.38) + 0.3
    x = X_AMP - pair_width / 2
    pair = Mos("nmos", pair_wf, PAIR["l"], pair_ng, x, y3)
    pair.dummy_gate(0, 0)
    pair.dummy_gate(pair_ng - 1, pair_ng)
    groups = []
    for index, side in enumerate(pattern):
        first = 1 + index * unit_ng
        if groups and groups[-1][2] == side:
            groups[-1][1] = first + unit_ng - 1
        else:
            groups.append([first, first + unit_ng - 1, side])
    for first, last, side in groups:
        bar = pair.gate(first, last)
        drop(channel_3, "in_plus" if side == "A" else "in_minus", bar, pair.gx(pair.finger_x((first + last) // 2)))
    a_drains = [1 + index * unit_ng + k for index, side in enumerate(pattern) if side == "A" for k in (1, 3)]
    b_drains = [1 + index * unit_ng + k for index, side in enumerate(pattern) if side == "B" for k in (1, 3)]
    bar = pair.drain(a_drains, yc=1.0)
    drop(channel_3, "inner_minus", bar, pair.gx(pair.strip_x(4)))
    bar = pair.drain(b_drains, yc=3.0)
    drop(channel_3, "inner_plus", bar, pair.gx(pair.strip_x(10)))
    bar = pair.source([0, pair_ng] + list(range(1, pair_ng, 2)))
    drop(channel_3, "tail", extend(bar, x + pair_width + 0.7), x + pair_width + 0.7)
    tie_row("ptap1", x - 2.0, x + pair_width + 0.5, y3, channel_3, "vss", x - 1.4)
    for net, x_in in tap_inputs:
        channel_3.touch(net, x_in)

    # in_minus runs on to the far A group, so both input tracks end at one point
    channel_3.touch("in_minus", pair.gx(pair.finger_x((groups[-1][0] + groups[-1][1]) // 2)))

    for index, half in enumerate(comparator_halves()):
        with frame(mirror_about(x_cmp) if index else db.DCplxTrans()):
            placements = [(NOR[0:1] + (0.13, 1), half["nor_other"], half["nor_out"], "vss", True),
                          (NOR[0:1] + (0.13, 1), half["logic"], half["nor_out"], "vss", True),
                          ((INVERTER[0], 0.13, 1), half["latch_out"], half["logic"], "vss", True)]
            if half["driver"]:
                placements[0:0] = output_gate(gate, "nmos")
            start = x_cmp - 1.3 - sum(0.81 + 2.6 for _ in placements) + 2.6
            row("nmos", placements, y3, channel_3, start)
    tie_row("ptap1", x_cmp - 16.4, x_cmp + 16.4, y3, channel_3, "vss", x_cmp)

    # ROW 4: CASCODES AND THE LATCH'S PMOS
    y4 = channel_3.top + 2.8
    channel_4 = Channel(y4 + 4.0 + 1.2, ["inner_plus", "inner_minus", "amp_plus", "amp_minus",
                                         ("set_b", "reset_b"), ("set", "reset"), ("qb_top", "q_top"), "vss", "q_b",
                                         "q", "out", "flag"] + (["out_mid"] if gate == "nor" else []) + ["vdd"])
    for index, (drain, source) in enumerate((("amp_plus", "inner_plus"), ("amp_minus", "inner_minus"))):
        with frame(mirror_about(X_AMP) if index else db.DCplxTrans()):
            device("nmos", AMP_CASCODE, X_AMP - 5.0, y4, channel_4, "vdd", drain, source)
    tie_row("ptap1", X_AMP - 6.0, X_AMP + 6.0, y4, channel_4, "vss", X_AMP)

    for index, half in enumerate(comparator_halves()):
        with frame(mirror_about(x_cmp) if index else db.DCplxTrans()):
            placements = [((NOR[1], 0.13, 1), half["nor_other"], half["nor_out"], half["nor_top"], False),
                          ((NOR[1], 0.13, 1), half["logic"], half["nor_top"], "vdd", True),
                          ((INVERTER[1], 0.13, 1), half["latch_out"], half["logic"], "vdd", True)]
            if half["driver"]:
                placements[0:0] = output_gate(gate, "pmos")
            start = x_cmp - 1.3 - sum(0.81 + 2.6 for _ in placements) + 2.6 - 0.7
            row("pmos", placements, y4, channel_4, start)
    well_x = (x_cmp - 17.4, x_cmp + 17.4)
    tie_row("ntap1", well_x[0] + 0.5, well_x[1] - 0.5, y4, channel_4, "vdd", x_cmp)
    box("nwell", well_x[0], y4 - 2.9, well_x[1], y4 + max(OUTPUT_NOR[1], OUTPUT_NAND[1]) + 0.6)

    # ROW 5: LOADS SIDE BY SIDE ON THE AXIS, A HOLD CAPACITOR BESIDE EACH
    # The capacitors' Metal5 plates are vdd and lie over the top track of the channel below them.
    y5 = channel_4.top + 2.6
    channel_5 = Channel(y5 + LOAD["l"] + 1.2, ["vdd"])
    for index, net in enumerate(("amp_plus", "amp_minus")):
        with frame(mirror_about(X_AMP) if index else db.DCplxTrans()):
            body = Resistor("rhigh", LOAD["w"], LOAD["l"], X_AMP - 3.0, y5)
            bar = terminal_m2(body.north)
            drop(channel_5, "vdd", bar, bar.xc)
            bar = terminal_m2(body.south)
            drop(channel_4, net, bar, bar.xc)
    y_vdd = channel_4.y("vdd")
    y_caps = y_vdd + 0.3
    for index, net in enumerate(("amp_plus", "amp_minus")):
        with frame(mirror_about(X_AMP) if index else db.DCplxTrans()):
            x = X_AMP - 4.5 - HOLD["w"]
            cap = mim(HOLD["w"], HOLD["l"], x, y_caps)
            via("m4", "m5", x, y_vdd - 0.3, x + HOLD["w"], y_vdd + 0.8)
            channel_4.touch("vdd", x)
            channel_4.touch("vdd", x + HOLD["w"])
            x_tap = x + HOLD["w"] / 2
            mim_top_tap(cap, x_tap, channel_4.y(net))
            via("m4", "m5", x_tap - 0.5, channel_4.y(net) - 0.25, x_tap + 0.5, channel_4.y(net) + 0.25)
            channel_4.touch(net, x_tap)

    # ROWS 6 AND 7: BIAS PRESENCE CHECK ABOVE THE COMPARATOR
    # The sense nMOS takes nbias from the band's spine, and absent is this edge's flag.
    channels = [channel_1, channel_2, channel_3, channel_4, channel_5]
    if detector:
        y6 = channel_4.top + 2.8
        channel_6 = Channel(y6 + 4.0 + 1.2, ["nbias", "vss", "flag", "present"])
        placements = [(BIAS_SENSE, "nbias", "flag", "vss", True),
                      ((PRESENT[0], 0.13, 1), "flag", "present", "vss", True)]
        _, x_end = row("nmos", placements, y6, channel_6, x_cmp - 15.0)
        tie_row("ptap1", x_cmp - 15.5, x_end + 1.5, y6, channel_6, "vss", x_end + 0.9)

        y7 = channel_6.top + 2.8
        channel_7 = Channel(y7 + 4.0 + 1.2, ["vss", "flag", "present", "vdd"])
        placements = [(BIAS_PULLUP, "vss", "flag", "vdd", True),
                      ((PRESENT[1], 0.13, 1), "flag", "present", "vdd", True)]
        _, x_end = row("pmos", placements, y7, channel_7, x_cmp - 15.0)
        tie_row("ntap1", x_cmp - 15.5, x_end + 1.5, y7, channel_7, "vdd", x_end + 0.9)
        box("nwell", x_cmp - 16.0, y7 - 2.9, x_end + 2.0, y7 + PRESENT[1] + 0.6)
        channels += [channel_6, channel_7]

    # SPINES
    # The comparator's inputs come from the band, so each runs on over the other's span, and both see the
    # same neighbours over the same length. Every rail track of a channel runs the whole comparator as a
    # shield, whether or not a device drops to it, and clk runs on past the east half as far as it comes
    # from the west.
    x_east = x_cmp + X_COMPARATOR_SPINES + 1.1 * len(COMPARATOR_SPINES)
    for channel in channels[:4]:
        pair_nets = ("amp_plus", "amp_minus")
        if all(channel.reach.get(net) for net in pair_nets):
            reach = channel.reach["amp_plus"] + channel.reach["amp_minus"]
            for net in pair_nets:
                channel.reach[net] += [min(reach), max(reach)]
        for net in ("vss", "vdd", "clk"):
            if net in channel.tracks and (channel.reach[net] or net != "clk"):
                channel.touch(net, positions[net][0])
                channel.touch(net, x_east)

    for net, (x, width) in positions.items():
        used = [channel for channel in channels if net in channel.tracks and channel.reach[net]]
        rail = rail_of.get(net)
        down_to = to_local(0, rails[rail])[1] if rail else None
        if len(used) > 1 or down_to is not None:
            spine(net, x, used, width, down_to)
            if down_to is not None:
                via("m4", "m5", x - width / 2, down_to - 0.3, x + width / 2, down_to + 0.3)
                RAIL_REACH[rail].append(to_global(x, 0)[0])

    for channel in channels:
        channel.draw()
    for net in ("in_plus", "in_minus"):
        reach = channel_3.reach[net]
        print("input track %s: %.1f um on Metal4" % (net, max(reach) - min(reach)))
    out = (max(to_local(x, 0)[0] for x in channel_3.reach["out"]), channel_3.y("out"))
    return to_global(*out), to_global(0, channel_3.y("in_plus"))[1], to_global(0, channel_3.y("in_minus"))[1]


# FLOORPLAN
# Rails on Metal4 along the south edge, the array above them, and the two edges beside it.
RAILS = [("clk", 1.0), ("nbias", 1.0), ("vss", 2.0), ("vdd", 2.0)]
rails = {}
y = 1.0
for net, width in RAILS:
    rails[net] = y + width / 2
    y += width + 0.8
Y_RAILS_TOP = y
# present runs below the port rails, from the detector's edge to the other edge's output gate
rails["present"] = 0.25
RAIL_REACH = {net: [] for net, _ in RAILS + [("present", 0.5)]}

Y_VDD_BUS = (Y_RAILS_TOP + 2.7, Y_RAILS_TOP + 4.7)             # its height sets the input paths equal
Y_ARRAY = Y_VDD_BUS[1] + 1.0 + 0.9 + PITCH_Y          # row 0; the ring row and its rail sit below
X_ARRAY = 0.0
dummies = draw_array(X_ARRAY, Y_ARRAY)


def ux(column, offset=0.0):
    return X_ARRAY + column_x(column) + offset


def uy(row_index, offset=0.0):
    return Y_ARRAY + row_index * PITCH_Y + offset


X_CENTRE = ux(LADDER_COLUMN, UNIT["w"] / 2)

# DUMMIES
# Every dummy has both terminals on vss, so LVS drops it as a shorted device.
for position in dummies:
    short_dummy(*position)
for column in (-1, LIVE_COLUMNS):
    for row_index in range(-1, LIVE_ROWS):
        jumper(column, row_index)
for column in STRING_COLUMNS:
    for row_index in range(-1, LIVE_ROWS):
        below, above = (column, row_index) in dummies, (column, row_index + 1) in dummies
        if below and above:
            jumper(column, row_index)
x_ring = (ux(-1, -0.6), ux(LIVE_COLUMNS, UNIT["w"] + 0.6))
box("m1", x_ring[0], uy(-1, -0.9), x_ring[1], uy(-1, -0.13))
box("m1", x_ring[0], uy(LIVE_ROWS, UNIT["l"] + 0.13), x_ring[1], uy(LIVE_ROWS, UNIT["l"] + 0.9))
for x in x_ring:
    box("m1", x - 0.3, uy(-1, -0.9), x + 0.3, uy(LIVE_ROWS, UNIT["l"] + 0.9))
via("m1", "m2", x_ring[0] - 0.3, uy(-1, -0.9), x_ring[0] + 0.3, uy(-1, -0.3))
vwire("m2", x_ring[0], rails["vss"], uy(-1, -0.3), 0.6)
via("m2", "m4", x_ring[0] - 0.3, rails["vss"] - 0.5, x_ring[0] + 0.3, rails["vss"] + 0.5)
RAIL_REACH["vss"].append(x_ring[0])

# STRINGS
# Unit 1 of every string stands on the vdd bus, unit 20 reaches the rep bus. A string's links to the
# buses are Metal2 over its own column, so they run over the dummies above and below it.
Y_REP_BUS = (uy(LIVE_ROWS, UNIT["l"] + 1.5), uy(LIVE_ROWS, UNIT["l"] + 3.5))
LINK = (0.02, UNIT["w"] - 0.02)                          # links and their vias span the whole terminal
for column in STRING_COLUMNS:
    first = string_rows(column)
    for row_index in range(first, first + STRING_UNITS - 1):
        jumper(column, row_index)
    bottom, top_unit = unit_at(column, first), unit_at(column, first + STRING_UNITS - 1)
    x1, x2 = ux(column, LINK[0]), ux(column, LINK[1])
    via("m1", "m2", x1, bottom.south.y1, x2, bottom.south.y2, count="string_vdd")
    box("m2", x1, Y_VDD_BUS[1] - 0.1, x2, bottom.south.y2)
    via("m1", "m2", x1, top_unit.north.y1, x2, top_unit.north.y2, count="string_rep")
    box("m2", x1, top_unit.north.y1, x2, Y_REP_BUS[0] + 0.1)

# buses, Metal2 and Metal3 with Via2 along them
bus_x = (ux(STRING_COLUMNS[0], LINK[0]), ux(STRING_COLUMNS[-1], LINK[1]))
via("m2", "m3", bus_x[0], Y_VDD_BUS[0], bus_x[1], Y_VDD_BUS[1])
via("m2", "m3", bus_x[0], Y_REP_BUS[0], bus_x[1], Y_REP_BUS[1])

# LADDER
# Units 1 to 17 run down rows 19 to 3, so both taps sit on the rows 2 and 3 terminals, at one height. The
# feed from the vdd bus runs up the west gap to unit 1 on Metal2, jump 1 (ladder_17 to unit 18) up the
# east gap on Metal2, and jump 2 (unit 20 to unit 21) down the west gap on Metal3. The taps are sensed at
# the units' own terminals, clear of the vias that carry the ladder current.
for unit in range(1, LADDER_UNITS):
    here, there = LADDER_ROW[unit], LADDER_ROW[unit + 1]
    if here == there + 1:
        jumper(LADDER_COLUMN, there)
    elif there == here + 1:
        jumper(LADDER_COLUMN, here)
first = unit_at(LADDER_COLUMN, LADDER_ROW[1])
x_feed = ux(LADDER_COLUMN, -1.0)
box("m1", x_feed - 0.7, first.north.y1, first.north.x1 + 0.2, first.north.y2)
via("m1", "m2", x_feed - 0.7, first.north.y1, first.north.x2, first.north.y2, count="ladder_vdd")
vwire("m2", x_feed, Y_VDD_BUS[1] - 0.1, first.north.y2, 1.4)

# Jump 1 is Metal2 and Metal3 together, and lands on pads in the gap that take 9 and 12 Via1 cuts.
# Its Metal3 starts above the lad sense line, which crosses the gap on Metal3 just below unit 17.
unit_17 = unit_at(LADDER_COLUMN, LADDER_ROW[LOWER_TAP])
unit_18 = unit_at(LADDER_COLUMN, LADDER_ROW[LOWER_TAP + 1])
x_jump = ux(LADDER_COLUMN, UNIT["w"] + 1.0)
pads = []
for bar, below, above in ((unit_17.south, 0.4, 1.2), (unit_18.north, 1.2, 0.0)):
    box("m1", bar.x2 - 0.2, bar.y1, x_jump + 0.7, bar.y2)
    pad = (bar.y1 - below, bar.y2 + above)
    via("m1", "m2", x_jump - 0.7, pad[0], x_jump + 0.7, pad[1], count="ladder_jump_1")
    via("m1", "m2", bar.x1 + 1.0, bar.y1, x_jump - 0.7, bar.y2, count="ladder_jump_1")
    pads.append(pad)
vwire("m2", x_jump, pads[0][0], pads[1][1], 1.4)
via("m2", "m3", x_jump - 0.7, pads[0][1] - 0.5, x_jump + 0.7, pads[1][0] + 0.5)

# Jump 2 is Metal3, 2.6 um wide, over the west gap and the edge of column 5, where nothing else runs
# on Metal3. Its lower end lands on a pad in the east gap, below jump 1, because the feed holds the
# west gap's Metal2.
unit_20, unit_21 = unit_at(LADDER_COLUMN, LADDER_ROW[20]), unit_at(LADDER_COLUMN, LADDER_ROW[21])
x_jump_2 = ux(LADDER_COLUMN, -1.5)
bar = unit_20.south
box("m1", x_feed - 0.7, bar.y1, bar.x1 + 0.2, bar.y2)
via("m1", "m3", x_feed - 0.7, bar.y1, bar.x2, bar.y2, count="ladder_jump_2")
bar = unit_21.south
pad = (bar.y1, bar.y1 + 1.4)
box("m1", bar.x2 - 0.2, bar.y1, x_jump + 0.7, bar.y2)
via("m1", "m3", bar.x1, bar.y1, bar.x2, bar.y2, count="ladder_jump_2")
via("m1", "m3", x_jump - 0.7, pad[0], x_jump + 0.7, pad[1], count="ladder_jump_2")
box("m3", x_jump_2, pad[0], x_jump + 0.7, pad[1])
vwire("m3", x_jump_2, pad[0], unit_20.south.y2, 2.6)

# ladder_17: sense west on Metal4 from the west end of unit 17's south terminal
bar = unit_17.south
via("m1", "m4", bar.x1 + 0.08, bar.y1, bar.x1 + 0.6, bar.y2)
LOW_TAP_LINE = ("m4", bar.yc, bar.x1 + 0.6, 0.4)

# lad: sense east on Metal3 from the terminal's east end, port south on Metal4 from its middle
lad_bar = unit_at(LADDER_COLUMN, LADDER_ROW[LADDER_UNITS]).north
via("m1", "m3", lad_bar.x2 - 0.5, lad_bar.y1, lad_bar.x2, lad_bar.y2)
HIGH_TAP_LINE = ("m3", lad_bar.yc, lad_bar.x2 - 0.5, 0.5)
x_lad = ux(LADDER_COLUMN, 0.95)
via("m1", "m4", x_lad - 0.25, lad_bar.y1, x_lad + 0.25, lad_bar.y2)
vwire("m4", x_lad, Y_RAILS_TOP + 0.2, lad_bar.y2, 0.5)
via("m4", "m5", x_lad - 0.3, Y_RAILS_TOP + 0.2, x_lad + 0.3, Y_RAILS_TOP + 0.8)
vwire("m5", x_lad, -1.0, Y_RAILS_TOP + 0.8, 0.6)
label("lad", "m5", x_lad, -0.7)

# vdd: the bus meets the rail under the ladder's feed, which is the common vdd point
box("m2", x_feed - 0.6, rails["vdd"], x_feed + 0.6, Y_VDD_BUS[0] + 0.1)
via("m2", "m4", x_feed - 0.6, rails["vdd"] - 0.8, x_feed + 0.6, rails["vdd"] + 0.8, count="vdd_port")
RAIL_REACH["vdd"].append(x_feed)

# rep: the port leaves the middle of the bus on Metal5, and the sense line leaves the same point on Metal3
y_rep_sense = Y_REP_BUS[1] + 1.2
vwire("m3", X_CENTRE, Y_REP_BUS[1] - 0.1, y_rep_sense + 0.25, 0.5)
via("m3", "m5", X_CENTRE - 0.6, Y_REP_BUS[0], X_CENTRE + 0.6, Y_REP_BUS[1], count="rep_port")
vwire("m5", X_CENTRE, Y_REP_BUS[0], y_rep_sense + 3.0, 1.2)
label("rep", "m5", X_CENTRE, y_rep_sense + 2.5)

# EDGES
# The upper edge stands east of the array, the lower edge west of it as its mirror image.
X_EAST = ux(LIVE_COLUMNS, UNIT["w"] + 6.5)
X_WEST = ux(-1, -6.5)
Y_EDGE = Y_RAILS_TOP + 0.5
IN_PLUS, IN_MINUS = -1.5, -3.5                           # local x of each input's riser in the gap
edges = {}
EDGES = [("upper", X_EAST, False, "hi", "nor"), ("lower", X_WEST, True, "lo", "nand")]
for name, origin, mirror, output, gate in EDGES:
    trans = shift(origin, Y_EDGE) * (mirror_about(0) if mirror else db.DCplxTrans())
    with frame(trans):
        out, y_plus, y_minus = draw_edge(rails, [("in_plus", IN_PLUS), ("in_minus", IN_MINUS)], gate,
                                         detector=name == "upper")
        label(output, "m4", *to_local(*out))
        edges[name] = dict(plus=(to_global(IN_PLUS, 0)[0], y_plus), minus=(to_global(IN_MINUS, 0)[0], y_minus))


def riser(name, line, point):
    """A sense line from the array to a riser, then Metal5 up or down to the input's track."""
    layer, line_y, line_x, width = line
    x, y_track = point
    print("input %s: %.1f um on %s and %.1f um on Metal5" % (name, abs(line_x - x), layer, abs(line_y - y_track)))
    hwire(layer, min(line_x, x), max(line_x, x), line_y, width)
    via(layer, "m5", x - 0.3, line_y - 0.3, x + 0.3, line_y + 0.3)
    vwire("m5", x, min(line_y, y_track) - 0.3, max(line_y, y_track) + 0.3, 0.6)
    via("m4", "m5", x - 0.3, y_track - 0.25, x + 0.3, y_track + 0.25)


# upper: in_plus is lad, in_minus is rep; lower: in_plus is rep, in_minus is ladder_17
REP_LINE = ("m3", y_rep_sense, X_CENTRE, 0.5)
riser("upper lad", HIGH_TAP_LINE, edges["upper"]["plus"])
riser("upper rep", REP_LINE, edges["upper"]["minus"])
riser("lower rep", REP_LINE, edges["lower"]["plus"])
riser("lower ladder_17", LOW_TAP_LINE, edges["lower"]["minus"])

# RAILS AND PINS
for net, width in RAILS:
    reach = RAIL_REACH[net]
    hwire("m4", min(reach) - 1.0, max(reach) + 1.0, rails[net], width)
    label(net, "m4", min(reach) - 0.5, rails[net])
reach = RAIL_REACH["present"]
hwire("m4", min(reach) - 0.4, max(reach) + 0.4, rails["present"], 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("acl_window: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
for name, cuts in sorted(VIA_COUNT.items()):
    print("vias %s: %s" % (name, ", ".join("%s %s" % (cut, counts) for cut, counts in sorted(cuts.items()))))
