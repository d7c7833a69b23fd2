# AEGLE core layout (balun and doubler) on IHP SG13G2, from klayout.db and the PDK's PCells.
# klayout -zz -r layout/aegle_core.py [-rd output=build/gds/aegle_core.gds]

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# Sizes, as in circuit/aegle_balun.sp and circuit/aegle_doubler.sp (um; counts are units a side)
SIZES = {
    "m1": {"w": 20.0, "l": 0.13, "ng": 4},
    "pair": {"w": 8.75, "l": 0.13, "ng": 2, "count": 4},
    "tank": {"side": 7.95, "count": 4},
    "offset": {"side": 3.47, "count": 0},
    "coupling": {"side": 20.0},
    "block": {"side": 36.5},
    "match": {"side": 13.6},
    "gate_bias": {"w": 0.5, "l": 57.7},
    "pair_bias": {"w": 0.5, "l": 38.5},
}

OUTPUT = globals().get("output", "build/gds/aegle_core.gds")
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, enclosure
# Via1 to Via4 keep the 0.29 um space of large arrays everywhere, so no array needs checking by size.
VIAS = {
    "Cont": (0.16, 0.20, 0.07),
    "Via1": (0.19, 0.29, 0.05),
    "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.9, 1.06, 0.5),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("aegle_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    return box


def mirrored(layer, x1, y1, x2, y2):
    """A shape on the lo_n side (left) and its image on the lo_p side (right)."""
    rect(layer, x1, y1, x2, y2)
    rect(layer, -x1, y1, -x2, y2)


def cuts(layer, x1, y1, x2, y2, enclosure=None):
    """As many cuts as fit in a box, centred, keeping the enclosure on every side."""
    size, space, default = VIAS[layer]
    enclosure = default if enclosure is None else enclosure
    x1, x2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure
    y1, y2 = min(y1, y2) + enclosure, max(y1, y2) - enclosure
    columns = int((x2 - x1 + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            rect(layer, x, y, x + size, y + size)


def stack(bottom, upper, x1, y1, x2, y2):
    """Metal on every level from bottom to upper over one box, joined by cut arrays."""
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in METALS[first:last + 1]:
        rect(level, x1, y1, x2, y2)
    for cut in CUTS[first:last]:
        cuts(cut, x1, y1, x2, y2)


def pcell(name, **params):
    values = {key: (f"{value:g}u" if isinstance(value, float) else str(value)) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"the PDK has no PCell {name}")
    return cell


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))))


def boxes(cell, layer):
    """Merged boxes of one layer in a cell, in its own um, left to right, then bottom to top."""
    region = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (round(box.left, 3), round(box.bottom, 3)))


def label(layer, name, x, y):
    """Port label on metal in the top cell, over a small pin shape."""
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, snap(x), snap(y)))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


def capacitor(side):
    cell = pcell("cmim", w=side, l=side)
    return cell, boxes(cell, "TopMetal1")[0]


def transistor(size):
    # the PCell draws fingers under 0.3 um off the 10 nm grid without contacts, and says nothing
    finger = size["w"] / size["ng"]
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"a finger of {finger} um is under 0.3 um and off the 10 nm grid")
    cell = pcell("nmos", w=size["w"], l=size["l"], ng=size["ng"])
    active = max(boxes(cell, "Activ"), key=lambda box: box.area())
    return cell, active, boxes(cell, "Metal1"), boxes(cell, "GatPoly")


def tie(width, height, x, y):
    """Substrate tie row, kit PCell, lower left corner of its Activ at x, y."""
    place(pcell("ptap1", w=width, l=height), x, y)


MIM_MARGIN = 0.6        # Metal5 that the cmim PCell draws round its MIM
TRUNK = 3.0             # lo_p and lo_n trunks on TopMetal2
TRACK = 2.4             # TopMetal2 straps over the tank units
RING = 1.0              # vss ring and tie rows

m1_cell, m1_active, m1_strips, m1_fingers = transistor(SIZES["m1"])
pair_cell, pair_active, pair_strips, pair_fingers = transistor(SIZES["pair"])
tank_cell, tank_plate = capacitor(SIZES["tank"]["side"])
offset_cell, offset_plate = capacitor(SIZES["offset"]["side"])
coupling_cell, coupling_plate = capacitor(SIZES["coupling"]["side"])
block_cell, block_plate = capacitor(SIZES["block"]["side"])
match_cell, match_plate = capacitor(SIZES["match"]["side"])
gate_bias_cell = pcell("rppd", w=SIZES["gate_bias"]["w"], l=SIZES["gate_bias"]["l"], b=0)
pair_bias_cell = pcell("rppd", w=SIZES["pair_bias"]["w"], l=SIZES["pair_bias"]["l"], b=0)

