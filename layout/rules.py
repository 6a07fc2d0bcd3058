import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("error: the klayout Python module is not installed for " + sys.executable, file=sys.stderr)
    sys.exit(2)

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LIMITS
LU_B_REACH = 20.0  # um
REACH_VERTICES = 128

SPACING_RULES = [
    # rule, layer, GDS layer, wider than (um), run above (um), space (um)
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Spaces are searched up to this multiple of the rule value, so that the
# smallest space is printed even where it passes.
SEARCH_FACTOR = 10


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"{path} does not exist")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"{path} cannot be read: {error}")
    if layout.cells() == 0:
        fail(f"{path} contains no cells")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"cell {cell_name} is not in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach_polygon(radius):
    points = []
    for k in range(REACH_VERTICES):
        angle = 2.0 * math.pi * k / REACH_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(reach_polygon(radius)).merged()


# LU.B LATCH-UP TIE DISTANCE
# The reach of the ties at radius r is their Minkowski sum with a 128-gon whose
# vertices lie on a circle of radius r. Its reach in any direction lies between
# r cos(pi/128) and r, so a point is never passed farther than r from a tie and
# the shortfall is at most 6 nm at 20 um. The largest distance is the smallest
# radius whose reach covers every N+ area, found by bisection to 1 dbu.
def measure_latchup(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        fail("the layout contains no Activ")

    psd = shapes(layout, cell, PSD)
    outside_well = activ - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)

    # N+ Activ is Activ not under pSD or nSD:block, as in the kit's deck
    nplus = (outside_well - psd - shapes(layout, cell, NSD_BLOCK)).merged()
    ties = (outside_well & psd).merged()

    name = "LU.b"
    if nplus.is_empty():
        print(f"{name}_max_distance_um = none (no N+ Activ outside an N-well)")
        print(f"{name}_violations = 0")
        return 0
    if ties.is_empty():
        print(f"{name}_max_distance_um = none (no substrate tie, every N+ area is out of reach)")
        print(f"{name}_violations = {nplus.count()}")
        return nplus.count()

    distance = 0
    if not (nplus - ties).is_empty():
        box = nplus.bbox() + ties.bbox()
        low = 0
        high = int(math.hypot(box.width(), box.height()) / math.cos(math.pi / REACH_VERTICES)) + 2
        while high - low > 1:
            middle = (low + high) // 2
            if (nplus - reach(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        distance = high

    limit = int(round(LU_B_REACH / dbu))
    beyond = nplus - reach(ties, limit)
    violations = nplus.overlapping(beyond).count()
    print(f"{name}_max_distance_um = {distance * dbu:.3f}")
    print(f"{name}_violations = {violations}")
    return violations


# WIDE-METAL SPACING
# The wide part of a layer is its opening by half the width, which keeps only
# what is strictly wider. A space counts when the parallel run between the
# layer and the wide part is above the run limit, as in the kit's deck.
# Shielding is off because the coincident edges of the layer and its wide part
# shield each other and hide the space between two wide lines. A pair found
# through a line is longer than the space in front of that line, so the
# smallest space and the pass or fail are unchanged.
def measure_spacing(layout, cell, rule, layer_name, layer, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half)

    if wide.is_empty():
        print(f"{rule}_min_space_um = none (no {layer_name} line wider than {width:g} um)")
        print(f"{rule}_violations = 0")
        return 0

    search = int(round(SEARCH_FACTOR * space / dbu))
    pairs = metal.separation_check(wide, search, min_projection=int(round(run / dbu)) + 1,
                                   shielded=False)
    if pairs.is_empty():
        print(f"{rule}_min_space_um = none (no space below {SEARCH_FACTOR * space:g} um "
              f"beside a {layer_name} line wider than {width:g} um over a run above {run:g} um)")
        print(f"{rule}_violations = 0")
        return 0

    smallest = min(pair.distance() for pair in pairs.each())
    limit = int(round(space / dbu))

    # Merge the markers because a space between two wide lines is found from both sides
    below = db.EdgePairs([pair for pair in pairs.each() if pair.distance() < limit])
    violations = below.polygons(1).merged().count()
    print(f"{rule}_min_space_um = {smallest * dbu:.3f}")
    print(f"{rule}_violations = {violations}")
    return violations


# MAIN
def main():
    parser = Arguments(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    arguments = parser.parse_args()
    layout, top = load(arguments.gds, arguments.cell)

    broken = []
    if measure_latchup(layout, top) > 0:
        broken.append("LU.b")
    for rule in SPACING_RULES:
        if measure_spacing(layout, top, *rule) > 0:
            broken.append(rule[0])

    for rule in broken:
        print(f"{rule} violated")
    if broken:
        sys.exit(1)
    print("rules clean")


if __name__ == "__main__":
    main()
