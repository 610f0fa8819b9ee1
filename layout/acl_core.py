import os

import klayout.db as db

OUTPUT = os.environ.get("ACL_CORE_GDS", "build/layout/acl_core.gds")

# DEVICE SIZES
# One line per schematic device or group. A multi-finger device is drawn as fingers of one PCell row, so
# the finger width (w / ng) must be a multiple of 10 nm.
CORE = dict(w=1144.0, l=0.13, ng=208, parts=4)          # Mcore and Mcasc, each in four instances
CGS = dict(w=10.0, l=10.0)
RMID = dict(w=20.0, l=2.45)
RDD = dict(w=20.0, l=3.5)
CDD = dict(w=18.0, l=18.0)
CMID = dict(w=70.0, l=70.0)
RB = dict(w=0.5, l=7.4)
RREP = dict(w=0.5, l=7.4)
SPRE_B = dict(w=40.0, l=0.13, ng=8)                     # Spre_bn and Spre_bp
SPRE_R = dict(w=4.0, l=0.13, ng=1)                      # Spre_rn and Spre_rp
MPRE_N = dict(w=2.0, l=0.13, ng=1)
MPRE_P = dict(w=4.0, l=0.13, ng=1)
S1 = dict(w=160.0, l=0.13, ng=32)
S2 = dict(w=200.0, l=0.13, ng=40)
RAMBF = dict(w=0.5, l=4.0)
RAMB = dict(w=10.0, l=1.05)
CAMB = dict(w=55.0, l=55.0)
BUFFER = [(1.0, 2.0), (2.0, 4.0), (6.0, 12.0)]          # mode buffer stages, nMOS and pMOS width
MREF = dict(w=22.0, l=0.13, ng=4)                       # four fingers of each side for every letter of the pattern
MRC = dict(w=88.0, l=0.13, ng=16)
MREPC = dict(w=352.0, l=0.13, ng=64)
CREF = dict(w=60.0, l=60.0)
OTA_TAIL = dict(w=2.0, l=4.0)
OTA_PAIR = dict(w=2.0, l=4.0, ng=2)                     # Mota_rep and Mota_ref
OTA_LOAD = dict(w_ref=1.0, w_rep=0.95, l=10.0)          # Mota_load_ref and Mota_load_rep
COTA = dict(w=10.0, l=10.0)
RC1 = dict(w=0.5, l=6.0)
RC2 = dict(w=0.5, l=13.5)
CCAS = dict(w=30.0, l=30.0)
CASCODE = dict(w=38.0, l=1.0, ng=38)                    # Mbc, Mdac_cascode and Mlad_cascode
CBIAS = dict(w=10.0, l=10.0)
UNIT = dict(wf=1.0, l=2.0)                              # bench-current array finger
ARRAY = dict(Mb=75, Mu0=60, Mu1=2, Mu2=4, Mu3=8, Mu4=16, Ml=76, Mbias_sink=8)   # fingers of each drain
SWITCH = [1.0, 2.0, 4.0, 8.0]                           # Ms and Mk widths, bit 0 to 3
TRIM_INV = (0.5, 1.0)                                   # Mtn and Mtp widths
BIAS_DIODE = dict(w=2.0, l=4.0)
MPD = dict(w=40.0, l=1.0, ng=4)
MPDC = dict(w=40.0, l=0.5, ng=4)
MPO = dict(w=480.0, l=1.0, ng=48)
MPOC = dict(w=480.0, l=0.5, ng=48)

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("acl_core")

