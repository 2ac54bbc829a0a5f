# caecol bias layout
import os

import pya

OUTPUT = "build/gds/bias.gds"

# rows, bottom to top (um)
RESISTOR_X = 1.0
RESISTOR_Y = 2.0
RESISTOR_LENGTH = 180.0
RAIL_Y = 4.0
NMOS_Y = 5.9
PMOS_Y = 15.0
ROW_X = 25.5
GAP = 0.6
CORE_PITCH = 3.28

# M2 tracks above each row, nets from the bottom up
NMOS_TRACKS = ["rt", "VSS", "p1", "n1", "VQ", "VBP"]
PMOS_TRACKS = ["VDDH", "p1", "n1", "VQ", "VBN", "VBP", "VSS", "VDDL"]
NMOS_TRACK_Y = 9.4
PMOS_TRACK_Y = 18.2
TRACK_PITCH = 0.8

# core pair, xn1 on four of the 36 units, placed symmetric about the centre
CORE_UNITS = 36
XN1_UNITS = (4, 13, 22, 31)

# VQ decoupling, left of the rows
CAP = (1.0, 3.0)
CAP_SIZE = 20.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

tracks = {}
for base, names in ((NMOS_TRACK_Y, NMOS_TRACKS), (PMOS_TRACK_Y, PMOS_TRACKS)):
    tracks[base] = {name: base + TRACK_PITCH * index for index, name in enumerate(names)}
reach = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def place(kind, x, y, quarter_turns=0, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(quarter_turns, False, x, y)))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def poly_contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def tap(base, net, x, y1):
    """Run a Metal1 strip from y1 up to the net's track and note the track's reach."""
    y = tracks[base][net]
    box("Metal1", x - 0.08, y1, x + 0.08, y)
    via1(x, y)
    low, high = reach.get((base, net), (x, x))
    reach[(base, net)] = (min(low, x), max(high, x))


def mos(kind, x, y, base, source, gate, drain, w, l, ng=1):
    """Place a MOS whose source, gate and drain run up to the tracks at base."""
    place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    width = w / ng
    pitch = l + 0.38

    # join the gates above the channel and contact the first
    box("GatPoly", x + 0.34, y + width + 0.1, x + 0.34 + ng * pitch - 0.38, y + width + 0.5)
    poly_contact(x + 0.34 + l / 2, y + width + 0.3)
    tap(base, gate, x + 0.34 + l / 2, y + width + 0.3)

    # take every diffusion column up, sources and drains in turn
    for column in range(ng + 1):
        tap(base, drain if column % 2 else source, x + 0.15 + column * pitch, y + width)
    return x + 0.3 + ng * pitch


# draw the core resistor between two dummy strips
# The dummies are plain poly 0.5 um off the body, so the body's salicide block stays clear of them (Sal.d).
place("rppd", RESISTOR_X, RESISTOR_Y + 0.5, 3, w="0.5u", l=f"{RESISTOR_LENGTH}u", b="0")
left = RESISTOR_X - 0.28
right = RESISTOR_X + RESISTOR_LENGTH + 0.28
for dummy_y in (RESISTOR_Y - 1.0, RESISTOR_Y + 1.0):
    box("GatPoly", left - 0.17, dummy_y, RESISTOR_X + RESISTOR_LENGTH, dummy_y + 0.5)
    poly_contact(left, dummy_y + 0.25)

# tie the resistor's left end, the dummies and the substrate to VSS
box("Metal1", left - 0.15, RESISTOR_Y - 0.9, left + 0.15, RAIL_Y + 0.95)
rail_end = 0.0
for x in range(2, 172, 12):
    place("ptap1", x, RAIL_Y, w="1u", l="1u")
    rail_end = x + 1.0
box("Metal1", left - 0.15, RAIL_Y + 0.05, rail_end, RAIL_Y + 0.95)
tap(NMOS_TRACK_Y, "VSS", ROW_X - 1.05, RAIL_Y + 0.5)

# take the right end up to rt on Metal2
via1(right, RESISTOR_Y + 0.25)
rt = tracks[NMOS_TRACK_Y]["rt"]
box("Metal2", right - 0.15, RESISTOR_Y + 0.1, right + 0.15, rt + 0.15)
reach[(NMOS_TRACK_Y, "rt")] = (right, right)

# draw the mirror copies of xn1 for VQ and VBP
x = mos("nmosHV", ROW_X, NMOS_Y, NMOS_TRACK_Y, "VSS", "n1", "VQ", 9, 2, 4) + GAP
x = mos("nmosHV", x, NMOS_Y, NMOS_TRACK_Y, "VSS", "n1", "VBP", 8, 2, 4) + GAP

# draw the start-up injector
x = mos("nmosHV", x, NMOS_Y, NMOS_TRACK_Y, "n1", "VBP", "p1", 2, 0.5) + GAP

# draw the core units between two dummies
mos("nmosHV", x, NMOS_Y, NMOS_TRACK_Y, "VSS", "VSS", "VSS", 2, 2)
for unit in range(CORE_UNITS):
    unit_x = x + (unit + 1) * CORE_PITCH
    if unit in XN1_UNITS:
        mos("nmosHV", unit_x, NMOS_Y, NMOS_TRACK_Y, "VSS", "n1", "n1", 2, 2)
    else:
        mos("nmosHV", unit_x, NMOS_Y, NMOS_TRACK_Y, "rt", "n1", "p1", 2, 2)