# Tank array
# C_D (lo_n) and C_S (lo_p) units in two columns, ABBA down the left and BAAB down the right, so each
# net has as many units in either column and its centroid at the middle of the array. Rows whose left
# unit is C_S cross over on two TopMetal2 tracks, lo_n on the upper one in the first such row and on the
# lower one in the next, so each net has one strap of each kind over a plate of the other.
# Taking the same track in every such row turns the array into its own image by 180 degrees, but adds
# 0.9 fF between lo_p and lo_n where the two rows' straps face each other, and balances no better.
side = SIZES["tank"]["side"]
rows = SIZES["tank"]["count"]
column_gap = 2.0
row_gap = 2.0
array_height = rows * side + (rows - 1) * row_gap
array_edge = column_gap / 2 + side
trunk_inner = array_edge + 2.0
trunk_outer = trunk_inner + TRUNK
inset, plate_size = tank_plate.left, tank_plate.width()
left_plate = (-array_edge + inset, -array_edge + inset + plate_size)
# two straps and their space must fit on one plate
track = min(TRACK, (plate_size - 2.0) / 2)
if track < 2.0:
    raise ValueError(f"tank units of {side} um leave no room for two TopMetal2 straps")

rect("Metal5", -array_edge - MIM_MARGIN, -array_height / 2 - MIM_MARGIN,
     array_edge + MIM_MARGIN, array_height / 2 + MIM_MARGIN)
crossing = 0
for row in range(rows):
    bottom = array_height / 2 - row * (side + row_gap) - side
    place(tank_cell, -array_edge, bottom)
    place(tank_cell, column_gap / 2, bottom)
    plate_bottom, plate_top = bottom + inset, bottom + inset + plate_size
    if row % 4 in (0, 3):
        middle = (plate_bottom + plate_top) / 2
        mirrored("TopMetal2", -trunk_outer, middle - TRACK / 2, left_plate[1], middle + TRACK / 2)
        for sign in (1, -1):
            cuts("TopVia2", sign * left_plate[0], middle - TRACK / 2, sign * left_plate[1], middle + TRACK / 2)
        continue
    upper, lower = (plate_top - track, plate_top), (plate_bottom, plate_bottom + track)
    drain, source = (upper, lower) if crossing % 2 == 0 else (lower, upper)
    crossing += 1
    rect("TopMetal2", -trunk_outer, drain[0], -left_plate[0], drain[1])
    cuts("TopVia2", -left_plate[1], drain[0], -left_plate[0], drain[1])
    rect("TopMetal2", trunk_outer, source[0], left_plate[0], source[1])
    cuts("TopVia2", left_plate[0], source[0], left_plate[1], source[1])

# Source tank offset, drawn only where the size table asks for MIM units
# Matching dummy: each offset unit on lo_p sits outside the lo_p trunk, and a twin with both plates on
# vss sits outside the lo_n trunk, so both trunks pass the same plates and only the offset differs.
if SIZES["offset"]["count"]:
    offset_side = SIZES["offset"]["side"]
    offset_x = trunk_outer + 2.0
    offset_step = offset_side + 2.6
    offset_bottom = -array_height / 2
    offset_top = offset_bottom + SIZES["offset"]["count"] * offset_step - 2.6
    dummy_tie = offset_x + offset_side + 1.6
    for unit in range(SIZES["offset"]["count"]):
        y = offset_bottom + unit * offset_step
        place(offset_cell, offset_x, y)
        place(offset_cell, -offset_x - offset_side, y)
        plate = (offset_x + offset_plate.left, offset_x + offset_plate.right)
        middle = y + offset_plate.center().y
        rect("TopMetal2", trunk_inner, middle - 1.0, plate[1], middle + 1.0)
        cuts("TopVia2", plate[0], middle - 1.0, plate[1], middle + 1.0)
        rect("TopMetal2", -plate[0], middle - 1.0, -(dummy_tie + 2.0), middle + 1.0)
        cuts("TopVia2", -plate[1], middle - 1.0, -plate[0], middle + 1.0)
        rect("TopMetal1", -dummy_tie, middle - 1.0, -(dummy_tie + 2.0), middle + 1.0)
        cuts("TopVia2", -dummy_tie, middle - 1.0, -(dummy_tie + 2.0), middle + 1.0)
        cuts("TopVia1", -dummy_tie, middle - 1.0, -(dummy_tie + 2.0), middle + 1.0)
    mirrored("Metal5", -(dummy_tie + 2.0 + 0.2), offset_bottom - MIM_MARGIN, -array_edge, offset_top + MIM_MARGIN)