LAYER_NUMBERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "via1": (19, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
}
LAYER = {name: layout.layer(*number) for name, number in LAYER_NUMBERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIA_BELOW = {"m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4"}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(LAYER[layer]).insert(db.DBox(x1, y1, x2, y2))


def um(value):
    return "%gu" % value


def pcell(kind, x, y, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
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


def via(lower, upper, x1, y1, x2, y2):
    """Vias and metal from metal `lower` to metal `upper` over the box; a box thinner than a cut grows."""
    if x2 - x1 < 0.29:
        x1, x2 = (x1 + x2) / 2 - 0.145, (x1 + x2) / 2 + 0.145
    if y2 - y1 < 0.29:
        y1, y2 = (y1 + y2) / 2 - 0.145, (y1 + y2) / 2 + 0.145
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first + 1, last + 1):
        via_array(VIA_BELOW[METALS[index]], x1, y1, x2, y2)


def via_point(lower, upper, x, y, half=0.15):
    via(lower, upper, x - half, y - half, x + half, y + half)


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def label(net, layer, x, y, half=0.15):
    box(layer + "pin", x - half, y - half, x + half, y + half)
    top.shapes(LAYER[layer + "pin"]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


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

    # local to global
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
        for index in strips:
            xs = self.strip_x(index)
            self.lbox("m1", xs - 0.145, y1, xs + 0.145, y2)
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
# Every net that leaves a device row runs on its own Metal4 track in the channel beside the row. Devices
# reach a track by a Metal3 drop from their Metal2 bar. Tracks of one net in different channels meet on a
# Metal5 spine.
class Channel:
    def __init__(self, y, nets, pitch=1.0, width=0.5):
        self.tracks = {}
        self.width = {}
        cursor = y
        for net in nets:
            track_width = 1.6 if net in ("vss", "vdd") else width
            self.tracks[net] = cursor + track_width / 2
            self.width[net] = track_width
            cursor += track_width + (pitch - width)
        self.top = cursor
        self.reach = {net: [] for net in nets}

    def y(self, net):
        return self.tracks[net]

    def touch(self, net, x):
        self.reach[net].append(x)

    def draw(self):
        for net, points in self.reach.items():
            if not points:
                continue
            hwire("m4", min(points) - 0.4, max(points) + 0.4, self.tracks[net], self.width[net])


def drop(channel, net, bar, x, width=0.3):
    """Metal3 from a device's Metal2 bar to its track."""
    y_track = channel.y(net)
    y_bar = bar.yc
    vwire("m3", x, min(y_bar, y_track) - 0.15, max(y_bar, y_track) + 0.15, width)
    via_point("m2", "m3", x, y_bar)
    via("m3", "m4", x - width / 2, y_track - 0.15, x + width / 2, y_track + 0.15)
    channel.touch(net, x)


SPINES = {}


def spine(net, x, channels, width=0.5):
    ys = []
    for channel in channels:
        y = channel.y(net)
        channel.touch(net, x)
        track_width = channel.width[net]
        via("m4", "m5", x - width / 2, y - track_width / 2, x + width / 2, y + track_width / 2)
        ys.append(y)
    vwire("m5", x, min(ys) - 0.3, max(ys) + 0.3, width)
    SPINES[net] = x


# SUBSTRATE AND WELL TIES
def tap(kind, x1, y1, x2, metal2=True):
    """A ptap1 or ntap1 strip from x1 to x2 with its Metal1 and a Metal2 bar over it."""
    height = 0.78 if kind == "ptap1" else 1.0
    pcell(kind, x1, y1, {"w": um(x2 - x1), "l": um(height)})
    if metal2:
        via("m1", "m2", x1 + 0.2, y1 + 0.14, x2 - 0.2, y1 + height - 0.14)
    return Bar(x1 + 0.2, y1 + 0.14, x2 - 0.2, y1 + height - 0.14)


def vtap(x1, y1, y2):
    """A vertical ptap1 strip, Metal1 only: a horizontal PCell turned by 90 degrees, because a long l
    makes the PCell draw contact bars."""
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": um(y2 - y1), "l": um(0.78)})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90, False, x1 + 0.78, y1)))


# RESISTORS
class Resistor:
    """Poly resistor standing on its south contact; terminals are Metal1 bars at both ends."""

    def __init__(self, kind, w, l, x, y, bends=0):
        self.x, self.y, self.w, self.l = x, y, w, l
        pcell(kind, x, y, {"w": um(w), "l": um(l), "b": str(bends)})
        self.south = Bar(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        self.north = Bar(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


def terminal_m2(bar, reach=0.0):
    """Via from a resistor terminal to Metal2, with a Metal2 stub reaching east (at least to the M2.d area)."""
    via("m1", "m2", bar.x1, bar.y1, bar.x2, bar.y2)
    reach = max(reach, 0.3)
    box("m2", bar.x1, bar.y1, bar.x2 + reach, bar.y2)
    return Bar(bar.x1, bar.y1, bar.x2 + reach, bar.y2)


# CAPACITORS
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


# FLOORPLAN
# y of each row's active area and x of each region
Y_ROW_A = 4.0
X_GATE_BUS = 3.5
X_CORE = 9.0
X_SPINE = 147.0
X_CENTRE = 180.0
X_ARRAY = X_CENTRE + 112.0

CHANNEL_1 = Channel(Y_ROW_A + 9.0, [
    "vdd", "gate", "amb", "ambf", "cold", "cold1", "cold2", "pre", "preb", "vref", "repg",
    "trim0", "trim1", "trim2", "trim3", "trimb0", "trimb1", "trimb2", "trimb3",
    "d1", "d2", "d3", "d4", "dac_sum", "vss"])

Y_CORE = CHANNEL_1.top + 7.3
CORE_WF = CORE["w"] / CORE["ng"]
Y_CASC = Y_CORE + CORE_WF + 5.0
CORE_NG = CORE["ng"] // CORE["parts"]
CORE_PITCH = CORE_NG * (CORE["l"] + 0.38) + 0.3 + 1.0
X_CORE_END = X_CORE + CORE["parts"] * CORE_PITCH - 1.0

# RF CORE
# Mcore and Mcasc are rows of four instances. The gate bar is 2 um of Metal2 to keep the gate's series
# resistance low. src and the drain bus carry the whole core current, so each is 5 um wide on two or three
# metals, sized at about 1 mA per um of thin metal.
CORE_DRAIN = (CORE_WF / 2 - 1.5, CORE_WF / 2 + 1.5)    # drain bars over the active area, local y
cores, cascodes = [], []
for part in range(CORE["parts"]):
    x = X_CORE + part * CORE_PITCH
    core = Mos("nmos", CORE_WF, CORE["l"], CORE_NG, x, Y_CORE)
    core.gate(0, CORE_NG - 1)
    core.drain(core.odd(), yc=CORE_WF / 2, height=3.0)
    core.source(core.even(), height=2.0)
    cores.append(core)
    cascode = Mos("nmos", CORE_WF, CORE["l"], CORE_NG, x, Y_CASC)
    cascode.gate(0, CORE_NG - 1)
    cascode.drain(cascode.odd(), yc=CORE_WF / 2, height=3.0)
    cascode.source(cascode.even(), height=2.0)
    cascodes.append(cascode)

# gate bar, from the gate bus across the row
gate_bar = (Y_CORE + CORE_WF + 0.185, Y_CORE + CORE_WF + 2.185)
box("m2", X_GATE_BUS - 1.5, gate_bar[0], X_CORE_END, gate_bar[1])
via("m2", "m5", X_GATE_BUS - 1.5, gate_bar[0], X_GATE_BUS + 1.5, gate_bar[1])

# src strap to its pin
src_strap = (Y_CORE - 5.35, Y_CORE - 0.35)
via("m2", "m4", 0.3, src_strap[0], X_CORE_END, src_strap[1])
label("src", "m3", 1.0, (src_strap[0] + src_strap[1]) / 2)

# mid: Metal3 straps from Mcore's drain bar to Mcasc's source bar, and on east to Rmid
mid_bar = (Y_CASC - 2.35, Y_CASC - 0.35)
box("m2", X_CORE, mid_bar[0], X_CORE_END + 24.0, mid_bar[1])
for core in cores:
    for index in range(3, CORE_NG, 6):
        x = core.gx(core.strip_x(index))
        vwire("m3", x, Y_CORE + CORE_DRAIN[0], mid_bar[1], 1.0)
        via("m2", "m3", x - 0.5, Y_CORE + CORE_DRAIN[0], x + 0.5, Y_CORE + CORE_DRAIN[1])
        via("m2", "m3", x - 0.5, mid_bar[0], x + 0.5, mid_bar[1])

# drain: Metal3 straps from Mcasc's drain bar north to a Metal4 bus, then Metal5 to the north edge
drain_bus = (Y_CASC + CORE_WF + 2.2, Y_CASC + CORE_WF + 7.2)
via("m4", "m5", X_CORE, drain_bus[0], X_CORE_END, drain_bus[1])
for cascode in cascodes:
    for index in range(3, CORE_NG, 6):
        x = cascode.gx(cascode.strip_x(index))
        vwire("m3", x, Y_CASC + CORE_DRAIN[0], drain_bus[1], 1.0)
        via("m2", "m3", x - 0.5, Y_CASC + CORE_DRAIN[0], x + 0.5, Y_CASC + CORE_DRAIN[1])
        via("m3", "m4", x - 0.5, drain_bus[0], x + 0.5, drain_bus[1])
X_DRAIN = X_CORE + 8.0

# vcas: Mcasc's gate bar runs east to the spine column
vcas_bar = (Y_CASC + CORE_WF + 0.185, Y_CASC + CORE_WF + 0.475)
box("m2", X_CORE, vcas_bar[0], X_SPINE - 1.0, vcas_bar[1])

# substrate ring around the pair
ring_south = Y_CORE - 6.63
ring_north = Y_CASC + CORE_WF + 0.9
X_RING_WEST = X_CORE - 1.8
X_RING_EAST = X_CORE_END + 1.0
tap("ptap1", X_RING_WEST, ring_south, X_RING_EAST + 0.78, metal2=False)
tap("ptap1", X_RING_WEST, ring_north, X_RING_EAST + 0.78, metal2=False)
vtap(X_RING_WEST, ring_south + 0.78, ring_north)
vtap(X_RING_EAST, ring_south + 0.78, ring_north)

# one Metal1 loop over the four strips, so the corners leave no notch
for y in (ring_south, ring_north):
    box("m1", X_RING_WEST + 0.09, y + 0.09, X_RING_EAST + 0.69, y + 0.69)
for x in (X_RING_WEST, X_RING_EAST):
    box("m1", x + 0.09, ring_south + 0.09, x + 0.69, ring_north + 0.69)

# gate bus on the west edge, from the channel's gate track to the gate bar
vwire("m5", X_GATE_BUS, CHANNEL_1.y("gate") - 0.5, gate_bar[1], 3.0)
via("m4", "m5", X_GATE_BUS - 1.5, CHANNEL_1.y("gate") - 0.25, X_GATE_BUS + 1.5, CHANNEL_1.y("gate") + 0.25)
CHANNEL_1.touch("gate", X_GATE_BUS)
label("gate", "m5", X_GATE_BUS, gate_bar[0] - 2.0)

# Cgs west of the gate bus, on the west end of the src strap
# Its Metal5 plate is src and lands on the strap's Metal4 through Via4. The top plate is widened east over
# the gate bus and joined to it by TopVia1. It is kept off the core, where its plate would couple src to mid.
X_CGS = X_GATE_BUS - 2.7 - CGS["w"]
Y_CGS = src_strap[0] + 0.6
mim(CGS["w"], CGS["l"], X_CGS, Y_CGS)
via("m4", "m5", X_CGS - 0.6, src_strap[0], X_CGS + CGS["w"] + 0.6, src_strap[1])
Y_CGS_TM1 = Y_CGS + CGS["l"] + 0.06                     # north edge of the TopMetal1 strap
box("tm1", X_CGS + CGS["w"] - 1.0, Y_CGS - 0.06, X_GATE_BUS + 1.5, Y_CGS_TM1)
# the cuts stay 0.42 inside the strap (TV1.d), and via_array keeps 0.05 more
via_array("topvia1", X_GATE_BUS - 1.45, Y_CGS + 0.4, X_GATE_BUS + 1.45, Y_CGS_TM1 - 0.42, size=0.42, space=0.42)


# SMALL DEVICES
def extend(bar, x):
    """Metal2 from a bar out to x, at the bar's height; returns the reach point."""
    box("m2", min(x - 0.15, bar.x1), bar.y1, max(x + 0.15, bar.x2), bar.y2)
    return Bar(x - 0.15, bar.y1, x + 0.15, bar.y2)


def device(kind, w, l, ng, x, y, channel, gate, drain, source, tie=None):
    """A plain device with its three drops: gate west, drain in the middle, source east.

    With tie the source stays on its bar, which the caller joins to a tap.
    """
    mos = Mos(kind, w / ng, l, ng, x, y)
    gate_bar_ = mos.gate(0, ng - 1)
    drop(channel, gate, extend(gate_bar_, x - 0.7), x - 0.7)
    strips = mos.odd()
    drain_bar = mos.drain(strips)
    middle = strips[len(strips) // 2]
    drop(channel, drain, drain_bar, mos.gx(mos.strip_x(middle)))
    source_bar = mos.source(mos.even())
    if not tie:
        drop(channel, source, extend(source_bar, x + mos.width + 0.7), x + mos.width + 0.7)
    return mos


def resistor(kind, size, x, y, channel, south, north):
    """A resistor with both terminals dropping to the channel above it."""
    body = Resistor(kind, size["w"], size["l"], x, y)
    bar = terminal_m2(body.north)
    drop(channel, north, bar, bar.xc)
    bar = terminal_m2(body.south, reach=1.25)
    drop(channel, south, bar, bar.x2 - 0.15)
    return body


# MODE SWITCHES, SOUTH ROW
Y_TAP_A = Y_ROW_A - 2.3
x = X_CORE
s1 = Mos("nmos", S1["w"] / S1["ng"], S1["l"], S1["ng"], x, Y_ROW_A)
bar = s1.gate(0, S1["ng"] - 1)
drop(CHANNEL_1, "ambf", bar, s1.gx(s1.finger_x(16)))
bar = s1.drain(s1.odd())
for index in (9, 23):
    drop(CHANNEL_1, "gate", bar, s1.gx(s1.strip_x(index)), width=1.0)
bar = s1.source(s1.even())
tie = tap("ptap1", X_RING_WEST, Y_TAP_A, x + s1.width)
box("m2", bar.x1, tie.y2 - 0.1, bar.x2, bar.y1 + 0.1)

# S1's source keeps its own strap to the substrate ring, clear of src
box("m2", X_RING_WEST, tie.y1, X_RING_WEST + 0.78, ring_south + 0.78)
via("m1", "m2", X_RING_WEST + 0.1, ring_south + 0.1, X_RING_WEST + 0.68, ring_south + 0.68)

# GATE CLUSTER BESIDE S1
# Rb, Rrep and the four precharge switches sit next to S1, so the gate node stays short on the west side.
x = X_CORE + s1.width + 3.2
cluster_ends = []
for w, ng, gate, drain, source in ((SPRE_B["w"], SPRE_B["ng"], "pre", "vref", "gate"),
                                   (SPRE_R["w"], SPRE_R["ng"], "pre", "gate", "repg")):
    mos = device("nmos", w, 0.13, ng, x, Y_ROW_A, CHANNEL_1, gate, drain, source)
    cluster_ends.append(x + mos.width)
    x += mos.width + 2.6
tie = tap("ptap1", X_CORE + s1.width + 2.7, Y_TAP_A, x - 2.1)
drop(CHANNEL_1, "vss", tie, cluster_ends[0] + 1.3)
resistor("rhigh", RB, x, Y_ROW_A, CHANNEL_1, "vref", "gate")
x += 4.0
resistor("rhigh", RREP, x, Y_ROW_A, CHANNEL_1, "repg", "gate")
x += 4.0
resistor("rhigh", RAMBF, x, Y_ROW_A, CHANNEL_1, "amb", "ambf")
x += 6.0
well_start = x
cluster_ends = []
for w, ng, gate, drain, source in ((SPRE_B["w"], SPRE_B["ng"], "preb", "vref", "gate"),
                                   (SPRE_R["w"], SPRE_R["ng"], "preb", "gate", "repg")):
    mos = device("pmos", w, 0.13, ng, x, Y_ROW_A, CHANNEL_1, gate, drain, source)
    cluster_ends.append(x + mos.width)
    x += mos.width + 2.6
well_tap = tap("ntap1", well_start - 0.5, Y_TAP_A - 0.2, x - 2.1)
drop(CHANNEL_1, "vdd", well_tap, cluster_ends[0] + 1.3)
box("nwell", well_start - 1.6, Y_TAP_A - 0.6, x - 1.0, Y_ROW_A + 5.6)

# mode buffer, precharge inverter, trim inverters and DAC switches (nMOS)
x += 4.0
nmos_start = x
nmos_row = [
    (BUFFER[0][0], 1, "cold", "cold1", "vss"),
    (BUFFER[1][0], 1, "cold1", "cold2", "vss"),
    (BUFFER[2][0], 2, "cold2", "amb", "vss"),
    (MPRE_N["w"], 1, "pre", "preb", "vss"),
] + [(TRIM_INV[0], 1, "trim%d" % bit, "trimb%d" % bit, "vss") for bit in range(4)]
switch_row = [(SWITCH[bit], 1 if SWITCH[bit] < 8 else 2, "trim%d" % bit, "dac_sum", "d%d" % (bit + 1))
              for bit in range(4)]
switch_row += [(SWITCH[bit], 1 if SWITCH[bit] < 8 else 2, "trimb%d" % bit, "vdd", "d%d" % (bit + 1))
               for bit in range(4)]
tied = []
tied_ends = []
for w, ng, gate, drain, source in nmos_row:
    mos = device("nmos", w, 0.13, ng, x, Y_ROW_A, CHANNEL_1, gate, drain, source, tie=True)
    tied.append(mos)
    tied_ends.append(x + mos.width)
    x += mos.width + 2.6
nmos_tap_end = x - 1.6
tie = tap("ptap1", nmos_start - 1.0, Y_TAP_A, nmos_tap_end)
for mos in tied:
    bar = Bar(mos.gx(mos.strip_x(0)) - 0.145, mos.gy(-0.95), mos.gx(mos.strip_x(mos.ng)) + 0.145, mos.gy(-0.35))
    box("m2", bar.x1, tie.y2 - 0.1, bar.x2, bar.y1 + 0.1)
x += 1.0
switch_ends = []
for w, ng, gate, drain, source in switch_row:
    mos = device("nmos", w, 0.13, ng, x, Y_ROW_A, CHANNEL_1, gate, drain, source)
    switch_ends.append(x + mos.width)
    x += mos.width + 2.6
switch_tap = tap("ptap1", nmos_tap_end + 1.0, Y_TAP_A, x - 1.6)

# tap drops sit in the gap after a device, 0.6 um from the drops on either side
drop(CHANNEL_1, "vss", switch_tap, switch_ends[0] + 1.3)
drop(CHANNEL_1, "vss", Bar(nmos_start - 0.8, Y_TAP_A + 0.14, nmos_tap_end - 0.2, Y_TAP_A + 0.64),
     tied_ends[0] + 1.3)
xv = s1.x + 3.0
drop(CHANNEL_1, "vss", Bar(xv - 0.2, Y_TAP_A + 0.14, xv + 0.2, Y_TAP_A + 0.64), xv, width=1.0)

# the ring reaches the vss track, which is the top track of the channel below it, clear of the south
# row's own vss drops
for target in (X_CORE + 20.0, X_CORE + 60.0, X_CORE + 100.0):
    x_ring = target
    while any(abs(x_ring - other) < 2.5 for other in CHANNEL_1.reach["vss"]):
        x_ring += 0.5
    via("m1", "m3", x_ring - 1.0, ring_south + 0.14, x_ring + 1.0, ring_south + 0.64)
    vwire("m3", x_ring, CHANNEL_1.y("vss") - 0.3, ring_south + 0.64, 2.0)
    via("m3", "m4", x_ring - 1.0, CHANNEL_1.y("vss") - 0.5, x_ring + 1.0, CHANNEL_1.y("vss") + 0.5)
    CHANNEL_1.touch("vss", x_ring)

# pMOS of the south row in one n-well
x += 3.0
pmos_start = x
pmos_row = [
    (BUFFER[0][1], 1, "cold", "cold1", "vdd"),
    (BUFFER[1][1], 2, "cold1", "cold2", "vdd"),
    (BUFFER[2][1], 4, "cold2", "amb", "vdd"),
    (MPRE_P["w"], 2, "pre", "preb", "vdd"),
] + [(TRIM_INV[1], 1, "trim%d" % bit, "trimb%d" % bit, "vdd") for bit in range(4)]
tied = []
tied_ends = []
for w, ng, gate, drain, source in pmos_row:
    mos = device("pmos", w, 0.13, ng, x, Y_ROW_A, CHANNEL_1, gate, drain, source, tie=True)
    tied.append(mos)
    tied_ends.append(x + mos.width)
    x += mos.width + 2.6
pmos_tap_end = x - 1.6
well_tap = tap("ntap1", pmos_start - 1.0, Y_TAP_A - 0.2, pmos_tap_end)
for mos in tied:
    bar = Bar(mos.gx(mos.strip_x(0)) - 0.145, mos.gy(-0.95), mos.gx(mos.strip_x(mos.ng)) + 0.145, mos.gy(-0.35))
    box("m2", bar.x1, well_tap.y2 - 0.1, bar.x2, bar.y1 + 0.1)
drop(CHANNEL_1, "vdd", well_tap, tied_ends[0] + 1.3)
box("nwell", pmos_start - 1.6, Y_TAP_A - 0.6, x - 1.0, Y_ROW_A + 5.6)

# AMBIENT TERMINATION
# S2, Camb and Ramb end the south row, with rfin at the south edge under Ramb. Camb reaches below the row,
# because the bias rows stand above it.
x += 3.0
s2 = Mos("nmos", S2["w"] / S2["ng"], S2["l"], S2["ng"], x, Y_ROW_A)
bar = s2.gate(0, S2["ng"] - 1)
drop(CHANNEL_1, "ambf", extend(bar, x - 0.7), x - 0.7)
ramb_bar = s2.drain(s2.odd(), yc=s2.wf / 2, height=3.0)
bar = s2.source(s2.even())
tie = tap("ptap1", x - 0.5, Y_TAP_A, x + s2.width + 2.0)
box("m2", bar.x1, tie.y2 - 0.1, bar.x2, bar.y1 + 0.1)
xv = x + s2.width + 1.3
drop(CHANNEL_1, "vss", Bar(xv - 0.2, Y_TAP_A + 0.14, xv + 0.2, Y_TAP_A + 0.64), xv, width=1.0)

# Camb, its Metal5 plate (ramb) joined to S2's drain bar on Metal5
X_CAMB = x + s2.width + 3.6
Y_CAMB = Y_CORE - 3.0 - CAMB["l"]                      # plate just under the tap of the first bias row
mim(CAMB["w"], CAMB["l"], X_CAMB, Y_CAMB)
via("m2", "m5", ramb_bar.x1, ramb_bar.y1, ramb_bar.x2, ramb_bar.y2)
box("m5", ramb_bar.x1, ramb_bar.y1, X_CAMB, ramb_bar.y2)

# Ramb at the plate's south-east corner, its top terminal on a TopMetal1 strap from Camb's top plate
Y_BOTTOM = Y_CAMB - 0.6
x = X_CAMB + CAMB["w"] + 1.6
ramb = Resistor("rppd", RAMB["w"], RAMB["l"], x, Y_BOTTOM + 1.0)
bar = ramb.north
via("m1", "m5", bar.x1, bar.y1, bar.x2, bar.y2)
box("m5", bar.x1, bar.yc - 1.1, bar.x2, bar.yc + 1.1)
box("tm1", X_CAMB + CAMB["w"] - 2.0, bar.yc - 1.0, bar.x2, bar.yc + 1.0)
via_array("topvia1", bar.x1 + 0.05, bar.yc - 0.3, bar.x2 - 0.4, bar.yc + 0.3, size=0.42, space=0.42)
bar = ramb.south
via("m1", "m2", bar.x1, bar.y1, bar.x2, bar.y2)
box("m2", bar.xc - 1.0, Y_BOTTOM, bar.xc + 1.0, bar.y2)
label("rfin", "m2", bar.xc, Y_BOTTOM + 0.5)


# BIAS ROW: REFERENCE AND REPLICA, ABBA WITH A DUMMY AT EACH END, AND THEIR CASCODES
Y_ROW_1 = Y_CORE
ARRAY_NETS = ["nbias", "dac_sum", "d1", "d2", "d3", "d4", "lad_mirror", "vcp"]
CHANNEL_2 = Channel(Y_ROW_1 + 6.6, [
    "vref", "repg", "rmid", "repmid", "vcas", "vcas_rep", "rep"] + ARRAY_NETS + ["vss"])

PATTERN = "ABBAABBA"
unit_ng = MREF["ng"]
pair_ng = len(PATTERN) * unit_ng + 2
reference = Mos("nmos", MREF["w"] / unit_ng, MREF["l"], pair_ng, X_CENTRE, Y_ROW_1)
reference.dummy_gate(0, 0)
reference.dummy_gate(pair_ng - 1, pair_ng)
groups = []
for index, side in enumerate(PATTERN):
    first = 1 + index * unit_ng
    if groups and groups[-1][2] == side:
        groups[-1][1] = first + unit_ng - 1
    else:
        groups.append([first, first + unit_ng - 1, side])
for first, last, side in groups:
    bar = reference.gate(first, last)
    finger = (first + last) // 2
    drop(CHANNEL_2, "vref" if side == "A" else "repg", bar, reference.gx(reference.finger_x(finger)))
a_drains = [1 + index * unit_ng + k for index, side in enumerate(PATTERN) if side == "A" for k in (1, 3)]
b_drains = [1 + index * unit_ng + k for index, side in enumerate(PATTERN) if side == "B" for k in (1, 3)]
bar = reference.drain(a_drains, yc=1.6)
drop(CHANNEL_2, "rmid", bar, reference.gx(reference.strip_x(18)))
bar = reference.drain(b_drains, yc=3.9)
drop(CHANNEL_2, "repmid", bar, reference.gx(reference.strip_x(12)))
sources = [0, pair_ng] + list(range(1, pair_ng, 2))
bar = reference.source(sources)
Y_TAP_1 = Y_ROW_1 - 2.3
tie = tap("ptap1", X_CENTRE - 0.5, Y_TAP_1, X_CENTRE + reference.width + 0.5)
box("m2", bar.x1, tie.y2 - 0.1, bar.x2, bar.y1 + 0.1)
drop(CHANNEL_2, "vss", bar, reference.gx(reference.strip_x(pair_ng - 1)))

x = X_CENTRE + reference.width + 2.6
mrc = device("nmos", MRC["w"], MRC["l"], MRC["ng"], x, Y_ROW_1, CHANNEL_2, "vcas", "vref", "rmid")
x += mrc.width + 2.6
mrepc = device("nmos", MREPC["w"], MREPC["l"], MREPC["ng"], x, Y_ROW_1, CHANNEL_2, "vcas_rep", "rep", "repmid")
x += mrepc.width + 2.6
tap("ptap1", X_CENTRE + reference.width + 1.5, Y_TAP_1, x - 1.6, metal2=False)


# BENCH-CURRENT ARRAY
# Every finger is 1 um x 2 um with its gate on nbias and its source on vss, so only the drains differ.
# Pairs of fingers share a drain strip and are spread over four rows in point symmetry about the array's
# centre. The odd finger of Mb ends the last row, ahead of that row's separate dummy.
ARRAY_ROWS, ARRAY_PAIRS = 4, 31
DRAIN_NET = dict(Mb="nbias", Mu0="dac_sum", Mu1="d1", Mu2="d2", Mu3="d3", Mu4="d4", Ml="lad_mirror",
                 Mbias_sink="vcp")


def array_assignment():
    centre_row, centre_col = (ARRAY_ROWS - 1) / 2, (ARRAY_PAIRS - 1) / 2
    slots = [(row, col) for row in range(ARRAY_ROWS // 2) for col in range(ARRAY_PAIRS)]
    slots.sort(key=lambda slot: ((slot[0] - centre_row) ** 2 * 4 + (slot[1] - centre_col) ** 2, slot))
    grid = {}

    def put(slot, first, second):
        row, col = slot
        grid[(row, col)] = first
        grid[(ARRAY_ROWS - 1 - row, ARRAY_PAIRS - 1 - col)] = second

    remaining = {name: fingers // 2 for name, fingers in ARRAY.items()}
    order = iter(slots)
    put(next(order), "Mu1", "Mb")
    remaining["Mu1"] -= 1
    remaining["Mb"] -= 1
    for name in ("Mu2", "Mu3", "Mbias_sink", "Mu4"):
        while remaining[name]:
            put(next(order), name, name)
            remaining[name] -= 2
    big = ["Mu0", "Ml", "Mb"]
    placed = {name: 0 for name in big}
    total = {name: remaining[name] // 2 for name in big}
    for slot in order:
        name = min(big, key=lambda n: (placed[n] + 1) / total[n] if placed[n] < total[n] else 9)
        put(slot, name, name)
        placed[name] += 1
    assert all(placed[name] == total[name] for name in big)
    return grid


grid = array_assignment()


def array_row(row, y, channel):
    ng = 2 * ARRAY_PAIRS + 2
    mos = Mos("nmos", UNIT["wf"], UNIT["l"], ng, X_ARRAY, y)
    last_live = ng - 1 if row == ARRAY_ROWS - 1 else ng - 2
    mos.dummy_gate(0, 0)
    if last_live == ng - 2:
        mos.dummy_gate(ng - 1, ng)
    bar = mos.gate(1, last_live)
    drop(channel, "nbias", bar, mos.gx(mos.strip_x(31)))
    for col in range(ARRAY_PAIRS):
        strip = 2 * col + 2
        bar = mos.drain([strip])
        drop(channel, DRAIN_NET[grid[(row, col)]], bar, mos.gx(mos.strip_x(strip)))
    sources = [0] + list(range(1, ng, 2))
    if last_live == ng - 1:
        bar = mos.drain([ng])
        drop(channel, "nbias", bar, mos.gx(mos.strip_x(ng)))
    else:
        sources.append(ng)
    bar = mos.source(sources)
    end = X_ARRAY + mos.width
    if last_live == ng - 1:
        dummy = Mos("nmos", UNIT["wf"], UNIT["l"], 1, end + 0.6, y)
        dummy.dummy_gate(0, 0)
        dummy_bar = dummy.source([0, 1])
        box("m2", bar.x2 - 0.2, bar.y1, dummy_bar.x2, bar.y2)
        end += 0.6 + dummy.width
    tie = tap("ptap1", X_ARRAY - 0.5, y - 2.3, end + 0.5)
    box("m2", bar.x1, tie.y2 - 0.1, bar.x2, bar.y1 + 0.1)
    drop(channel, "vss", bar, mos.gx(mos.strip_x(1)))


array_row(0, Y_ROW_1, CHANNEL_2)


# BIAS ROW: CASCODE DIVIDER AND THE REGULATOR'S LOADS
Y_ROW_2 = CHANNEL_2.top + 2.6
CHANNEL_3 = Channel(Y_ROW_2 + RC2["l"] + 1.2, [
    "vdd", "vcas", "ota_ref", "vcas_rep"] + ARRAY_NETS + ["vss"])


x = X_CENTRE
resistor("rppd", RC1, x, Y_ROW_2, CHANNEL_3, "vcas", "vdd")
x += 4.0
resistor("rppd", RC2, x, Y_ROW_2, CHANNEL_3, "vss", "vcas")
x += 6.0
load_start = x
load_ends = []
for width, drain in ((OTA_LOAD["w_ref"], "ota_ref"), (OTA_LOAD["w_rep"], "vcas_rep")):
    mos = device("nmos", width, OTA_LOAD["l"], 1, x, Y_ROW_2, CHANNEL_3, "ota_ref", drain, "vss", tie=True)
    load_ends.append(x + mos.width)
    x += mos.width + 2.6
tie = tap("ptap1", load_start - 0.5, Y_ROW_2 - 2.3, x - 2.1)
box("m2", load_start, tie.y2 - 0.1, x - 2.6, Y_ROW_2 - 0.9)
drop(CHANNEL_3, "vss", tie, load_ends[0] + 1.3)

array_row(1, Y_ROW_2, CHANNEL_3)


# BIAS ROW: DAC AND LADDER CASCODES
Y_ROW_3 = CHANNEL_3.top + 2.6
CHANNEL_4 = Channel(Y_ROW_3 + 2.4, ["pdiode", "ibias", "lad"] + ARRAY_NETS + ["vss"])
x = X_CENTRE
for gate, drain, source in (("ibias", "pdiode", "dac_sum"), ("ibias", "lad", "lad_mirror")):
    mos = device("nmos", CASCODE["w"], CASCODE["l"], CASCODE["ng"], x, Y_ROW_3, CHANNEL_4, gate, drain, source)
    tap("ptap1", x - 0.5, Y_ROW_3 - 2.3, x + mos.width + 0.5, metal2=False)
    x += mos.width + 2.6

array_row(2, Y_ROW_3, CHANNEL_4)


# BIAS ROW: BENCH-CURRENT CASCODE
Y_ROW_4 = CHANNEL_4.top + 2.6
# the two empty tracks below vss keep the MIM islands clear of the plates above
CHANNEL_5 = Channel(Y_ROW_4 + 2.4, ["ibias", "vref", "vcas", "vcas_rep"] + ARRAY_NETS + ["empty1", "empty2", "vss"])
x = X_CENTRE
mos = device("nmos", CASCODE["w"], CASCODE["l"], CASCODE["ng"], x, Y_ROW_4, CHANNEL_5, "ibias", "ibias", "nbias")
tap("ptap1", x - 0.5, Y_ROW_4 - 2.3, x + mos.width + 0.5, metal2=False)

array_row(3, Y_ROW_4, CHANNEL_5)


# PMOS ROWS IN ONE N-WELL: REFERENCE MIRROR, REGULATOR AND CASCODE BIAS
# Mpd and Mpo are interleaved in one row, and their low-voltage cascodes Mpdc and Mpoc sit in the row above.
Y_ROW_5 = CHANNEL_5.top + 3.2
MIRROR_WF = MPD["w"] / MPD["ng"]
CHANNEL_6 = Channel(Y_ROW_5 + MIRROR_WF + 1.2, [
    "vdd", "pdiode", "pdiode_top", "vref_top", "vcp", "ota_tail", "vcas_rep", "ota_ref", "repmid", "rmid",
    "vss"])
mirror_pairs = (MPD["ng"] + MPO["ng"]) // 2
diode_pairs = {6, mirror_pairs - 7}
mirror_ng = 2 * mirror_pairs + 2
mirror = Mos("pmos", MIRROR_WF, MPD["l"], mirror_ng, X_CENTRE, Y_ROW_5)
mirror.dummy_gate(0, 0)
mirror.dummy_gate(mirror_ng - 1, mirror_ng)
bar = mirror.gate(1, mirror_ng - 2)
drop(CHANNEL_6, "pdiode", bar, mirror.gx(mirror.strip_x(25)))
diode_strips = [2 * pair + 2 for pair in sorted(diode_pairs)]
output_strips = [2 * pair + 2 for pair in range(mirror_pairs) if pair not in diode_pairs]
bar = mirror.drain(diode_strips, yc=MIRROR_WF * 0.3)
drop(CHANNEL_6, "pdiode_top", bar, mirror.gx(mirror.strip_x(diode_strips[0])))
bar = mirror.drain(output_strips, yc=MIRROR_WF * 0.7)
drop(CHANNEL_6, "vref_top", bar, mirror.gx(mirror.strip_x(30)))
bar = mirror.source([0, mirror_ng] + list(range(1, mirror_ng, 2)))
well_tap = tap("ntap1", X_CENTRE - 0.5, Y_ROW_5 - 2.5, X_CENTRE + mirror.width + 0.5)
box("m2", bar.x1, well_tap.y2 - 0.1, bar.x2, bar.y1 + 0.1)
drop(CHANNEL_6, "vdd", bar, mirror.gx(mirror.strip_x(3)))

x = X_CENTRE + mirror.width + 3.0
tied_start = x
for size, ng, gate, drain in ((OTA_TAIL, 1, "vcp", "ota_tail"), (BIAS_DIODE, 1, "vcp", "vcp")):
    mos = device("pmos", size["w"], size["l"], ng, x, Y_ROW_5, CHANNEL_6, gate, drain, "vdd", tie=True)
    box("m2", x, well_tap.y2 - 0.1, x + mos.width, Y_ROW_5 - 0.9)
    x += mos.width + 2.6
box("m2", tied_start - 3.5, well_tap.y1, x - 2.6, well_tap.y2)
for size, gate, drain in ((OTA_PAIR, "repmid", "vcas_rep"), (OTA_PAIR, "rmid", "ota_ref")):
    mos = device("pmos", size["w"], size["l"], size["ng"], x, Y_ROW_5, CHANNEL_6, gate, drain, "ota_tail")
    x += mos.width + 2.6
tap("ntap1", tied_start - 0.5, Y_ROW_5 - 2.5, x - 2.1)
X_WELL_END = x

Y_ROW_6 = CHANNEL_6.top + 2.6
CHANNEL_7 = Channel(Y_ROW_6 + MIRROR_WF + 1.2, ["vdd", "pdiode", "pdiode_top", "vref_top", "vcp", "vref", "vss"])
x = X_CENTRE
cascode_ends = []
for size, drain, source in ((MPOC, "vref", "vref_top"), (MPDC, "pdiode", "pdiode_top")):
    mos = device("pmos", size["w"], size["l"], size["ng"], x, Y_ROW_6, CHANNEL_7, "vcp", drain, source)
    cascode_ends.append(x + mos.width)
    x += mos.width + 2.6
well_tap = tap("ntap1", X_CENTRE - 0.5, Y_ROW_6 - 2.5, x - 2.1)
drop(CHANNEL_7, "vdd", well_tap, cascode_ends[0] + 1.3)
box("nwell", X_CENTRE - 1.2, Y_ROW_5 - 3.0, X_WELL_END, Y_ROW_6 + MIRROR_WF + 0.6)

drop(CHANNEL_2, "vcas", Bar(X_SPINE - 1.8, vcas_bar[0], X_SPINE - 1.0, vcas_bar[1]), X_SPINE - 1.5)


# CAPACITORS
# The bias capacitors stand east of the pMOS rows, over the top of the array. Each Metal5 plate is vss and
# lies over the top track of the channel below it. The top plate reaches its net's track through
# TopMetal1, a TopVia1 and a Metal5 island.
Y_VSS_5 = CHANNEL_5.y("vss")
Y_CAPS = Y_VSS_5 + 0.3
x = X_WELL_END + 4.0
for size, net in ((CREF, "vref"), (CCAS, "vcas"), (COTA, "vcas_rep"), (CBIAS, "ibias")):
    cap = mim(size["w"], size["l"], x, Y_CAPS)
    via("m4", "m5", x, Y_VSS_5 - 0.3, x + size["w"], Y_VSS_5 + 0.8)
    CHANNEL_5.touch("vss", x)
    CHANNEL_5.touch("vss", x + size["w"])
    x_tap = x + size["w"] / 2
    mim_top_tap(cap, x_tap, CHANNEL_5.y(net))
    via("m4", "m5", x_tap - 0.5, CHANNEL_5.y(net) - 0.25, x_tap + 0.5, CHANNEL_5.y(net) + 0.25)
    CHANNEL_5.touch(net, x_tap)
    x += size["w"] + 6.0

# Cmid above the RF core: plate to the vss spine on Metal5, top plate to Rmid through Metal5 and Metal4
rmid = Resistor("rppd", RMID["w"], RMID["l"], X_CORE_END + 4.0, Y_CASC - 1.0)
terminal_m2(rmid.south)
X_CMID = X_CORE_END + 12.0 - CMID["w"]
Y_CMID = drain_bus[1] + 2.8
cmid = mim(CMID["w"], CMID["l"], X_CMID, Y_CMID)
X_MIDDAMP = X_CORE_END + 14.0
Y_ISLAND = drain_bus[1] - 1.2
mim_top_tap(cmid, X_CORE_END + 8.0, Y_ISLAND)
box("m5", X_CORE_END + 6.9, Y_ISLAND - 0.9, X_MIDDAMP + 1.0, Y_ISLAND + 0.9)
via("m4", "m5", X_MIDDAMP - 1.0, Y_ISLAND - 0.9, X_MIDDAMP + 1.0, Y_ISLAND + 0.9)
vwire("m4", X_MIDDAMP, rmid.north.y1, Y_ISLAND + 0.9, 2.0)
via("m1", "m4", X_MIDDAMP - 1.0, rmid.north.y1, X_MIDDAMP + 1.0, rmid.north.y2)

# Cdd west of Cmid, its Metal5 plate joined to Cmid's (vss). Rdd stands above it, its south end on the
# drain pin's Metal5 and its north end on a Metal5 island that Cdd's top plate reaches through TopMetal1.
X_CDD = X_CMID - 6.0 - CDD["w"]
cdd = mim(CDD["w"], CDD["l"], X_CDD, Y_CMID)
box("m5", X_CDD + CDD["w"] - 2.0, Y_CMID + 2.0, X_CMID + 2.0, Y_CMID + 8.0)
rdd = Resistor("rppd", RDD["w"], RDD["l"], X_DRAIN + 6.0, Y_CMID + CDD["l"] + 4.0)
bar = rdd.south
via("m1", "m5", bar.x1, bar.y1, bar.x2, bar.y2)
box("m5", X_DRAIN, bar.y1 - 0.5, bar.x2, bar.y2 + 0.5)
bar = rdd.north
via("m1", "m5", bar.x1, bar.y1, bar.x2, bar.y2)
box("m5", bar.x1, bar.yc - 1.1, bar.x2, bar.yc + 1.1)
X_DD = X_CDD + 2.0
box("tm1", X_DD - 1.5, Y_CMID + CDD["l"] - 2.0, X_DD + 1.5, bar.yc + 1.5)
via_array("topvia1", X_DD - 0.9, bar.yc - 0.9, X_DD + 0.9, bar.yc + 0.9, size=0.42, space=0.42)


# SPINES
CHANNELS = [CHANNEL_1, CHANNEL_2, CHANNEL_3, CHANNEL_4, CHANNEL_5, CHANNEL_6, CHANNEL_7]
SPINE_NETS = ["vss", "vdd", "gate", "vref", "repg", "rmid", "repmid", "vcas", "vcas_rep", "ota_ref", "dac_sum",
              "d1", "d2", "d3", "d4", "nbias", "lad_mirror", "vcp", "pdiode", "pdiode_top", "vref_top", "ibias",
              "lad"]
x = X_SPINE + 1.0
for net in SPINE_NETS:
    width = 2.0 if net in ("vss", "vdd") else 0.5
    x += width / 2
    used = [channel for channel in CHANNELS if net in channel.tracks and channel.reach[net]]
    if len(used) > 1:
        spine(net, x, used, width)
    x += width / 2 + 0.6

# Cmid's plate joins the vss spine
box("m5", X_CMID + CMID["w"], Y_CMID + 2.0, SPINES["vss"], Y_CMID + 6.0)


# PINS
Y_TOP = max(Y_CAPS + CREF["l"], Y_CMID + CMID["l"], CHANNEL_7.top) + 1.0
vwire("m5", X_DRAIN, drain_bus[0], Y_TOP, 8.0)
label("drain", "m5", X_DRAIN, Y_TOP - 0.5)
for net in ("ibias", "nbias", "vss", "vdd"):
    ys = [channel.y(net) for channel in CHANNELS if net in channel.tracks and channel.reach[net]]
    label(net, "m5", SPINES[net], max(ys))
for net in ("trim0", "trim1", "trim2", "trim3", "cold", "pre"):
    label(net, "m4", max(CHANNEL_1.reach[net]) + 0.2, CHANNEL_1.y(net))
label("rep", "m4", max(CHANNEL_2.reach["rep"]) + 0.2, CHANNEL_2.y("rep"))
label("lad", "m4", max(CHANNEL_4.reach["lad"]) + 0.2, CHANNEL_4.y("lad"))

for channel in CHANNELS:
    channel.draw()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("acl_core: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
