import math
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METALS = {"M2": METAL2, "M3": METAL3, "M4": METAL4, "M5": METAL5}

SPACE_TOLERANCE = 0.0015  # um
DISTANCE_TOLERANCE = 0.01  # um

results = {"passed": 0, "failed": 0}
workspace = tempfile.TemporaryDirectory(prefix="test_rules_")


# DRAWING
class Drawing:
    def __init__(self, cell="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, min(x1, x2) - 0.1, min(y1, y2) - 0.1, max(x1, x2) + 0.1, max(y1, y2) + 0.1)

    def device(self):
        # A tied N+ area far from the metal, so that the metal cases have Activ
        self.nplus(-300, -300, -299, -299)
        self.tie(-297, -300, -296, -299)

    def write(self, name):
        path = os.path.join(workspace.name, name + ".gds")
        self.layout.write(path)
        return path


# RUNNING
def run(path, cell="top"):
    command = [sys.executable, SCRIPT, path] + ([cell] if cell else [])
    process = subprocess.run(command, capture_output=True, text=True, timeout=300)
    figures = {}
    violated = []
    unparsed = []
    for line in process.stdout.splitlines():
        figure = re.fullmatch(r"(\S+) = (.+)", line)
        broken = re.fullmatch(r"(\S+) violated", line)
        if figure and figure.group(2).startswith("none"):
            figures[figure.group(1)] = figure.group(2)
        elif figure and re.fullmatch(r"-?\d+(\.\d+)?", figure.group(2)):
            figures[figure.group(1)] = float(figure.group(2))
        elif broken:
            violated.append(broken.group(1))
        elif line != "rules clean":
            unparsed.append(line)
    return process, figures, violated, unparsed


def check(name, path, returncode, violated=(), figures=None, cell="top", message=None):
    process, found, broken, unparsed = run(path, cell)
    problems = []
    if process.returncode != returncode:
        problems.append(f"exit code {process.returncode}, expected {returncode}")
    if unparsed:
        problems.append(f"unparsed output {unparsed}")
    if returncode != 2 and sorted(broken) != sorted(violated):
        problems.append(f"violated {broken}, expected {list(violated)}")
    if message and message not in process.stderr:
        problems.append(f"no '{message}' in stderr {process.stderr.strip()!r}")
    for key, expected in (figures or {}).items():
        value = found.get(key)
        if value is None:
            problems.append(f"{key} missing")
        elif isinstance(expected, str):
            if not (isinstance(value, str) and value.startswith(expected)):
                problems.append(f"{key} = {value}, expected {expected}")
        elif isinstance(value, str):
            problems.append(f"{key} = {value}, expected {expected}")
        else:
            tolerance = DISTANCE_TOLERANCE if key.startswith("LU.b_max") else SPACE_TOLERANCE
            if abs(value - expected) > tolerance:
                problems.append(f"{key} = {value}, expected {expected}")

    if problems:
        results["failed"] += 1
        print(f"FAIL {name}: " + "; ".join(problems))
    else:
        results["passed"] += 1
        print(f"ok   {name}")


# LU.B DIRECTIONS
# The N+ area is a 1 um square at the origin and the tie a 1 um square whose
# nearest point lies at the given distance from the far side of the N+ area.
DIRECTIONS = {
    "east": (1, 0), "west": (-1, 0), "north": (0, 1), "south": (0, -1),
    "northeast": (1, 1), "northwest": (-1, 1), "southeast": (1, -1), "southwest": (-1, -1),
}


def tie_box(direction, distance):
    dx, dy = direction
    if dx and dy:
        step = distance / math.sqrt(2)
        corner_x = (0 if dx > 0 else 1) + dx * step
        corner_y = (0 if dy > 0 else 1) + dy * step
        return corner_x, corner_y, corner_x + dx, corner_y + dy
    if dx:
        edge = (0 if dx > 0 else 1) + dx * distance
        return edge, 0, edge + dx, 1
    edge = (0 if dy > 0 else 1) + dy * distance
    return 0, edge, 1, edge + dy


for label, direction in DIRECTIONS.items():
    for distance in (19, 21):
        drawing = Drawing()
        drawing.nplus(0, 0, 1, 1)
        drawing.tie(*tie_box(direction, distance))
        path = drawing.write(f"lu_{label}_{distance}")
        if distance < 20:
            check(f"LU.b tie {distance} um {label} passes", path, 0,
                  figures={"LU.b_max_distance_um": distance, "LU.b_violations": 0})
        else:
            check(f"LU.b tie {distance} um {label} fails", path, 1, ["LU.b"],
                  figures={"LU.b_max_distance_um": distance, "LU.b_violations": 1})

# LU.B SHAPES
drawing = Drawing()
drawing.nplus(0, 0, 24, 1)
drawing.tie(-2, 0, -1, 1)
check("LU.b long N+ bar tied at one end fails", drawing.write("lu_bar_one_end"), 1, ["LU.b"],
      figures={"LU.b_max_distance_um": 25.0, "LU.b_violations": 1})

drawing = Drawing()
drawing.nplus(0, 0, 24, 1)
drawing.tie(-2, 0, -1, 1)
drawing.tie(25, 0, 26, 1)
check("LU.b long N+ bar tied at both ends passes", drawing.write("lu_bar_both_ends"), 0,
      figures={"LU.b_max_distance_um": 13.0, "LU.b_violations": 0})

# Near end 1 um from the tie, far corner at (20, 15)
drawing = Drawing()
drawing.polygon(ACTIV, [(0, 0), (20, 0), (20, 15), (19, 15), (19, 1), (0, 1)])
drawing.tie(-2, 0, -1, 1)
check("LU.b L-shaped N+ with far corner out of reach fails", drawing.write("lu_l_shape"), 1, ["LU.b"],
      figures={"LU.b_max_distance_um": math.hypot(21, 14), "LU.b_violations": 1})

# Guard ring with a square hole of half-size 19.5 or 21 around an N+ square
def ring(outer, inner):
    shape = db.DPolygon(db.DBox(-outer, -outer, outer, outer))
    shape.insert_hole(db.DBox(-inner, -inner, inner, inner))
    return shape


for half, returncode in ((19.5, 0), (21.0, 1)):
    drawing = Drawing()
    drawing.nplus(-0.5, -0.5, 0.5, 0.5)
    drawing.cell.shapes(drawing.layout.layer(*ACTIV)).insert(ring(half + 2, half))
    drawing.cell.shapes(drawing.layout.layer(*PSD)).insert(ring(half + 2.1, half - 0.1))
    check(f"LU.b guard ring at {half} um", drawing.write(f"lu_ring_{half}"), returncode,
          ["LU.b"] if returncode else [],
          figures={"LU.b_max_distance_um": half, "LU.b_violations": returncode})

# LU.B WORST OF SEVERAL
for order in ("far first", "far last"):
    drawing = Drawing()
    areas = [(-21, 0, -20, 1), (6, 0, 7, 1)]  # 21 um and 7 um from the tie at x = 0..1
    if order == "far last":
        areas.reverse()
    for area in areas:
        drawing.nplus(*area)
    drawing.tie(0, 0, 1, 1)
    check(f"LU.b two N+ areas, {order}", drawing.write(f"lu_two_{order.replace(' ', '_')}"), 1, ["LU.b"],
          figures={"LU.b_max_distance_um": 21.0, "LU.b_violations": 1})

for order in ("far first", "far last"):
    drawing = Drawing()
    areas = [(0, 17, 1, 18), (0, -13, 1, -12)]  # 17 um and 12 um from the tie at y = 0..1
    if order == "far last":
        areas.reverse()
    for area in areas:
        drawing.nplus(*area)
    drawing.tie(0, 0, 1, 1)
    check(f"LU.b two passing N+ areas, {order}", drawing.write(f"lu_pass_{order.replace(' ', '_')}"), 0,
          figures={"LU.b_max_distance_um": 17.0, "LU.b_violations": 0})

drawing = Drawing()
drawing.nplus(0, 25, 1, 26)
drawing.nplus(0, -22, 1, -21)
drawing.nplus(5, 0, 6, 1)
drawing.tie(0, 0, 1, 1)
check("LU.b three N+ areas, two out of reach", drawing.write("lu_three"), 1, ["LU.b"],
      figures={"LU.b_max_distance_um": 25.0, "LU.b_violations": 2})

# LU.B LAYER ROLES
drawing = Drawing()
drawing.nplus(0, 0, 1, 1)
drawing.box(NSD, -0.1, -0.1, 1.1, 1.1)
drawing.tie(22, 0, 23, 1)
check("LU.b N+ drawn with nSD counts", drawing.write("lu_nsd"), 1, ["LU.b"],
      figures={"LU.b_max_distance_um": 22.0, "LU.b_violations": 1})

drawing = Drawing()
drawing.nplus(0, 0, 1, 1)
drawing.tie(2, 0, 3, 1)
drawing.nplus(40, 0, 41, 1)
drawing.box(NWELL, 39, -1, 42, 2)
check("LU.b N+ inside an N-well is not checked", drawing.write("lu_ntap"), 0,
      figures={"LU.b_max_distance_um": 2.0, "LU.b_violations": 0})

drawing = Drawing()
drawing.nplus(0, 0, 1, 1)
drawing.tie(5, 0, 6, 1)
drawing.box(NWELL, 4, -1, 7, 2)
drawing.tie(-22, 0, -21, 1)
check("LU.b pSD Activ inside an N-well is no tie", drawing.write("lu_pmos"), 1, ["LU.b"],
      figures={"LU.b_max_distance_um": 22.0, "LU.b_violations": 1})

drawing = Drawing()
drawing.nplus(0, 0, 1, 1)
check("LU.b N+ without any tie fails", drawing.write("lu_no_tie"), 1, ["LU.b"],
      figures={"LU.b_max_distance_um": "none", "LU.b_violations": 1})

drawing = Drawing()
drawing.tie(0, 0, 1, 1)
check("LU.b tie without N+ passes", drawing.write("lu_no_nplus"), 0,
      figures={"LU.b_max_distance_um": "none", "LU.b_violations": 0})


# METAL1 WIDE SPACING
def pair(layer, width, space, run, wide_length=None, neighbour_width=0.2):
    drawing = Drawing()
    drawing.device()
    drawing.box(layer, 0, 0, width, wide_length or run)
    drawing.box(layer, width + space, 0, width + space + neighbour_width, run)
    return drawing


check("M1.e 0.21 um beside a 0.5 um line over 2 um fails",
      pair(METAL1, 0.5, 0.21, 2).write("m1_021"), 1, ["M1.e"],
      figures={"M1.e_min_space_um": 0.21, "M1.e_violations": 1})
check("M1.e 0.23 um beside a 0.5 um line over 2 um passes",
      pair(METAL1, 0.5, 0.23, 2).write("m1_023"), 0,
      figures={"M1.e_min_space_um": 0.23, "M1.e_violations": 0})
check("M1.e 0.21 um beside a 0.3 um line passes",
      pair(METAL1, 0.3, 0.21, 2).write("m1_w030"), 0,
      figures={"M1.e_min_space_um": "none", "M1.e_violations": 0})
check("M1.e 0.21 um beside a 0.31 um line fails",
      pair(METAL1, 0.31, 0.21, 2).write("m1_w031"), 1, ["M1.e"],
      figures={"M1.e_min_space_um": 0.21, "M1.e_violations": 1})
check("M1.e 0.2 um over a 0.8 um run beside a wide line passes",
      pair(METAL1, 0.5, 0.2, 0.8, wide_length=5).write("m1_run08"), 0,
      figures={"M1.e_min_space_um": "none", "M1.e_violations": 0})
check("M1.e 0.2 um over a 1.2 um run beside a wide line fails",
      pair(METAL1, 0.5, 0.2, 1.2, wide_length=5).write("m1_run12"), 1, ["M1.e"],
      figures={"M1.e_min_space_um": 0.2, "M1.e_violations": 1})
check("M1.e 0.2 um over a 1.0 um run beside a wide line passes",
      pair(METAL1, 0.5, 0.2, 1.0, wide_length=5).write("m1_run10"), 0,
      figures={"M1.e_min_space_um": "none", "M1.e_violations": 0})
check("M1.e 0.21 um between two wide lines fails",
      pair(METAL1, 0.5, 0.21, 2, neighbour_width=0.5).write("m1_wide_wide"), 1, ["M1.e"],
      figures={"M1.e_min_space_um": 0.21, "M1.e_violations": 1})

drawing = Drawing()
drawing.device()
drawing.box(METAL1, 0, 0, 0.2, 5)
drawing.box(METAL1, 0.41, 0, 0.61, 5)
drawing.box(METAL1, 1.61, 0, 2.11, 5)
check("M1.e 0.21 um between narrow lines passes", drawing.write("m1_narrow"), 0,
      figures={"M1.e_min_space_um": 1.0, "M1.e_violations": 0})


def two_spaces(order, small, large):
    drawing = Drawing()
    drawing.device()
    spaces = (small, large) if order == "smaller left" else (large, small)
    drawing.box(METAL1, 0, 0, 0.5, 3)
    drawing.box(METAL1, -spaces[0] - 0.2, 0, -spaces[0], 3)
    drawing.box(METAL1, 0.5 + spaces[1], 0, 0.7 + spaces[1], 3)
    return drawing


for order in ("smaller left", "smaller right"):
    check(f"M1.e smallest of two spaces, {order}", two_spaces(order, 0.23, 0.25).write(f"m1_two_{order.split()[1]}"), 0,
          figures={"M1.e_min_space_um": 0.23, "M1.e_violations": 0})
    check(f"M1.e two violations, {order}", two_spaces(order, 0.19, 0.21).write(f"m1_twobad_{order.split()[1]}"), 1,
          ["M1.e"], figures={"M1.e_min_space_um": 0.19, "M1.e_violations": 2})

# METAL2 TO METAL5 WIDE SPACING
for name, layer in METALS.items():
    check(f"{name}.e 0.23 um beside a 0.5 um line fails",
          pair(layer, 0.5, 0.23, 2).write(f"{name}_023"), 1, [f"{name}.e"],
          figures={f"{name}.e_min_space_um": 0.23, f"{name}.e_violations": 1})
    check(f"{name}.e 0.25 um beside a 0.5 um line passes",
          pair(layer, 0.5, 0.25, 2).write(f"{name}_025"), 0,
          figures={f"{name}.e_min_space_um": 0.25, f"{name}.e_violations": 0})

check("M2.e 0.23 um beside a 0.35 um line passes",
      pair(METAL2, 0.35, 0.23, 2).write("m2_w035"), 0,
      figures={"M2.e_min_space_um": "none", "M2.e_violations": 0})
check("M1.e 0.23 um on Metal1 beside a 0.35 um line passes",
      pair(METAL1, 0.35, 0.23, 2).write("m1_w035"), 0,
      figures={"M1.e_min_space_um": 0.23, "M1.e_violations": 0})

# VERY WIDE LINES
for name, layer in (("M1", METAL1), ("M3", METAL3)):
    check(f"{name}.f 0.55 um beside a 12 um line over 12 um fails",
          pair(layer, 12, 0.55, 12).write(f"{name}_f055"), 1, [f"{name}.f"],
          figures={f"{name}.f_min_space_um": 0.55, f"{name}.f_violations": 1})
    check(f"{name}.f 0.65 um beside a 12 um line over 12 um passes",
          pair(layer, 12, 0.65, 12).write(f"{name}_f065"), 0,
          figures={f"{name}.f_min_space_um": 0.65, f"{name}.f_violations": 0})
    check(f"{name}.f 0.55 um beside a 12 um line over 8 um passes",
          pair(layer, 12, 0.55, 8, wide_length=12).write(f"{name}_f055_run8"), 0,
          figures={f"{name}.f_min_space_um": "none", f"{name}.f_violations": 0})

# CAPACITOR PLATES
# The macro's cmim bottom plates are the first Metal5 lines wide enough for M5.e and M5.f, with
# via-stack pads of the Y and X wires beside them.
for space, returncode in ((0.55, 1), (0.65, 0)):
    check(f"M5.f {space} um beside a 58 um plate over 12 um {'fails' if returncode else 'passes'}",
          pair(METAL5, 58, space, 12, wide_length=58, neighbour_width=2).write(f"m5_plate_{space}"), returncode,
          ["M5.f"] if returncode else [],
          figures={"M5.f_min_space_um": space, "M5.f_violations": returncode})
check("M5.f 0.4 um beside a 58 um plate over 2 um passes",
      pair(METAL5, 58, 0.4, 2, wide_length=58, neighbour_width=2).write("m5_plate_pad"), 0,
      figures={"M5.f_min_space_um": "none", "M5.e_min_space_um": 0.4, "M5.f_violations": 0})
check("M5.e 0.2 um beside a 58 um plate over 2 um fails",
      pair(METAL5, 58, 0.2, 2, wide_length=58, neighbour_width=2).write("m5_plate_pad_020"), 1, ["M5.e"],
      figures={"M5.e_min_space_um": 0.2, "M5.e_violations": 1})

# Two plates side by side, as C1 and C2 would be with their bottom plates on different nets
drawing = Drawing()
drawing.device()
drawing.box(METAL5, 0, 0, 58, 58)
drawing.box(METAL5, 58.5, 0, 116.5, 58)
check("M5.f 0.5 um between two 58 um plates fails", drawing.write("m5_two_plates"), 1, ["M5.f"],
      figures={"M5.f_min_space_um": 0.5, "M5.f_violations": 1, "M5.e_violations": 0})

check("M1.f 0.55 um beside a 9 um line over 12 um passes",
      pair(METAL1, 9, 0.55, 12).write("m1_f055_w9"), 0,
      figures={"M1.f_min_space_um": "none", "M1.f_violations": 0})

# TOPMETAL2
check("TM2.bR 4.8 um beside a 6 um line over 60 um fails",
      pair(TOPMETAL2, 6, 4.8, 60, neighbour_width=2).write("tm2_48"), 1, ["TM2.bR"],
      figures={"TM2.bR_min_space_um": 4.8, "TM2.bR_violations": 1})
check("TM2.bR 5.2 um beside a 6 um line over 60 um passes",
      pair(TOPMETAL2, 6, 5.2, 60, neighbour_width=2).write("tm2_52"), 0,
      figures={"TM2.bR_min_space_um": 5.2, "TM2.bR_violations": 0})
check("TM2.bR 4.8 um beside a 4 um line passes",
      pair(TOPMETAL2, 4, 4.8, 60, neighbour_width=2).write("tm2_w4"), 0,
      figures={"TM2.bR_min_space_um": "none", "TM2.bR_violations": 0})
check("TM2.bR 4.8 um over a 40 um run passes",
      pair(TOPMETAL2, 6, 4.8, 40, wide_length=60, neighbour_width=2).write("tm2_run40"), 0,
      figures={"TM2.bR_min_space_um": "none", "TM2.bR_violations": 0})

# BROKEN INPUTS
check("missing GDS fails", os.path.join(workspace.name, "missing.gds"), 2, message="does not exist")

empty = os.path.join(workspace.name, "empty.gds")
db.Layout().write(empty)
check("GDS without cells fails", empty, 2, cell=None, message="contains no cells")

zero = os.path.join(workspace.name, "zero.gds")
open(zero, "wb").close()
check("zero-byte GDS fails", zero, 2, message="cannot be read")

garbled = os.path.join(workspace.name, "garbled.gds")
with open(garbled, "w") as handle:
    handle.write("this is not a GDS stream\n")
check("garbled GDS fails", garbled, 2, message="cannot be read")

drawing = Drawing()
drawing.device()
check("missing cell fails", drawing.write("other_cell"), 2, cell="sylvect_core", message="is not in")

drawing = Drawing()
drawing.box(METAL1, 0, 0, 1, 1)
check("layout without Activ fails", drawing.write("no_activ"), 2, message="no Activ")

drawing = Drawing()
drawing.nplus(0, 0, 1, 1)
drawing.tie(2, 0, 3, 1)
drawing.box(METAL1, 0, 0, 0.5, 2)
check("clean layout passes", drawing.write("clean"), 0,
      figures={"LU.b_max_distance_um": 2.0, "M1.e_min_space_um": "none"})

print(f"{results['passed']} passed, {results['failed']} failed")
workspace.cleanup()
sys.exit(1 if results["failed"] else 0)
