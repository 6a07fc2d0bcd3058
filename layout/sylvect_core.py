# Run as: klayout -zz -r layout/sylvect_core.py -rd out=build/gds/sylvect_core.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder so that library SG13_dev loads.
import pya

GRID = 0.005
DBU = 0.001

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL3: (30, 2), METAL2: (10, 2)}
TEXT = {METAL3: (30, 25), METAL2: (10, 25)}

# RULE VALUES USED BELOW
TRACK = 0.26          # Metal2 track and Metal3 trunk width
TRACK_PITCH = 0.48    # 0.22 space keeps clear of the wide-line rules
VIA = 0.19
CONT_SIZE = 0.16
RING = 1.40           # guard ring strip from the array's first and last device

layout = pya.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"
top = layout.create_cell("sylvect_core")
library = pya.Library.library_by_name("SG13_dev")
layers = {}


def snap(value):
    return round(value / GRID) * GRID


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(spec[0], spec[1])
    return layers[spec]


def box(spec, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer(spec)).insert(pya.DBox(x1, y1, x2, y2))


def square(spec, x, y, size):
    box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(spec, x1, y1, x2, y2, name):
    box(PIN[spec], x1, y1, x2, y2)
    top.shapes(layer(TEXT[spec])).insert(pya.DText(name, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


# VIAS
# Each via sits in a pad of the lower and upper metal, 0.05 past the cut on the
# long side so that the end-cap rules hold whichever way the wire leaves.
def via1(x, y):
    square(VIA1, x, y, VIA)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(METAL2, x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)


def via2(x, y):
    square(VIA2, x, y, VIA)
    box(METAL2, x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)
    box(METAL3, x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)


def via3(x, y):
    square(VIA3, x, y, VIA)
    box(METAL3, x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)
    box(METAL4, x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)


def via4(x, y):
    square(VIA4, x, y, VIA)
    box(METAL4, x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)
    box(METAL5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def hwire(spec, x1, x2, y, width=TRACK):
    box(spec, x1, y - width / 2, x2, y + width / 2)


def vwire(spec, x, y1, y2, width=TRACK):
    box(spec, x - width / 2, y1, x + width / 2, y2)


# DEVICES
class Device:
    """One kit PCell with its strips, fingers and the nets of its terminals."""

    def __init__(self, kind, w, l, ng, source, drain, gate, dummy=False, below=False):
        self.kind = kind
        self.dummy = dummy
        self.below = below
        self.w, self.l, self.ng = w, l, ng
        self.source, self.drain, self.gate = source, drain, gate
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        cell = "nmosHV" if self.kind == "n" else "pmosHV"
        declaration = library.layout().pcell_declaration(cell)
        parameters = {"w": "%gu" % self.w, "l": "%gu" % self.l, "ng": "%d" % self.ng}
        variant = layout.add_pcell_variant(library, declaration.id(), parameters)
        top.insert(pya.DCellInstArray(variant, pya.DTrans(pya.DVector(self.x, self.y))))

    def strips(self):
        return [self.x + i * self.pitch + 0.15 for i in range(self.ng + 1)]

    def strip_net(self, index):
        return self.source if index % 2 == 0 else self.drain

    def fingers(self):
        return [(self.x + i * self.pitch + 0.34, self.x + i * self.pitch + 0.34 + self.l) for i in range(self.ng)]

    @property
    def top_edge(self):
        return self.y + self.finger

    @property
    def right(self):
        return self.x + self.width

    def gate_bar(self):
        # Poly bar over the finger ends, one contact row, Metal1 over it. Returns the Metal1 centre line.
        # A device in a unit array whose gate is not the array's gate line takes its bar below the active.
        if self.below:
            y0, sign = self.y, -1.0
        else:
            y0, sign = self.top_edge, 1.0
        first, last = self.fingers()[0][0], self.fingers()[-1][1]
        box(GATPOLY, first, y0 + sign * 0.10, last, y0 + sign * 0.56)
        for left, right in self.fingers():
            count = max(1, int((right - left - 0.14 + 0.18) / 0.5))
            span = (count - 1) * 0.5
            centre = (left + right) / 2
            for k in range(count):
                square(CONT, centre - span / 2 + k * 0.5, y0 + sign * 0.38, CONT_SIZE)
        box(METAL1, first + 0.02, y0 + sign * 0.25, last - 0.02, y0 + sign * 0.51)
        return y0 + sign * 0.38

    def connect(self, tracks):
        # Every strip takes a via to its net's track; strips reach tracks below the active by a Metal1 leg.
        for index, x in enumerate(self.strips()):
            net = self.strip_net(index)
            y = tracks[net]
            if y > self.top_edge - 0.30 + 1e-6:
                raise ValueError("track of %s above the strips of a %gu/%gu device" % (net, self.w, self.l))
            if y < self.y + 0.15:
                box(METAL1, x - 0.08, y, x + 0.08, self.y + 0.01)
            via1(x, y)

    def gate_leg(self, tracks):
        # A Metal1 leg down the middle of the first finger from the gate bar to the gate track.
        bar = self.gate_bar()
        left, right = self.fingers()[0]
        x = (left + right) / 2
        y = tracks[self.gate]
        box(METAL1, x - 0.08, min(y, bar), x + 0.08, max(y, bar))
        via1(x, y)
        return x

    def tie_gate(self):
        # Dummy: gate bar joined to the first strip, so gate, source and drain all sit on the rail.
        self.gate_bar()
        if self.below:
            box(METAL1, self.x + 0.045, self.y - 0.51, self.x + 0.50, self.y + 0.45)
        else:
            box(METAL1, self.x + 0.045, self.top_edge - 0.45, self.x + 0.50, self.top_edge + 0.51)


# ROWS
# A row is a line of devices on one active baseline. Metal2 tracks run along it, one a net, over the
# active where every device is tall enough and in a channel below it otherwise. Gates reach their
# track by a leg, or join one Metal1 line when the whole row shares a gate. A tap strip runs on top.
class Row:
    def __init__(self, kind, items, nets, gate_line=None, tap=True, gap=1.0, ring=False, pitch=TRACK_PITCH, align="bottom"):
        self.kind = kind
        self.ring = ring
        self.align = align
        self.items = items
        self.nets = nets
        self.gate_line = gate_line
        self.tap = tap
        self.gap = gap
        self.devices = [item for item in items if isinstance(item, Device)]
        self.low = min(device.finger for device in self.devices)
        self.high = max(device.finger for device in self.devices)
        # Top-aligned rows put every gate bar on one line and reach all tracks from the tallest device.
        first = (self.high if align == "top" else self.low) - 0.30
        self.offsets = {net: first - i * pitch for i, net in enumerate(nets)}
        # Lowest and highest extents relative to the active baseline
        self.bottom = min(-0.18, min(self.offsets.values()) - 0.15)
        if any(device.below for device in self.devices):
            self.bottom = min(self.bottom, -0.60)
        self.tap_activ = (self.high + 0.74, self.high + 1.08)
        self.top = self.tap_activ[1] + 0.03 if tap else self.high + 0.56

    def draw(self, x, y, rail):
        self.y = y
        self.tracks = {net: y + offset for net, offset in self.offsets.items()}
        self.reach = {}
        cursor = x
        for item in self.items:
            if isinstance(item, Device):
                item.place(cursor, y + (self.high - item.finger if self.align == "top" else 0.0))
                cursor = item.right + self.gap
            else:
                cursor += item
        self.x0, self.x1 = x, cursor - self.gap

        for device in self.devices:
            device.connect(self.tracks)
            if device.dummy:
                device.tie_gate()
            elif self.gate_line is None or device.gate != self.gate_line:
                self.mark(device.gate, device.gate_leg(self.tracks))
            else:
                device.gate_bar()
            for index, strip in enumerate(device.strips()):
                self.mark(device.strip_net(index), strip)

        active = [device for device in self.devices if not device.dummy and device.gate == self.gate_line]
        if self.gate_line is not None and active:
            bar = y + self.high + 0.38
            start = active[0].x - 0.40
            box(METAL1, start - 0.20, bar - 0.13, active[-1].right - 0.30, bar + 0.13)
            via1(start, bar)
            self.gate_y = bar
            self.gate_x = start
        elif self.gate_line is not None:
            self.gate_line = None

        if self.tap:
            self.draw_tap(rail)

    def mark(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw_tap(self, rail):
        # The tap strip drops a Metal1 leg at its right end to the rail's track.
        y1, y2 = self.y + self.tap_activ[0], self.y + self.tap_activ[1]
        left, right = self.x0 - 0.60, self.x1 + 0.90
        if self.ring:
            left, right = self.x0 - RING, self.x1 + RING
        box(ACTIV, left, y1, right, y2)
        if self.kind == "n":
            box(PSD, left - 0.03, y1 - 0.03, right + 0.03, y2 + 0.03)
        # In a ring the strip's contacts keep clear of the ring's own contact columns.
        inset = 0.60 if self.ring else 0.0
        count = int((right - left - 0.30 - 2 * inset) / 0.5)
        for k in range(count):
            square(CONT, left + inset + 0.23 + k * 0.5, (y1 + y2) / 2, CONT_SIZE)
        box(METAL1, left + 0.10, (y1 + y2) / 2 - 0.13, right - 0.05, (y1 + y2) / 2 + 0.13)
        if self.ring:
            return
        leg = right - 0.30
        track = self.tracks[rail]
        box(METAL1, leg - 0.08, track, leg + 0.08, (y1 + y2) / 2)
        via1(leg, track)
        self.mark(rail, leg)


def side_tap(x, y1, y2, net_y):
    # Vertical N-well tap, tied by a via to its net's track where it crosses it.
    box(ACTIV, x - 0.17, y1, x + 0.17, y2)
    count = int((y2 - y1 - 0.30) / 0.5)
    for k in range(count):
        square(CONT, x, y1 + 0.23 + k * 0.5, CONT_SIZE)
    box(METAL1, x - 0.13, y1 + 0.02, x + 0.13, y2 - 0.02)
    box(METAL1, x - 0.105, net_y - 0.145, x + 0.105, net_y + 0.145)
    via1(x, net_y)


def guard_ring(rows, kind, rail):
    # Tap strips down both sides and under the first row close the ring with the rows' own top strips.
    first, last = rows[0], rows[-1]
    x0, x1 = first.x0, first.x1
    y1 = first.y - 0.85
    y2 = last.y + last.tap_activ[1]
    for left in (x0 - RING, x1 + RING - 0.34):
        box(ACTIV, left, y1, left + 0.34, y2)
        if kind == "n":
            box(PSD, left - 0.03, y1 - 0.03, left + 0.37, y2 + 0.03)
        strips = [(row.y + row.tap_activ[0] - 0.30, row.y + row.tap_activ[1] + 0.30) for row in rows]
        strips.append((y1 - 0.30, y1 + 0.64))
        count = int((y2 - y1 - 0.30) / 0.5)
        for k in range(count):
            y = y1 + 0.23 + k * 0.5
            if not any(low < y < high for low, high in strips):
                square(CONT, left + 0.17, y, CONT_SIZE)
        box(METAL1, left + 0.04, y1 + 0.02, left + 0.30, y2 - 0.02)
        for row in rows:
            via1(left + 0.17, row.tracks[rail])
            row.mark(rail, left + 0.17)
    box(ACTIV, x0 - RING, y1, x1 + RING, y1 + 0.34)
    if kind == "n":
        box(PSD, x0 - RING - 0.03, y1 - 0.03, x1 + RING + 0.03, y1 + 0.37)
    count = int((x1 - x0 + 2 * RING - 1.50) / 0.5)
    for k in range(count):
        square(CONT, x0 - RING + 0.83 + k * 0.5, y1 + 0.17, CONT_SIZE)
    box(METAL1, x0 - RING + 0.04, y1 + 0.04, x1 + RING - 0.04, y1 + 0.30)
    return y1


def nwell(x1, y1, x2, y2):
    box(NWELL, x1, y1, x2, y2)


# CIRCUIT
def nmos(w, l, ng, source, drain, gate, dummy=False, below=False):
    return Device("n", w, l, ng, source, drain, gate, dummy=dummy, below=below)


def pmos(w, l, ng, source, drain, gate, dummy=False, below=False):
    return Device("p", w, l, ng, source, drain, gate, dummy=dummy, below=below)


# NMOS unit array, point-symmetric about its centre unit. Rows 6 to 10 mirror rows 4 to 0.
# R are the halves of the 16-unit NMOS diode, D dummies. The eleventh Y and X units, which have no
# partner, sit either side of the centre.
NMOS_MAP = [
    "Y  R  G3 R  X",
    "R  X  G2 Y  R",
    "G3 Y  R  X  G3",
    "Y  G2 X  G1 R",
    "X  R  Y  R  G3",
    "D  Y  G0 X  D",
]
NMOS_CELLS = {"Y": ("Y", "NGATE"), "X": ("X", "NGATE"), "R": ("NDIODE", "NDIODE")}
for bit in range(4):
    NMOS_CELLS["G%d" % bit] = ("Y_G%d" % bit, "NGATE")

# PMOS unit array, point-symmetric about its centre unit. Rows 5 to 8 mirror rows 3 to 0.
# P are the halves of the 16-unit PMOS diode, C of its copy, D dummies. The eleventh node-1 unit and
# the single node-2 unit, which have no partner, sit either side of the centre.
PMOS_MAP = [
    "A  P  13 C  23 P  A  D  22",
    "C  23 P  12 A  C  13 P  23",
    "P  A  C  21 P  11 C  A  13",
    "13 C  22 D  23 D  12 P  C",
    "C  P  D  A  10 20 D  P  C",
]
PMOS_CELLS = {"A": ("N1", "PGATE"), "P": ("IDAC", "IDAC"), "C": ("NCOPY", "IDAC")}
for bit in range(4):
    PMOS_CELLS["1%d" % bit] = ("N1_G%d" % bit, "PGATE")
    PMOS_CELLS["2%d" % bit] = ("N2_G%d" % bit, "PGATE")


def mirrored(rows):
    grid = [row.split() for row in rows]
    middle = len(grid) - 1
    full = grid[:middle] + [grid[middle]] + [list(reversed(row)) for row in reversed(grid[:middle])]
    return full


def unit_rows(kind, grid, cells, rail, line, nets):
    rows = []
    dummies = len(grid[0]) + 2
    for codes in [None] + grid + [None]:
        codes = ["E"] * dummies if codes is None else ["E"] + codes + ["E"]
        items = []
        for code in codes:
            drain, gate = cells.get(code, (rail, line))
            make = nmos if kind == "n" else pmos
            size = (4, 20, 1) if kind == "n" else (20, 4, 2)
            # Dummies inside a row tie their gate below, clear of the gate line over them.
            below = gate != line or code == "D"
            items.append(make(*size, rail, drain, gate, dummy=code in "DE", below=below))
        rows.append(Row(kind, items, nets, gate_line=line, gap=0.80, ring=True))
    return rows


def abba(make, first, second):
    return [make(*first), make(*second), make(*second), make(*first)]


def bits(template):
    return [template % bit for bit in range(4)]


# BIAS ROWS
# The IREF diode and the DAC copy in halves, crossed over two rows, both 20 um long.
def iref_half():
    return nmos(20, 20, 4, "VSS", "IREF", "IREF")


def idac_half():
    return nmos(23.04, 20, 4, "VSS", "IDAC", "IREF")


bias_rows = [Row("n", [iref_half(), idac_half()], ["VSS", "IREF", "IDAC"], align="top"),
             Row("n", [idac_half(), iref_half()], ["VSS", "IREF", "IDAC"], align="top")]
# buffer bias copy, the NMOS gate-line channel and its short
vbp_row = Row("n", [nmos(20, 20, 4, "VSS", "VBP", "IREF"), nmos(0.5, 20, 1, "NDIODE", "NGATE", "VDD"),
                    nmos(1, 0.5, 1, "NDIODE", "NGATE", "HOLD")],
              ["VSS", "IREF", "VBP", "NDIODE", "NGATE", "VDD", "HOLD"], align="top")

# The 1/4 um load mirror is split into two 0.5 um halves a side, ABBA.
load_mirror = abba(nmos, (0.5, 4, 1, "VSS", "BUF_D1", "BUF_D1"), (0.5, 4, 1, "VSS", "BUF_N1", "BUF_D1"))

# pin inverters and switch drivers
logic_n = []
for bit in range(4):
    logic_n.append(nmos(1, 0.5, 1, "VSS", "DB%d" % bit, "D%d" % bit))
    logic_n.append(nmos(1, 0.5, 1, "VSS", "DP%d" % bit, "DB%d" % bit))
small_n = Row("n", logic_n, ["VSS"] + bits("D%d") + bits("DB%d") + bits("DP%d"), align="top")

# POWER-DOWN DETECTOR
# TIMER carries a 0.3 pF timing capacitor, so its devices are grouped at the right end of the NMOS row
# and over it in the PMOS row, with the capacitor beside them and a short trunk of their own.
detector_n = Row("n", [
    nmos(10, 20, 2, "VSS", "OFF", "IREF"),              # IREF copy
    nmos(0.5, 2, 1, "VSS", "HOLDB", "HOLD"),
    nmos(0.5, 4, 1, "VSS", "HOLD", "TIMER"),
    nmos(1, 0.5, 1, "VSS", "TIMER", "OFF"),             # timer reset
], ["VSS", "IREF", "OFF", "HOLD", "HOLDB", "TIMER"], align="top")
detector_p = Row("p", [
    37.0,                                               # tracks only, up to the timer group
    pmos(0.5, 2, 1, "VDD", "HOLDB", "HOLD"),
    pmos(0.5, 4, 1, "VDD", "HOLD", "TIMER"),
    pmos(0.5, 8, 1, "VDD", "TIMER", "VBP"),             # timer source
    pmos(0.5, 100, 1, "OFF", "VDD", "VSS"),             # leak, OFF on its near end
], ["VDD", "VBP", "VSS", "OFF", "HOLD", "HOLDB", "TIMER"])

# NMOS UNIT ARRAY
# X keeps quiet neighbours (VSS and the NMOS diode), away from Y and the Y groups.
NMOS_TRACKS = ["VSS", "X", "NDIODE", "Y", "Y_G3", "Y_G2", "Y_G1", "Y_G0"]
nmos_array = unit_rows("n", mirrored(NMOS_MAP), NMOS_CELLS, "VSS", "NGATE", NMOS_TRACKS)

# Y SWITCHES
y_switches = Row("n", [nmos(0.5 * (1 << bit), 0.5, 1, "Y_G%d" % bit, "Y", "DP%d" % bit) for bit in range(4)],
                 ["Y"] + bits("Y_G%d") + ["VSS"] + bits("DP%d"), align="top")

# COMMON-GATE PAIR
# M1 (A) and M2 (B) in sixteen 160/1 um pieces, ABBA over BAAB so that both centroids sit at the middle.
def cg_piece(which):
    if which == "A":
        return nmos(160, 1, 16, "AG", "N1", "N1")
    return nmos(160, 1, 16, "Y", "N2", "N1")


cg_rows = []
for pattern in ("ABBA", "BAAB", "ABBA", "BAAB"):
    # Y and N2 tracks at opposite ends of the device, because their coupling is multiplied by the
    # node-2 gain (RD/ry, up to about 5) into a negative capacitance at Y.
    cg_rows.append(Row("n", [cg_piece(which) for which in pattern], ["Y", "N1", "AG", "VSS", "N2"],
                       gate_line="N1", pitch=1.90))

# NODE-2 MIRROR AND SWITCHES
# M3 and M4 interdigitated, the node-2 switches beside them so that N2 stays short.
mirror = abba(pmos, (40, 1, 4, "VDD", "N2", "N2"), (40, 1, 4, "VDD", "X", "N2"))
n2_switches = [pmos(1 << bit, 0.5, 1, "N2_G%d" % bit, "N2", "DB%d" % bit) for bit in range(4)]
n1_switches = [pmos(1 << bit, 0.5, 1, "N1_G%d" % bit, "N1", "DB%d" % bit) for bit in range(4)]
node2_row = Row("p", n2_switches[::-1] + mirror + n1_switches,
                ["N2"] + bits("N2_G%d") + ["VDD", "N1"] + bits("N1_G%d") + bits("DB%d") + ["X"], align="top")

# PMOS UNIT ARRAY
PMOS_TRACKS = ["VDD", "IDAC", "N1", "NCOPY"] + bits("N1_G%d") + bits("N2_G%d")
pmos_array = unit_rows("p", mirrored(PMOS_MAP), PMOS_CELLS, "VDD", "PGATE", PMOS_TRACKS)

# PMOS BIAS AND LOGIC
logic_p = []
for bit in range(4):
    logic_p.append(pmos(2, 0.5, 1, "VDD", "DB%d" % bit, "D%d" % bit))
    logic_p.append(pmos(2, 0.5, 1, "VDD", "DP%d" % bit, "DB%d" % bit))
# VSS runs between Z and the code-pin tracks: with D0 next to Z, a code step coupled about 24 fF
# into Z and gave glitches near 30 mV.
bias_p = Row("p", [
    pmos(160, 2, 16, "NCOPY", "NDIODE", "NDIODE"),      # level shift
    pmos(0.5, 20, 1, "IDAC", "PGATE", "VSS"),           # PMOS gate-line channel
    pmos(1, 0.5, 1, "IDAC", "PGATE", "HOLDB"),          # gate-line short
    pmos(20, 2, 2, "VDD", "VBP", "VBP"),
    pmos(16, 2, 2, "VDD", "BUF_TAIL", "VBP"),
    pmos(140, 2, 14, "VDD", "Z", "VBP"),
] + logic_p, ["VDD", "NCOPY", "NDIODE", "IDAC", "PGATE", "VBP", "BUF_TAIL", "Z", "VSS"] + bits("D%d") + bits("DB%d") + bits("DP%d") + ["HOLDB"], align="top")

# VOLTAGE BUFFER
pair = abba(pmos, (40, 1, 4, "BUF_TAIL", "BUF_D1", "X"), (40, 1, 4, "BUF_TAIL", "BUF_N1", "ZSENSE"))
follower = pmos(400, 0.5, 40, "Z", "VSS", "BUF_N1")
WELL_GAP = 6.0
# The first-stage node keeps away from the mirror diode and from Z: a few tens of fF between them
# put a peak on the buffer's closed-loop response, which moves the flat BP peak by several percent.
buffer_row = Row("p", pair + [WELL_GAP, follower], ["BUF_TAIL", "BUF_D1", "X", "ZSENSE", "Z", "VSS", "BUF_N1"],
                 tap=False, pitch=1.40)
mirror_row = Row("n", load_mirror, ["BUF_D1", "VSS", "BUF_N1"], pitch=1.0, align="top")


# FLOORPLAN
# Rows stack upwards from the bias. Y, N2 and X are the nets that move f0, so the Y switches sit
# between the NMOS array and the common-gate pair, and the node-2 row right above the pair.
STACK = (
    bias_rows + [vbp_row, small_n, detector_n, detector_p]
    + nmos_array
    + [y_switches]
    + cg_rows
    + [node2_row]
    + pmos_array
    + [bias_p, buffer_row, mirror_row]
)
RAILS = {"n": "VSS", "p": "VDD"}


def clearance(previous, row):
    # Least baseline step from the previous row, from its tap (or well) to this row's lowest shape.
    if previous is None:
        return 0.0
    step = previous.top - row.bottom + 0.50
    if row.kind == "p" and previous.kind == "n":
        step = max(step, previous.top + 1.50)
    if row.kind == "n" and previous.kind == "p":
        step = max(step, previous.top + 1.60)
    if row is mirror_row:
        step = max(step, previous.high + 0.70 + 0.62 + 0.60 - row.bottom)
    if row is buffer_row:
        # the pair's and the follower's wells keep 1.8 um of P-well from the VDD well
        step = max(step, previous.top + 0.70 + 1.80 + 0.70 + 0.20)
    return step


def build():
    y = 0.0
    previous = None
    arrays = {id(row) for row in nmos_array + pmos_array}
    for row in STACK:
        if id(row) in arrays and (previous is None or id(previous) not in arrays):
            y += 0.90 + 0.40
        y = y + clearance(previous, row) if previous is not None else -row.bottom
        x = RING + 1.0 if id(row) in arrays else 0.0
        row.draw(x, y, RAILS[row.kind])
        previous = row

    guard_ring(nmos_array, "n", "VSS")
    pmos_bottom = guard_ring(pmos_array, "p", "VDD")

    # WELLS
    # One VDD well from the node-2 row to the PMOS bias row, ring included. Ties sit 0.7 inside it.
    vdd_rows = [node2_row] + pmos_array + [bias_p]
    left = min(row.x0 for row in vdd_rows) - RING - 0.70
    right = max(row.x1 for row in vdd_rows) + RING + 0.70
    nwell(left, node2_row.y - 0.70, right, bias_p.y + bias_p.tap_activ[1] + 0.70)
    tail = pair[0].x - 1.50, pair[-1].right + 1.50
    zwell = follower.x - 1.50, follower.right + 1.50
    for (left, right), net in ((tail, "BUF_TAIL"), (zwell, "Z")):
        nwell(left, buffer_row.y - 0.70, right, buffer_row.y + buffer_row.high + 0.70)
        for x in (left + 0.84, right - 0.84):
            side_tap(x, buffer_row.y, buffer_row.y + buffer_row.high, buffer_row.tracks[net])
            buffer_row.mark(net, x)
    nwell(detector_p.x0 - 0.60 - 0.70, detector_p.y - 0.70,
          detector_p.x1 + 0.90 + 0.70, detector_p.y + detector_p.tap_activ[1] + 0.70)

    compensation(follower.right + 4.0, buffer_row.y)
    timer_capacitor(detector_n.x1 + 5.30, (vbp_row.y + vbp_row.top + detector_p.y + detector_p.bottom) / 2 - 7.0)
    power_down_switch()
    bus = route()
    box(TGO, -bus - 2.0, -2.0, max(row.x1 for row in STACK) + RING + 3.0, max(row.y + row.top for row in STACK) + 3.0)


def compensation(x, y):
    # Cc as one 18 um cmim, bottom plate (Metal5) on VSS and top plate (TopMetal1) on the first-stage node.
    declaration = library.layout().pcell_declaration("cmim")
    variant = layout.add_pcell_variant(library, declaration.id(), {"w": "18u", "l": "18u"})
    top.insert(pya.DCellInstArray(variant, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    middle = y + 9.0

    plate_contacts(x, middle, 18.0, buffer_row, "VSS", "BUF_N1")


def timer_capacitor(x, y):
    # Ct as one 14 um cmim, top plate (TopMetal1) on TIMER and taken out on the left, towards the timer devices.
    declaration = library.layout().pcell_declaration("cmim")
    variant = layout.add_pcell_variant(library, declaration.id(), {"w": "14u", "l": "14u"})
    top.insert(pya.DCellInstArray(variant, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    trunk = plate_contacts(x, y + 7.0, 14.0, detector_n, "VSS", "TIMER", side=-1)
    detector_p.mark("TIMER", trunk)
    local_trunks["TIMER"] = trunk


def plate_contacts(x, middle, size, row, bottom_net, top_net, side=1):
    # Via stacks to Metal3 from the bottom plate inside one edge and from the top plate beyond the
    # other (right for side 1, left for -1), each dropped to its net's track in the row. Returns the
    # x of the top plate's drop.
    centre = x + size / 2
    bottom = centre - side * (size / 2 + 0.30)
    via4(bottom, middle)
    via3(bottom, middle)
    square(METAL4, bottom, middle, 0.42)
    plate = centre + side * (size / 2 + 2.50)
    box(TOPMETAL1, centre + side * (size / 2 - 1.0), middle - 0.90, plate + side * 1.00, middle + 0.90)
    square(TOPVIA1, plate, middle, 0.42)
    box(METAL5, plate - side * 0.31, middle - 0.31, plate + side * 1.10, middle + 0.31)
    contact = plate + side * 0.80
    via4(contact, middle)
    via3(contact, middle)
    square(METAL4, contact, middle, 0.42)
    square(METAL3, contact, middle, 0.42)
    square(METAL3, bottom, middle, 0.42)

    for net, xs in ((bottom_net, bottom), (top_net, contact)):
        track = row.tracks[net]
        vwire(METAL3, xs, min(track, middle) - 0.145, max(track, middle) + 0.145)
        via2(xs, track)
        row.mark(net, xs)
    return contact


# POWER-DOWN SWITCH
def power_down_switch():
    # XMOFF sits just above the Z well at the follower's left end, with its source on the well tie below
    # and its drain on the follower's gate bar, so Z and the first-stage node gain no track. Its gate
    # reaches an OFF track above the mirror row, where no other Metal2 runs.
    switch = nmos(1, 0.5, 1, "Z", "BUF_N1", "OFF")
    tie = follower.x - 0.66
    well_top = buffer_row.y + buffer_row.high + 0.70
    switch.place(tie - 0.15, well_top + 0.80)
    track = mirror_row.y + mirror_row.top + 0.50
    gate = switch.gate_leg({"OFF": track})
    outside_tracks.append(("OFF", track, gate, gate))

    source, drain = switch.strips()
    bar = buffer_row.y + buffer_row.high
    box(METAL1, source - 0.08, bar - 0.10, source + 0.08, switch.y + 0.05)
    box(METAL1, drain - 0.08, bar + 0.25, drain + 0.08, switch.y + 0.05)
    box(METAL1, drain - 0.08, bar + 0.25, follower.x + 0.50, bar + 0.51)


# ROUTING
# Every net that spans rows gets one Metal3 trunk in the bus left of the rows. Each row's Metal2
# track runs from the trunk to the last device on the net.
PORTS = ["VDD", "VSS", "AG", "IREF", "D3", "D2", "D1", "D0", "Y", "X", "Z", "ZSENSE"]
TRUNK_ORDER = ["Y", "AG", "N2", "VSS", "X", "N1", "VDD"]
# The power-down nets take the outer edge of the bus, so that no earlier trunk moves. The short HOLD
# trunk goes first, which keeps the long HOLDB and OFF trunks about 2 um from the Y groups and Z.
OUTER_TRUNKS = ["HOLD", "HOLDB", "OFF"]
outside_tracks = []  # (net, y, low, high) of Metal2 tracks that belong to no row
local_trunks = {}  # net: x of a Metal3 trunk among the rows, in place of one in the bus


def route():
    # Returns the width of the bus.
    uses = {}
    for row in STACK:
        for net, (low, high) in row.reach.items():
            uses.setdefault(net, []).append((row.tracks[net], low, high))
        if row.gate_line is not None:
            uses.setdefault(row.gate_line, []).append((row.gate_y, row.gate_x, row.gate_x))
    for net, y, low, high in outside_tracks:
        uses.setdefault(net, []).append((y, low, high))
    trunked = [net for net in uses if (len(uses[net]) > 1 or net in PORTS) and net not in local_trunks]
    ordered = ([net for net in TRUNK_ORDER if net in trunked]
               + sorted(net for net in trunked if net not in TRUNK_ORDER + OUTER_TRUNKS)
               + [net for net in OUTER_TRUNKS if net in trunked])
    trunk_x = {net: -2.20 - i * TRACK_PITCH for i, net in enumerate(ordered)}
    trunk_x.update(local_trunks)

    for net, spans in uses.items():
        for y, low, high in spans:
            if net in trunk_x:
                low = min(low, trunk_x[net])
                via2(trunk_x[net], y)
            hwire(METAL2, low - 0.145, max(high, low + 0.30) + 0.145, y)
        if net in trunk_x:
            ys = [y for y, _, _ in spans]
            vwire(METAL3, trunk_x[net], min(ys) - 0.145, max(max(ys), min(ys) + 0.40) + 0.145)

    for net in PORTS:
        y = max(y for y, _, _ in uses[net])
        label(METAL3, trunk_x[net] - TRACK / 2, y - 0.145, trunk_x[net] + TRACK / 2, y + 0.145, net)
    return 2.20 + len(ordered) * TRACK_PITCH


build()
layout.write(globals().get("out", "build/gds/sylvect_core.gds"))