# M1, turned so that its fingers run across the axis
# Drain strips (lo_n) leave to the left and source strips (lo_p) to the right on Metal2, as mirror
# images. The gate is fed from both ends through a Metal1 loop over the top.
finger = m1_active.height()
m1_width = m1_active.width()
end = finger / 2
m1_bottom = array_height / 2 + MIM_MARGIN + 2.6
m1_middle = m1_bottom + m1_width / 2
place(m1_cell, end + m1_active.bottom, m1_bottom - m1_active.left, 90)
strip_y = [(m1_bottom + strip.left - m1_active.left, m1_bottom + strip.right - m1_active.left) for strip in m1_strips]
finger_y = [(m1_bottom + gate.left - m1_active.left, m1_bottom + gate.right - m1_active.left) for gate in m1_fingers]
gates = (finger_y[0][0], finger_y[-1][1])

for y1, y2 in finger_y:
    mirrored("GatPoly", -end - 0.1, y1, -end - 0.66, y2)
mirrored("GatPoly", -end - 0.30, gates[0], -end - 0.66, gates[1])
for sign in (1, -1):
    cuts("Cont", sign * (end + 0.30), gates[0], sign * (end + 0.66), gates[1], 0.1)
loop_top = m1_bottom + m1_width + 0.85
mirrored("Metal1", -end - 0.25, gates[0] - 0.05, -end - 0.71, loop_top)
rect("Metal1", -end - 0.71, loop_top - 0.5, end + 0.71, loop_top)

for number, (y1, y2) in enumerate(strip_y):
    middle = (y1 + y2) / 2
    sign = -1 if number % 2 else 1
    rect("Metal1", sign * 0.25, middle - 0.145, sign * (end - 0.1), middle + 0.145)
    cuts("Via1", sign * 0.25, middle - 0.145, sign * (end - 0.1), middle + 0.145)
stack_x = max(end + 1.1, 3.4)
mirrored("Metal2", -0.25, m1_bottom, -(stack_x + 2.4), m1_bottom + m1_width)
for sign in (-1, 1):
    stack("Metal2", "TopMetal2", sign * stack_x, m1_middle - 1.2, sign * (stack_x + 2.4), m1_middle + 1.2)
mirrored("TopMetal2", -stack_x, m1_middle - TRUNK / 2, -trunk_outer, m1_middle + TRUNK / 2)

# gate up to C_match
stack("Metal1", "TopMetal2", -1.2, loop_top - 0.5, 1.2, loop_top + 1.9)

# M1's ties, to the array's vss plate
tie(2 * end + 1.6, RING, -end - 0.8, m1_bottom - 0.45 - RING)
stack("Metal1", "Metal5", -1.2, m1_bottom - 1.4, 1.2, m1_bottom - 0.53)
rect("Metal5", -1.2, array_height / 2, 1.2, m1_bottom - 0.53)

# Coupling caps below the array, on the trunks
coupling_side = SIZES["coupling"]["side"]
coupling_x = 2.4
coupling_top = -array_height / 2 - 2 * MIM_MARGIN - 0.8
coupling_bottom = coupling_top - coupling_side
place(coupling_cell, -coupling_x - coupling_side, coupling_bottom)
place(coupling_cell, coupling_x, coupling_bottom)
cover = (coupling_x + coupling_plate.left + 1.0, coupling_bottom + coupling_plate.bottom + 1.0,
         coupling_x + coupling_plate.right - 1.0, coupling_bottom + coupling_plate.top - 1.0)
for sign in (-1, 1):
    rect("TopMetal2", sign * cover[0], cover[1], sign * cover[2], cover[3])
    cuts("TopVia2", sign * cover[0], cover[1], sign * cover[2], cover[3])
