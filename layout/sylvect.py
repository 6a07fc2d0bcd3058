# Run as: klayout -zz -r layout/sylvect.py -rd core=build/gds/sylvect_core.gds -rd out=build/gds/sylvect.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder so that library SG13_dev loads.
import pya

GRID = 0.005

# LAYERS
# Metal level 6 is TopMetal1. Via level n joins metal n and n + 1.
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {
    # layer, cut, space in arrays, enclosure on every side
    1: ((19, 0), 0.19, 0.29, 0.05),
    2: ((29, 0), 0.19, 0.29, 0.05),
    3: ((49, 0), 0.19, 0.29, 0.05),
    4: ((66, 0), 0.19, 0.29, 0.05),
    5: ((125, 0), 0.42, 0.42, 0.42),
}
BOUNDARY = (189, 0)

# FLOORPLAN
CHANNEL = 14.0        # from the core's edge to the capacitor plates: R2, the via stacks and the star
PLATE_MARGIN = 0.6    # cmim's Metal5 beyond its MIM
MIM_GAP = 1.0         # under twice the margin, so the four bottom plates of a capacitor merge
C1_SIDE = 56.7
C2_SIDE = 67.0
C1_TOP = 162.0        # plate top, below RAG and the AG trunk's span
EDGE = 2.0            # left pins beyond the widest plate
WIRE = 0.5            # Y and X wires across the bus

core_path = globals().get("core", "build/gds/sylvect_core.gds")
layout = pya.Layout()
layout.read(core_path)
layout.technology_name = "sg13g2"
core_cell = layout.cell("sylvect_core")
if core_cell is None:
    raise SystemExit("no cell sylvect_core in %s" % core_path)
top = layout.create_cell("sylvect")
top.insert(pya.DCellInstArray(core_cell.cell_index(), pya.DTrans()))
library = pya.Library.library_by_name("SG13_dev")


def snap(value):
    return round(value / GRID) * GRID


def box(spec, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))


def metal(level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)


def vias(level, x1, y1, x2, y2):
    # As many cuts as fit inside the box, centred, with the enclosure kept on every side
    spec, cut, space, enclosure = VIA[level]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = cut + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError("no room for a via %d cut in %.3f x %.3f um" % (level, x2 - x1, y2 - y1))
    left = (x1 + x2) / 2 - (columns * pitch - space) / 2
    bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(spec, x, y, x + cut, y + cut)


def stack(x1, y1, x2, y2, low, high):
    # Every metal from low to high over the box, joined by via arrays.
    for level in range(low, high + 1):
        metal(level, x1, y1, x2, y2)
    for level in range(low, high):
        vias(level, x1, y1, x2, y2)


def pin(level, x1, y1, x2, y2, name):
    spec = METAL[level]
    metal(level, x1, y1, x2, y2)
    box((spec[0], 2), x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
    top.shapes(layout.layer(spec[0], 25)).insert(text)


def pcell(name, parameters, x, y, rotation=0):
    declaration = library.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(library, declaration.id(), parameters)
    top.insert(pya.DCellInstArray(variant, pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))))
    return layout.cell(variant)