row_end = mos("nmosHV", x + (CORE_UNITS + 1) * CORE_PITCH, NMOS_Y, NMOS_TRACK_Y, "VSS", "VSS", "VSS", 2, 2)
box("ThickGateOx", ROW_X - 0.6, NMOS_Y - 0.6, row_end + 0.6, NMOS_Y + 3.0)

# draw the hv PMOS row in one well, the VQ diode then the mirror, ties at both ends
place("ntap1", ROW_X, PMOS_Y, w="1u", l="1u")
tap(PMOS_TRACK_Y, "VDDH", ROW_X + 0.5, PMOS_Y + 0.97)
row_start = ROW_X + 1.0 + 0.7
x = mos("pmosHV", row_start, PMOS_Y, PMOS_TRACK_Y, "VDDH", "VDDH", "VDDH", 2, 2) + GAP
x = mos("pmosHV", x, PMOS_Y, PMOS_TRACK_Y, "VDDH", "VQ", "VQ", 1, 1) + GAP
x = mos("pmosHV", x, PMOS_Y, PMOS_TRACK_Y, "VDDH", "p1", "n1", 2, 2) + GAP
x = mos("pmosHV", x, PMOS_Y, PMOS_TRACK_Y, "VDDH", "p1", "p1", 2, 2) + GAP
x = mos("pmosHV", x, PMOS_Y, PMOS_TRACK_Y, "VDDH", "p1", "VBN", 2, 2) + GAP
x = mos("pmosHV", x, PMOS_Y, PMOS_TRACK_Y, "VDDH", "VDDH", "VDDH", 2, 2)
# One implant over the row, because the PCells' own leave gaps under the 0.31 um that pSD.b allows.
box("pSD", row_start - 0.18, PMOS_Y - 0.4, x + 0.18, PMOS_Y + 2.4)
x += 0.7
place("ntap1", x, PMOS_Y, w="1u", l="1u")
tap(PMOS_TRACK_Y, "VDDH", x + 0.5, PMOS_Y + 0.97)
well_end = x + 1.8
box("NWell", ROW_X - 0.8, PMOS_Y - 0.8, well_end, PMOS_Y + 2.8)
box("ThickGateOx", ROW_X - 1.1, PMOS_Y - 1.1, well_end + 0.3, PMOS_Y + 3.1)

# place the lv diodes beside their branches, VBP in a VDDL well of its own
x = mos("nmos", well_end + 1.7, PMOS_Y, PMOS_TRACK_Y, "VSS", "VBN", "VBN", 1, 1) + 2.3
well_start = x - 0.5
x = mos("pmos", x, PMOS_Y, PMOS_TRACK_Y, "VDDL", "VBP", "VBP", 2, 1) + GAP
place("ntap1", x, PMOS_Y, w="1u", l="1u")
tap(PMOS_TRACK_Y, "VDDL", x + 0.5, PMOS_Y + 0.97)
box("NWell", well_start, PMOS_Y - 0.5, x + 1.5, PMOS_Y + 2.5)

# join the two track sets on Metal3
x += 3.0
for net in ("p1", "n1", "VQ", "VBP", "VSS"):
    low, high = tracks[NMOS_TRACK_Y][net], tracks[PMOS_TRACK_Y][net]
    via2(x, low)
    via2(x, high)
    box("Metal3", x - 0.15, low, x + 0.15, high)
    for base in (NMOS_TRACK_Y, PMOS_TRACK_Y):
        start, end = reach[(base, net)]
        reach[(base, net)] = (min(start, x), max(end, x))
    x += 1.0

# draw the VQ cap, its top plate to VQ and its bottom plate to VDDH
cap_x, cap_y = CAP
place("cmim", cap_x, cap_y, w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u")
stack_x = cap_x + CAP_SIZE + 2.5
vq = tracks[NMOS_TRACK_Y]["VQ"]
place("via_stack", stack_x, vq, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
box("TopMetal1", cap_x + 10.0, vq - 0.82, stack_x, vq + 0.82)
reach[(NMOS_TRACK_Y, "VQ")] = (stack_x, reach[(NMOS_TRACK_Y, "VQ")][1])
vddh = tracks[PMOS_TRACK_Y]["VDDH"]
place("via_stack", stack_x - 0.5, vddh, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
box("Metal5", cap_x + CAP_SIZE, vddh - 0.35, stack_x, vddh + 0.35)
reach[(PMOS_TRACK_Y, "VDDH")] = (stack_x - 0.5, reach[(PMOS_TRACK_Y, "VDDH")][1])

# draw the tracks over the span they serve
for (base, net), (start, end) in reach.items():
    y = tracks[base][net]
    box("Metal2", start - 0.35, y - 0.2, end + 0.35, y + 0.2)

# label the ports on their upper tracks
for net in ("VQ", "VBN", "VBP", "VDDH", "VDDL", "VSS"):
    start, end = reach[(PMOS_TRACK_Y, net)]
    y = tracks[PMOS_TRACK_Y][net]
    box("Metal2.pin", start - 0.35, y - 0.2, start + 0.35, y + 0.2)
    top.shapes(layer["Metal2.text"]).insert(pya.DText(net, pya.DTrans(start, y)))

# write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