mirrored("TopMetal2", -trunk_inner, cover[3] - 1.0, -trunk_outer, m1_middle + TRUNK / 2)

HALF = coupling_x + coupling_side + MIM_MARGIN + 5.0
mirrored("TopMetal2", -trunk_outer, -TRUNK / 2, -HALF, TRUNK / 2)
label("TopMetal2", "lo_n", -HALF + 0.6, 0)
label("TopMetal2", "lo_p", HALF - 0.6, 0)
mirrored("Metal5", -array_edge, -2.0, -HALF, 2.0)

# Doubler pair
# ABBA BAAB in one row with M2 (gate_p) as A, between dummies whose gate, source and drain are on vss.
# Each half has the near gate bus for its own inner devices, so the buses cross once in the middle.
pair_width = pair_active.width()
pair_height = pair_active.height()
pair_pitch = pair_width + 0.8
if SIZES["pair"]["count"] % 4:
    raise ValueError("the pair's row is common-centroid and mirrored only for a multiple of 4 instances a side")
pattern = "ABBABAAB" * (SIZES["pair"]["count"] // 4)
order = ["dummy", *pattern, "dummy"]
row_width = len(order) * pair_pitch - 0.8
row_end = row_width / 2
far_bus = (coupling_bottom - MIM_MARGIN - 1.6, coupling_bottom - MIM_MARGIN - 1.1)
near_bus = (far_bus[0] - 1.0, far_bus[0] - 0.5)
pair_top = near_bus[0] - 1.0
pair_bottom = pair_top - pair_height
drain_bus = (pair_bottom + pair_height / 2 - 0.5, pair_bottom + pair_height / 2 + 0.5)
rail = (pair_bottom - 0.5 - RING, pair_bottom - 0.5)
strap = (pair_top + 0.30, pair_top + 0.66)

for slot, kind in enumerate(order):
    x0 = -row_end + slot * pair_pitch - pair_active.left
    place(pair_cell, x0, pair_bottom - pair_active.bottom)
    xs = [(x0 + strip.left, x0 + strip.right) for strip in pair_strips]
    fs = [(x0 + gate.left, x0 + gate.right) for gate in pair_fingers]
    for x1, x2 in fs:
        rect("GatPoly", x1, pair_top, x2, strap[1])
    rect("GatPoly", fs[0][0], strap[0], fs[-1][1], strap[1])
    middle = (fs[0][0] + fs[-1][1]) / 2
    cuts("Cont", middle - 0.17, strap[0], middle + 0.17, strap[1], 0.09)
    rect("Metal1", middle - 0.145, strap[0] + 0.04, middle + 0.145, strap[1] + 0.05)
    for number, (x1, x2) in enumerate(xs):
        if number % 2 == 0 or kind == "dummy":
            rect("Metal1", x1, rail[1] - 0.1, x2, pair_bottom + 0.2)
    if kind == "dummy":
        outer = xs[0] if slot == 0 else xs[-1]
        rect("Metal1", min(outer[0], middle - 0.145), pair_top - 0.2, max(outer[1], middle + 0.145), strap[1] + 0.05)
        rect("Metal1", outer[0], pair_bottom, outer[1], pair_top)
        continue
    for number, (x1, x2) in enumerate(xs):
        if number % 2:
            centre = (x1 + x2) / 2
            for level in ("Metal1", "Metal2"):
                rect(level, centre - 0.145, drain_bus[0], centre + 0.145, drain_bus[1])
            cuts("Via1", centre - 0.145, drain_bus[0], centre + 0.145, drain_bus[1])
            cuts("Via2", centre - 0.145, drain_bus[0], centre + 0.145, drain_bus[1])
    near = (kind == "A") == (middle < 0)
    bus = near_bus if near else far_bus
    rect("Metal1", middle - 0.145, strap[0] + 0.04, middle + 0.145, bus[1])
    cuts("Via1", middle - 0.145, bus[0], middle + 0.145, bus[1])

rect("Metal3", -row_end, drain_bus[0], row_end, drain_bus[1])
tie(row_width + 2.0, RING, -row_end - 1.0, rail[0])

# gate buses: gate_p far on the right and near on the left, gate_n the mirror image over a Metal3 bridge
rect("Metal2", -0.25, far_bus[0], row_end, far_bus[1])
rect("Metal2", -0.25, near_bus[0], 0.25, far_bus[1])
rect("Metal2", -row_end, near_bus[0], 0.25, near_bus[1])
rect("Metal2", -row_end, far_bus[0], -0.75, far_bus[1])
rect("Metal2", 0.75, near_bus[0], row_end, near_bus[1])
rect("Metal3", -1.25, near_bus[0], -0.75, far_bus[1])
rect("Metal3", -1.25, near_bus[0], 1.25, near_bus[1])
rect("Metal2", -1.25, far_bus[0], -0.75, far_bus[1])
cuts("Via2", -1.25, far_bus[0], -0.75, far_bus[1])
cuts("Via2", 0.75, near_bus[0], 1.25, near_bus[1])
for sign in (-1, 1):
    x1, x2 = sign * (coupling_x + 0.2), sign * (coupling_x + 2.4)
    rect("Metal2", x1, far_bus[0], x2, coupling_bottom)
    stack("Metal2", "Metal5", x1, coupling_bottom - MIM_MARGIN, x2, coupling_bottom + 1.6)

# lo2x from the drain bus to the bottom edge
stack("Metal3", "TopMetal2", -1.2, drain_bus[0] - 0.7, 1.2, drain_bus[1] + 0.7)

# Doubler bias resistors outside the coupling caps, gate ends up at the caps' bottom plates
bias_width = SIZES["pair_bias"]["w"]
bias_x = coupling_x + coupling_side + MIM_MARGIN + 1.5
bias_top = coupling_top - 2.0
bias_bottom = bias_top - SIZES["pair_bias"]["l"]
lower_pad, upper_pad = boxes(pair_bias_cell, "Metal1")
for sign in (-1, 1):
    x = sign * bias_x - (bias_width if sign < 0 else 0)
    place(pair_bias_cell, x, bias_bottom)
    pad = (x + upper_pad.left, bias_bottom + upper_pad.bottom, x + upper_pad.right, bias_bottom + upper_pad.top)
    cuts("Via1", *pad)
    outer = pad[2] + 0.1 if sign > 0 else pad[0] - 0.1
    rect("Metal2", outer, pad[1] - 0.1, sign * (coupling_x + coupling_side), pad[3] + 0.1)
    stack("Metal2", "Metal5", sign * (coupling_x + coupling_side - 2.0), pad[1] - 0.6,
          sign * (coupling_x + coupling_side + MIM_MARGIN), pad[3] + 0.6)
    pad = (x + lower_pad.left, bias_bottom + lower_pad.bottom, x + lower_pad.right, bias_bottom + lower_pad.top)
    rect("Metal2", pad[0], pad[1] - 0.1, pad[2], pad[3] + 0.1)
    cuts("Via1", *pad)
    cuts("Via2", *pad)
vgd_bus = (bias_bottom + lower_pad.bottom - 0.2, bias_bottom + lower_pad.top + 0.2)
rect("Metal3", -bias_x - bias_width, vgd_bus[0], bias_x + bias_width, vgd_bus[1])

BOTTOM = vgd_bus[0] - 3.0
rect("Metal3", -bias_x - bias_width, BOTTOM, -bias_x, vgd_bus[1])
label("Metal3", "vgd", -bias_x - bias_width / 2, BOTTOM + 0.6)
rect("TopMetal2", -1.5, BOTTOM, 1.5, drain_bus[1] + 0.7)
label("TopMetal2", "lo2x", 0, BOTTOM + 0.6)

# Gate network above M1
# C_match sits on the axis over M1. R_bias runs down the lo_n side with its gate end at C_match's top,
# so the gate's own wiring stays clear of the tank nets.
match_side = SIZES["match"]["side"]
match_bottom = loop_top + 1.9 + 1.7 - match_plate.bottom
place(match_cell, -match_side / 2, match_bottom)
plate = (-match_side / 2 + match_plate.left + 0.5, match_bottom + match_plate.bottom + 0.5,
         -match_side / 2 + match_plate.right - 0.5, match_bottom + match_plate.top - 0.5)
rect("TopMetal2", *plate)
cuts("TopVia2", *plate)
rect("TopMetal2", -1.2, loop_top - 0.5, 1.2, plate[1])
mirrored("Metal5", -match_side / 2, match_bottom + match_side / 2 - 2.0, -HALF, match_bottom + match_side / 2 + 2.0)

gate_bias_length = SIZES["gate_bias"]["l"]
gate_bias_width = SIZES["gate_bias"]["w"]
gate_bias_x = -bias_x - gate_bias_width
gate_bias_top = match_bottom + match_side - 3.0
gate_bias_bottom = gate_bias_top - gate_bias_length
lower_pad, upper_pad = boxes(gate_bias_cell, "Metal1")
place(gate_bias_cell, gate_bias_x, gate_bias_bottom)
pad = (gate_bias_x + upper_pad.left, gate_bias_bottom + upper_pad.bottom,
       gate_bias_x + upper_pad.right, gate_bias_bottom + upper_pad.top)
middle = (pad[0] + pad[2]) / 2
stack("Metal1", "TopMetal2", middle - 1.2, pad[1], middle + 1.2, pad[1] + 2.4)
rect("TopMetal2", middle, pad[1], plate[0] + 1.0, pad[1] + 2.4)
rect("TopMetal2", -HALF, pad[1], middle, pad[1] + 2.4)
label("TopMetal2", "gate", -HALF + 0.6, pad[1] + 1.2)
pad = (gate_bias_x + lower_pad.left, gate_bias_bottom + lower_pad.bottom,
       gate_bias_x + lower_pad.right, gate_bias_bottom + lower_pad.top)
rect("Metal2", pad[0], pad[1] - 0.1, pad[2], pad[3] + 0.1)
cuts("Via1", *pad)
cuts("Via2", *pad)
rect("Metal3", -HALF, pad[1] - 0.2, pad[2], pad[3] + 0.2)
label("Metal3", "vgb", -HALF + 0.6, (pad[1] + pad[3]) / 2)

block_side = SIZES["block"]["side"]
block_bottom = match_bottom + match_side + 3 * MIM_MARGIN
place(block_cell, -block_side / 2, block_bottom)
# TopMetal2 wider than 30 um would need slits
margin = max(1.0, (block_plate.width() - 28.0) / 2)
plate = (-block_side / 2 + block_plate.left + margin, block_bottom + block_plate.bottom + margin,
         -block_side / 2 + block_plate.right - margin, block_bottom + block_plate.top - margin)
rect("TopMetal2", *plate)
cuts("TopVia2", *plate)
TOP = block_bottom + block_side + MIM_MARGIN + 3.0
rect("TopMetal2", -1.5, plate[3], 1.5, TOP)
label("TopMetal2", "rf_in", 0, TOP - 0.6)
rect("Metal5", -block_side / 2, block_bottom + block_side / 2 - 1.5, -HALF, block_bottom + block_side / 2 + 1.5)
label("Metal5", "gm", -HALF + 0.6, block_bottom + block_side / 2)

# vss ring of ties, with the inner plates brought out to it
# Drawn here rather than as ptap1 PCells, which turn long rows into contact bars.
def ring_side(x1, y1, x2, y2):
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect("Metal1", x1, y1, x2, y2)
    cuts("Cont", x1, y1, x2, y2, 0.12)


ring_side(-HALF, BOTTOM, -HALF + RING, TOP)
ring_side(HALF - RING, BOTTOM, HALF, TOP)
ring_side(-HALF + RING, BOTTOM, HALF - RING, BOTTOM + RING)
ring_side(-HALF + RING, TOP - RING, HALF - RING, TOP)
label("Metal1", "vss", 0, BOTTOM + RING / 2)
for sign in (-1, 1):
    x1, x2 = sign * (HALF - RING + 0.1), sign * (HALF - 0.1)
    stack("Metal1", "Metal5", x1, -2.0, x2, 2.0)
    middle = match_bottom + match_side / 2
    stack("Metal1", "Metal5", x1, middle - 2.0, x2, middle + 2.0)
    stack("Metal1", "Metal2", x1, rail[0] + 0.1, x2, rail[1] - 0.1)
    rect("Metal2", sign * (row_end - 1.0), rail[0] + 0.1, x2, rail[1] - 0.1)
    cuts("Via1", sign * (row_end - 1.0), rail[0] + 0.1, sign * (row_end + 0.5), rail[1] - 0.1)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"aegle_core: {2 * HALF:.2f} x {TOP - BOTTOM:.2f} um, {2 * HALF * (TOP - BOTTOM):.0f} um2, written to {OUTPUT}")