# CORE PORTS
# Each port of the core is a Metal3 trunk in the bus on its left, labelled at its top end.
def trunks():
    m3 = pya.Region(core_cell.begin_shapes_rec(layout.layer(30, 0)))
    found = {}
    for shape in core_cell.shapes(layout.layer(30, 25)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        column = pya.Region(pya.Box(point.x - 1, -10 ** 9, point.x + 1, 10 ** 9))
        spans = [polygon.bbox() for polygon in (m3 & column).merged().each()
                 if polygon.bbox().contains(point)]
        if len(spans) != 1:
            raise SystemExit("core port %s has no single Metal3 trunk" % shape.text.string)
        found[shape.text.string] = (point.x * layout.dbu, spans[0].bottom * layout.dbu, spans[0].top * layout.dbu)
    return found


TRUNK = trunks()
CORE = core_cell.dbbox()


def trunk_x(net):
    return TRUNK[net][0]


def inside(net, y):
    x, low, high = TRUNK[net]
    if not low + 0.2 < y < high - 0.2:
        raise SystemExit("y = %.2f misses the %s trunk (%.2f to %.2f)" % (y, net, low, high))
    return y


def tap(net, y, width=WIRE):
    # A via3 on the trunk at y, where a Metal4 wire from the left ends.
    x = trunk_x(net)
    inside(net, y)
    metal(3, x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    metal(4, x - 0.145, y - width / 2, x + 0.145, y + width / 2)
    vias(3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# CAPACITORS
# Four cmim squares in a 2 x 2 block with its right plate edge at right and top plate edge at top.
# TopMetal1 is filled over the whole block to the edges of the PCells' own, because the gaps between
# the squares are narrower than the TopMetal1 space. Returns the block's MIM edges.
def capacitor(side, right, top_edge):
    mim_right = right - PLATE_MARGIN
    mim_top = top_edge - PLATE_MARGIN
    span = 2 * side + MIM_GAP
    for column in range(2):
        for row in range(2):
            x = mim_right - span + column * (side + MIM_GAP)
            y = mim_top - span + row * (side + MIM_GAP)
            cell = pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x, y)
    inset = cell.dbbox_per_layer(layout.layer(*METAL[6]))
    metal(6, mim_right - span + inset.left, mim_top - span + inset.bottom,
          mim_right - side + inset.right, mim_top - side + inset.top)
    return mim_right - span, mim_top - span, mim_right, mim_top


def plate_tap(x_mim, y, x_stack, net_level, width=2.0):
    # TopMetal1 from inside the MIM edge out to a via stack in the channel, down to net_level.
    metal(6, x_mim - 4.0, y - width / 2, x_stack + 2.4, y + width / 2)
    stack(x_stack, y - 1.0, x_stack + 2.4, y + 1.0, 5, 6)
    stack(x_stack + 0.2, y - 0.4, x_stack + 2.2, y + 0.4, net_level, 5)


# RESISTORS
def rppd(w, l, x, y, rotation=0):
    pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": "0"}, x, y, rotation)


# THE MACRO
plate_right = CORE.left - CHANNEL
channel_x = plate_right + 0.8         # left edge of the channel's via stacks
left = plate_right - 2 * C2_SIDE - MIM_GAP - 2 * PLATE_MARGIN - EDGE

# C2 level with X, as high as the core; C1 level with Y, below RAG
c2 = capacitor(C2_SIDE, plate_right, CORE.top - 2.0)
c1 = capacitor(C1_SIDE, plate_right, C1_TOP)
c2_plate_bottom = c2[1] - PLATE_MARGIN

# R2 upright in the channel, its top end on the X wire
r2_x = plate_right + 4.0
x_wire = inside("X", c2[3] - 55.0)
r2_bottom = x_wire - 0.38 - 77.1
rppd(2, 77.1, r2_x, r2_bottom)

# RAG turned on its side between C1 and C2, its pads facing left (AG) and right (AGI, the star)
rag_right = plate_right - 2.2
rag_bottom = C1_TOP + 2.4
rppd(20, 2.8, rag_right, rag_bottom, rotation=1)
star = (rag_right + 0.13, rag_right + 1.9)      # the AGI pad with its Metal1 widened to the right
ag_pad = (rag_right - 4.7, rag_right - 2.93)
metal(1, star[0], rag_bottom + 0.02, star[1], rag_bottom + 19.98)
metal(1, ag_pad[0], rag_bottom + 0.02, ag_pad[1], rag_bottom + 19.98)

# Y: C1's top plate to the Y trunk, on Metal4 across the bus
y_wire = inside("Y", min(c1[3], TRUNK["AG"][1]) - 6.0)
plate_tap(c1[2], y_wire, channel_x, 4)
metal(4, channel_x, y_wire - WIRE / 2, trunk_x("Y"), y_wire + WIRE / 2)
tap("Y", y_wire)

# X: C2's top plate and R2's top end to the X trunk
plate_tap(c2[2], x_wire, channel_x, 4)
stack(r2_x + 0.02, x_wire - 0.25, r2_x + 1.98, x_wire + 0.6, 1, 4)
metal(4, channel_x, x_wire - WIRE / 2, trunk_x("X"), x_wire + WIRE / 2)
tap("X", x_wire)

# AGI STAR
# The core's AG trunk, C2's bottom plate and R2's bottom end each have a wire of their own from
# RAG's inner pad, so no resistance is shared by M1's source and the C2 and R2 return.
# Core branch: Metal4, 3 um wide, and a Metal4 strap down the AG trunk's span with a via3 every
# 1.5 um, so that the trunk's far rows reach the branch through both layers.
branch_y = inside("AG", TRUNK["AG"][2] - 2.2)
stack(star[0], branch_y - 1.5, star[1], branch_y + 1.5, 1, 4)
metal(4, star[1], branch_y - 1.5, trunk_x("AG") + 0.145, branch_y + 1.5)
ag_x, ag_low, ag_high = TRUNK["AG"]
metal(4, ag_x - 0.145, ag_low + 0.2, ag_x + 0.145, branch_y)
y = ag_low + 0.5
while y < branch_y - 1.5:
    tap("AG", y, width=0.29)
    y += 1.5

# R2 branch: Metal2 to R2's bottom pad
r2_branch = rag_bottom + 12.0
stack(star[0], r2_branch - 1.0, star[1], r2_branch + 1.0, 1, 2)
metal(2, star[1], r2_branch - 1.0, r2_x + 1.7, r2_branch + 1.0)
metal(2, r2_x + 0.3, r2_branch - 1.0, r2_x + 1.7, r2_bottom - 0.5)
stack(r2_x + 0.02, r2_bottom - 1.0, r2_x + 1.98, r2_bottom - 0.13, 1, 2)

# C2 branch: Metal5 up into C2's bottom plate
c2_branch = rag_bottom + 16.5
stack(star[0], c2_branch - 3.0, star[1], c2_branch + 3.0, 1, 5)
metal(5, star[0], c2_branch, star[1], c2_plate_bottom + 1.0)

# ZSENSE TIE
# ZSENSE is the buffer's inverting input, tied to Z here beside the Z trunk rather than inside the
# core, so that the loop bench can open it in the schematic.
z_x = trunk_x("Z")
zsense_x, zsense_low, zsense_high = TRUNK["ZSENSE"]
tie_y = (zsense_low + zsense_high) / 2
for x in (zsense_x, z_x):
    metal(3, x - 0.13, tie_y - 0.145, x + 0.13, tie_y + 0.145)
    vias(3, x - 0.145, tie_y - 0.145, x + 0.145, tie_y + 0.145)
metal(4, zsense_x - 0.145, tie_y - 0.145, z_x + 0.145, tie_y + 0.145)

# PINS
# Code, supply and output pins on the top edge, where the core's trunks end; IREF on the bottom
# edge; the inputs and AG on the left, beside the passives.
PIN_LENGTH = 1.0
for net in ("D3", "D2", "D1", "D0", "Z"):
    x = trunk_x(net)
    metal(3, x - 0.13, TRUNK[net][2], x + 0.13, CORE.top)
    pin(3, x - 0.13, CORE.top - PIN_LENGTH, x + 0.13, CORE.top, net)
# VDD and VSS widen to 1.1 um once clear of the bus.
for net in ("VDD", "VSS"):
    x = trunk_x(net)
    metal(3, x - 0.13, TRUNK[net][2], x + 0.13, CORE.top)
    pin(3, x - 0.55, CORE.top - 2.0, x + 0.55, CORE.top, net)
x = trunk_x("IREF")
metal(3, x - 0.13, CORE.bottom, x + 0.13, TRUNK["IREF"][1])
pin(3, x - 0.13, CORE.bottom, x + 0.13, CORE.bottom + PIN_LENGTH, "IREF")

# VIN on C1's bottom plate, IIN on its top plate
vin_y = c1[1] + 15.0
metal(5, left, vin_y - 5.0, c1[0], vin_y + 5.0)
pin(5, left, vin_y - 5.0, left + PIN_LENGTH, vin_y + 5.0, "VIN")
iin_y = c1[1] + 60.0
metal(6, left, iin_y - 1.5, c1[0] + 4.0, iin_y + 1.5)
pin(6, left, iin_y - 1.5, left + PIN_LENGTH, iin_y + 1.5, "IIN")

# AG: RAG's outer pad to the left edge on Metal3, 20 um wide, so that the wire adds about 1 Ohm
stack(ag_pad[0], rag_bottom + 0.5, ag_pad[1], rag_bottom + 19.5, 1, 3)
metal(3, left, rag_bottom, ag_pad[1], rag_bottom + 20.0)
pin(3, left, rag_bottom, left + PIN_LENGTH, rag_bottom + 20.0, "AG")

# BOUNDARY AND ORIGIN
# The core's thick-oxide box sets the macro's right, top and bottom edges. Magic keeps no shape of that
# layer, so a placement boundary over the whole extent gives the LEF its size. The lower left corner
# goes to the origin, as a placer expects of a block.
corner = top.dbbox()
box(BOUNDARY, corner.left, corner.bottom, corner.right, corner.top)
top.transform(pya.DTrans(pya.DVector(-corner.left, -corner.bottom)))

layout.write(globals().get("out", "build/gds/sylvect.gds"))
