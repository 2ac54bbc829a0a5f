# caecol delay line layout
import os

import pya

OUTPUT = "build/gds/delay_line.gds"

# devices: kind, w, l, fingers, drain, gate, source (um)
# The starving devices are drawn in fingers as wide as the bias diode that they mirror, the timer's in four
# so that its drain on the timer node is the same as two, and the decoupling devices in four to keep their
# rows low. LVS merges the fingers.
DEVICES = {
    "mln1": ("nmos", 1, 0.13, 1, "resetlatch", "IN", "latchmid1"),
    "mlh1": ("nmos", 1, 0.13, 1, "resetlatch", "hold", "latchmid1"),
    "mln2": ("nmos", 1, 0.13, 1, "latchmid1", "resetlatchn", "VSS"),
    "mlh2": ("pmos", 3, 0.13, 1, "resetpull", "hold", "VDDL"),
    "mlp1": ("pmos", 1.5, 0.13, 1, "resetlatch", "IN", "resetpull"),
    "mlp2": ("pmos", 0.5, 0.13, 1, "resetlatch", "resetlatchn", "VDDL"),
    "mln3": ("nmos", 0.5, 0.13, 1, "resetlatchn", "release", "latchmid2"),
    "mln4": ("nmos", 0.5, 0.13, 1, "latchmid2", "resetlatch", "VSS"),
    "mlp3": ("pmos", 0.5, 0.13, 1, "resetlatchn", "release", "VDDL"),
    "mlp4": ("pmos", 0.5, 0.13, 1, "resetlatchn", "resetlatch", "VDDL"),
    "mqn1": ("nmos", 0.5, 0.13, 1, "release", "IN", "releasemid"),
    "mqn2": ("nmos", 0.5, 0.13, 1, "releasemid", "delayed", "VSS"),
    "mqp1": ("pmos", 0.5, 0.13, 1, "release", "IN", "VDDL"),
    "mqp2": ("pmos", 0.5, 0.13, 1, "release", "delayed", "VDDL"),
    "men": ("nmos", 1.5, 0.13, 1, "run", "resetlatch", "VSS"),
    "mep": ("pmos", 3, 0.13, 1, "run", "resetlatch", "VDDL"),
    "mrn": ("nmos", 3, 0.13, 2, "reset", "run", "VSS"),
    "mrp": ("pmos", 6, 0.13, 2, "reset", "run", "VDDL"),
    "msn1": ("nmos", 0.3, 0.13, 1, "stretch1", "reset", "VSS"),
    "msp1": ("pmos", 0.5, 0.13, 1, "stretch1", "reset", "VDDL"),
    "msn2": ("nmos", 0.3, 0.13, 1, "stretch2", "stretch1", "VSS"),
    "msp2": ("pmos", 0.5, 0.13, 1, "stretch2", "stretch1", "VDDL"),
    "msn3": ("nmos", 0.3, 0.13, 1, "stretch3", "stretch2", "VSS"),
    "msp3": ("pmos", 0.5, 0.13, 1, "stretch3", "stretch2", "VDDL"),
    "msn4": ("nmos", 0.3, 0.13, 1, "delayed", "stretch3", "VSS"),
    "msp4": ("pmos", 0.5, 0.13, 1, "delayed", "stretch3", "VDDL"),
    "mdbn": ("nmos", 10, 4, 4, "VSS", "VBN", "VSS"),
    "mdbp": ("pmos", 10, 4, 4, "VDDL", "VBP", "VDDL"),
    "m1s": ("nmos", 5, 1, 5, "foot1", "VBN", "VSS"),
    "m1n": ("nmos", 0.5, 0.13, 1, "stage1", "run", "foot1"),
    "m1p": ("pmos", 1, 0.13, 1, "stage1", "run", "VDDL"),
    "m1c": ("nmos", 1, 0.6, 1, "VSS", "stage1", "VSS"),
    "m2s": ("pmos", 10, 1, 5, "foot2", "VBP", "VDDL"),
    "m2p": ("pmos", 1, 0.13, 1, "stage2", "tap0", "foot2"),
    "m2n": ("nmos", 0.5, 0.13, 1, "stage2", "tap0", "VSS"),
    "m2r": ("nmos", 0.5, 0.13, 1, "stage2", "reset", "VSS"),
    "m2c": ("pmos", 1, 0.5, 1, "VDDL", "stage2", "VDDL"),
    "m3s": ("pmos", 10, 1, 5, "foot3", "VBP", "VDDL"),
    "m3p": ("pmos", 1, 0.13, 1, "stage3", "tap1", "foot3"),
    "m3n": ("nmos", 0.5, 0.13, 1, "stage3", "tap1", "VSS"),
    "m3r": ("nmos", 0.5, 0.13, 1, "stage3", "reset", "VSS"),
    "m3c": ("pmos", 1, 0.72, 1, "VDDL", "stage3", "VDDL"),
    "m4s": ("pmos", 10, 1, 5, "foot4", "VBP", "VDDL"),
    "m4p": ("pmos", 1, 0.13, 1, "stage4", "tap2", "foot4"),
    "m4n": ("nmos", 0.5, 0.13, 1, "stage4", "tap2", "VSS"),
    "m4r": ("nmos", 0.5, 0.13, 1, "stage4", "reset", "VSS"),
    "m4c": ("pmos", 1, 0.45, 1, "VDDL", "stage4", "VDDL"),
    "mb1n": ("nmos", 0.3, 0.13, 1, "buffer1", "stage1", "VSS"),
    "mb1p": ("pmos", 0.5, 0.13, 1, "buffer1", "stage1", "VDDL"),
    "mb1m": ("nmos", 0.5, 0.13, 1, "tap0", "buffer1", "VSS"),
    "mb1q": ("pmos", 1, 0.13, 1, "tap0", "buffer1", "VDDL"),
    "mb2n": ("nmos", 1.5, 0.13, 1, "tap1", "stage2", "VSS"),
    "mb2p": ("pmos", 0.4, 0.13, 1, "tap1", "stage2", "VDDL"),
    "mb3n": ("nmos", 1.5, 0.13, 1, "tap2", "stage3", "VSS"),
    "mb3p": ("pmos", 0.4, 0.13, 1, "tap2", "stage3", "VDDL"),
    "mb4n": ("nmos", 1.5, 0.13, 1, "tap3", "stage4", "VSS"),
    "mb4p": ("pmos", 0.4, 0.13, 1, "tap3", "stage4", "VDDL"),
    "md0n": ("nmos", 0.3, 0.13, 1, "dsel0n", "DSEL0", "VSS"),
    "md0p": ("pmos", 0.5, 0.13, 1, "dsel0n", "DSEL0", "VDDL"),
    "md1n": ("nmos", 0.3, 0.13, 1, "dsel1n", "DSEL1", "VSS"),
    "md1p": ("pmos", 0.5, 0.13, 1, "dsel1n", "DSEL1", "VDDL"),
    "mg0n": ("nmos", 1, 0.13, 1, "tap0", "dsel0n", "early"),
    "mg0p": ("pmos", 1, 0.13, 1, "tap0", "DSEL0", "early"),
    "mg1n": ("nmos", 1, 0.13, 1, "tap1", "DSEL0", "early"),
    "mg1p": ("pmos", 1, 0.13, 1, "tap1", "dsel0n", "early"),
    "mg2n": ("nmos", 1, 0.13, 1, "tap2", "dsel0n", "late"),
    "mg2p": ("pmos", 1, 0.13, 1, "tap2", "DSEL0", "late"),
    "mg3n": ("nmos", 1, 0.13, 1, "tap3", "DSEL0", "late"),
    "mg3p": ("pmos", 1, 0.13, 1, "tap3", "dsel0n", "late"),
    "mg4n": ("nmos", 1, 0.13, 1, "early", "dsel1n", "select"),
    "mg4p": ("pmos", 1, 0.13, 1, "early", "DSEL1", "select"),
    "mg5n": ("nmos", 1, 0.13, 1, "late", "DSEL1", "select"),
    "mg5p": ("pmos", 1, 0.13, 1, "late", "dsel1n", "select"),
    "mop1": ("pmos", 4, 0.13, 2, "outmid", "reset", "VDDL"),
    "mop2": ("pmos", 4, 0.13, 2, "OUT", "select", "outmid"),
    "mop3": ("pmos", 1, 0.13, 1, "OUT", "outn", "outmid"),
    "mon1": ("nmos", 3, 0.13, 2, "OUT", "reset", "VSS"),
    "mon2": ("nmos", 0.5, 0.13, 1, "OUT", "select", "holdmid"),
    "mon3": ("nmos", 0.5, 0.13, 1, "holdmid", "outn", "VSS"),
    "mfn": ("nmos", 0.3, 0.13, 1, "outn", "OUT", "VSS"),
    "mfp": ("pmos", 0.5, 0.13, 1, "outn", "OUT", "VDDL"),
    "mtp": ("pmos", 1, 0.13, 1, "timersource", "select", "VDDL"),
    "mts": ("pmos", 10, 1, 4, "timer", "VBP", "timersource"),
    "mtn": ("nmos", 0.5, 0.13, 1, "timer", "select", "VSS"),
    "mtc": ("pmos", 0.5, 0.4, 1, "VDDL", "timer", "VDDL"),
    "mhp1": ("pmos", 1, 0.13, 1, "holdpull", "select", "VDDL"),
    "mhp2": ("pmos", 0.6, 0.13, 1, "hold", "timer", "holdpull"),
    "mhn1": ("nmos", 0.3, 0.13, 1, "hold", "select", "VSS"),
    "mhn2": ("nmos", 1.5, 0.13, 1, "hold", "timer", "VSS"),
}

# place the devices in groups around the loop, pmos row above the channel and nmos row below
# Each group starts both rows at one x. A number moves the row on by that many um, and "VSS" ties the
# channel's VSS track down to the rail. Each stage keeps its starving device, switch, timing capacitor,
# tap inverter and tap switch together, so that its timing nodes stay short.
GROUPS = [
    (["m1s", "m1p", "mb1p", "mb1q", "mg0p"],
     ["VSS", 3.5, "m1n", "m1c", "mb1n", "mb1m", "mg0n"]),
    (["m2s", "m2p", "m2c", "mb2p", "mg1p", "mg4p"],
     [5.5, "m2n", "m2r", "mb2n", "mg1n", "mg4n"]),
    (["m3s", "m3p", "m3c", "mb3p", "mg2p", "md0p", "md1p"],
     [5.5, "m3n", "m3r", "mb3n", "mg2n", "md0n", "md1n"]),
    (["m4s", "m4p", "m4c", "mb4p", "mg3p", "mg5p"],
     [5.5, "m4n", "m4r", "mb4n", "mg3n", "mg5n"]),
    (["mop1", "mop3", "mop2", "mfp"],
     [0.255, "mon2", "mon1", "mon3", "mfn"]),
    (["mtc", "mhp2", "mts", "mtp", "mhp1"],
     [1.5, "mhn2", "mtn", "mhn1"]),
    (["mlh2", "mlp1", "mlp2", "mlp4", "mlp3", "mqp1", "mqp2"],
     ["mln1", "mlh1", "mln2", "mln4", "mln3", "mqn1", "mqn2"]),
    (["mep", "mrp", "msp1", "msp2", "msp3", "msp4"],
     ["men", "mrn", "msn1", "msn2", "msn3", "msn4"]),
]

# keep the bias lines out of the channel, on Metal2 under the VDDL rail
BIAS = ("VBN", "VBP")

# spacing (um)
GATE_X = -0.4
GATE_Y = 0.45
SPACING = 0.75
WELL_GAP = 1.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
EDGE_STACK = 0.45
RAIL = 1.0
TAP_PITCH = 6.0
STRAP_WIDTH = 0.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("delay_line")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    top.shapes(layer[name + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def via1(x, y):
    square("Via1", x, y, 0.095)
    square("Metal1", x, y, 0.15)
    square("Metal2", x, y, 0.15)


def via2(x, y):
    square("Via2", x, y, 0.095)
    square("Metal2", x, y, 0.15)
    square("Metal3", x, y, 0.15)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.17)
    square("Cont", x, y, 0.08)
    square("Metal1", x, y, 0.15)


def width(name):
    kind, w, l, fingers = DEVICES[name][:4]
    return fingers * (l + 0.38) + 0.3


def finger(name):
    return DEVICES[name][1] / DEVICES[name][3]


def terminals(name, x):
    kind, w, l, fingers, drain, gate, source = DEVICES[name]
    strips = [(x + 0.15 + k * (l + 0.38), drain if k % 2 else source) for k in range(fingers + 1)]
    return strips, [x + 0.34 + k * (l + 0.38) for k in range(fingers)]


def gate(name, x, y, side):
    l = DEVICES[name][2]
    gates = terminals(name, x)[1]
    pad_y = y - GATE_Y if side == "below" else y + finger(name) + GATE_Y
    end = y - 0.18 if side == "below" else y + finger(name) + 0.18
    poly_contact(x + GATE_X, pad_y)
    box("GatPoly", x + GATE_X, pad_y - 0.17, gates[-1] + l, pad_y + 0.17)
    for gate_x in gates:
        box("GatPoly", gate_x, pad_y, gate_x + l, end)
    return pad_y


# lay out the rows
upper, lower = [], []
x = 0.0
for upper_names, lower_names in GROUPS:
    ends = []
    for names, row in ((upper_names, upper), (lower_names, lower)):
        cursor = x
        previous = None
        for entry in names:
            if isinstance(entry, float):
                cursor += entry
            elif entry == "VSS":
                row.append((entry, cursor))
                cursor += SPACING
            else:
                kind = DEVICES[entry][0]
                if previous and previous != kind:
                    cursor += WELL_GAP
                row.append((entry, cursor + 0.6))
                cursor += 0.6 + width(entry) + 0.15
                previous = kind
        ends.append(cursor)
    x = max(ends) + 0.15
cell_width = x

# collect the channel connections of every net
# Lower columns rise on Metal1 and upper columns come down on Metal3, so the two rows never clash.
columns = {}


def connect(net, x, side):
    columns.setdefault(net, []).append((x, side))


for name, x in upper:
    for strip_x, net in terminals(name, x)[0]:
        if net != "VDDL":
            connect(net, strip_x, "upper")
    if DEVICES[name][5] not in BIAS:
        connect(DEVICES[name][5], x + GATE_X, "upper")
for name, x in lower:
    if name == "VSS":
        connect("VSS", x + 0.3, "lower")
        continue
    for strip_x, net in terminals(name, x)[0]:
        if net != "VSS":
            connect(net, strip_x, "lower")
    connect(DEVICES[name][5], x + GATE_X, "lower")

# pack the nets onto channel tracks, left edge first
# A net goes on the free track nearest the row that holds most of its columns, to keep the columns short.
spans = {net: (min(x for x, _ in points) - 0.25, max(x for x, _ in points) + 0.25) for net, points in columns.items()}
order = sorted(columns, key=lambda net: spans[net][0])


def pack(count):
    ends = [-1e9] * count
    placed = {}
    for net in order:
        left, right = spans[net]
        share = sum(side == "upper" for _, side in columns[net]) / len(columns[net])
        free = [index for index in range(count) if ends[index] + 0.3 < left]
        if not free:
            return None
        index = min(free, key=lambda index: abs(index - share * (count - 1)))
        ends[index] = right
        placed[net] = index
    return placed


count = 1
while not pack(count):
    count += 1
track_of = pack(count)

# set the heights, bottom up
lower_finger = max(finger(name) for name, _ in lower if name in DEVICES)
upper_finger = max(finger(name) for name, _ in upper)
VSS_TOP = 0.0
LOWER_TOP = VSS_TOP + 0.8 + lower_finger
CHANNEL_BOTTOM = LOWER_TOP + 0.5
UPPER_BOTTOM = CHANNEL_BOTTOM + count * TRACK_PITCH + 0.9
BIAS_Y = UPPER_BOTTOM + upper_finger + GATE_Y
VDDL_BOTTOM = BIAS_Y + 0.35


def track_y(net):
    return CHANNEL_BOTTOM + (track_of[net] + 0.5) * TRACK_PITCH


def upper_column(net, x, start):
    # drop from the row edge to the channel on Metal3
    edge = UPPER_BOTTOM - EDGE_STACK
    box("Metal1", x - 0.08, edge, x + 0.08, start)
    square("Metal1", x, edge, 0.15)
    square("Via1", x, edge, 0.095)
    box("Metal2", x - 0.14, edge - 0.26, x + 0.14, edge + 0.26)
    square("Via2", x, edge, 0.095)
    square("Via2", x, track_y(net), 0.095)
    box("Metal3", x - 0.14, track_y(net) - 0.15, x + 0.14, edge + 0.15)


def lower_column(net, x, start):
    box("Metal1", x - 0.08, start, x + 0.08, track_y(net))
    square("Metal1", x, track_y(net), 0.15)
    square("Via1", x, track_y(net), 0.095)


# draw the upper row, aligned to the channel
bias_points = {net: [] for net in BIAS}
for name, x in upper:
    kind, w, l, fingers = DEVICES[name][:4]
    pcell(kind, x, UPPER_BOTTOM, w=f"{w}u", l=f"{l}u", ng=str(fingers))
    for strip_x, net in terminals(name, x)[0]:
        if net == "VDDL":
            box("Metal1", strip_x - 0.08, UPPER_BOTTOM, strip_x + 0.08, VDDL_BOTTOM + 0.5)
        else:
            upper_column(net, strip_x, UPPER_BOTTOM + 0.1)
    pad_y = gate(name, x, UPPER_BOTTOM, "above")
    net = DEVICES[name][5]
    if net in BIAS:
        box("Metal1", x + GATE_X - 0.08, pad_y, x + GATE_X + 0.08, BIAS_Y)
        via1(x + GATE_X, BIAS_Y)
        bias_points[net].append(x + GATE_X)
    else:
        upper_column(net, x + GATE_X, pad_y)

# draw the lower row, aligned to the channel
for name, x in lower:
    if name == "VSS":
        lower_column("VSS", x + 0.3, VSS_TOP - 0.5)
        box("Metal1", x + 0.3 - STRAP_WIDTH / 2, VSS_TOP - 0.5, x + 0.3 + STRAP_WIDTH / 2, LOWER_TOP)
        continue
    kind, w, l, fingers = DEVICES[name][:4]
    y = LOWER_TOP - finger(name)
    pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(fingers))
    for strip_x, net in terminals(name, x)[0]:
        if net == "VSS":
            box("Metal1", strip_x - 0.08, VSS_TOP - 0.5, strip_x + 0.08, y + 0.1)
        else:
            lower_column(net, strip_x, LOWER_TOP - 0.1)
    pad_y = gate(name, x, y, "below")
    lower_column(DEVICES[name][5], x + GATE_X, pad_y)

# run the channel tracks
for net, index in track_of.items():
    y = track_y(net)
    box("Metal2", spans[net][0], y - TRACK_WIDTH / 2, spans[net][1], y + TRACK_WIDTH / 2)

# add the decoupling devices outside the rails, VBP above VDDL and VBN below VSS
# The VBN gate climbs to its bias line on Metal3 at the left edge, clear of every channel column.
decoupling_x = dict(upper)["m2s"]
top_y = VDDL_BOTTOM + RAIL + 0.8
pcell("pmos", decoupling_x, top_y, w="10u", l="4u", ng="4")
for strip_x, net in terminals("mdbp", decoupling_x)[0]:
    box("Metal1", strip_x - 0.08, VDDL_BOTTOM + 0.5, strip_x + 0.08, top_y + 0.1)
pad_y = gate("mdbp", decoupling_x, top_y, "below")
via1(decoupling_x + GATE_X, pad_y)
box("Metal2", decoupling_x + GATE_X - 0.15, BIAS_Y, decoupling_x + GATE_X + 0.15, pad_y)
box("NWell", decoupling_x - 0.9, VDDL_BOTTOM, decoupling_x + width("mdbp") + 0.4, top_y + finger("mdbp") + 0.4)

decoupling_x = 0.6
bottom_y = VSS_TOP - RAIL - 0.8 - finger("mdbn")
pcell("nmos", decoupling_x, bottom_y, w="10u", l="4u", ng="4")
for strip_x, net in terminals("mdbn", decoupling_x)[0]:
    box("Metal1", strip_x - 0.08, bottom_y + finger("mdbn") - 0.1, strip_x + 0.08, VSS_TOP - 0.5)
pad_y = gate("mdbn", decoupling_x, bottom_y, "above")
climb_x = decoupling_x + GATE_X
square("Via1", climb_x, pad_y, 0.095)
box("Metal2", climb_x - 0.14, pad_y - 0.26, climb_x + 0.14, pad_y + 0.26)
square("Via2", climb_x, pad_y, 0.095)
box("Metal3", climb_x - 0.14, pad_y - 0.15, climb_x + 0.14, BIAS_Y + 0.15)
via2(climb_x, BIAS_Y)
bias_points["VBN"].append(climb_x)

# run the bias lines
for net, points in bias_points.items():
    box("Metal2", min(points) - 0.15, BIAS_Y - 0.15, max(points) + 0.45, BIAS_Y + 0.15)

# lay the rails with their ties
left_edge = climb_x - 0.6
box("Metal1", left_edge, VSS_TOP - RAIL, cell_width, VSS_TOP)
box("Metal1", left_edge, VDDL_BOTTOM, cell_width, VDDL_BOTTOM + RAIL)
tap = 1.5
while tap + 1.0 < cell_width:
    pcell("ptap1", tap, VSS_TOP - RAIL, w="1u", l="1u")
    tap += TAP_PITCH

# cover each run of pmos with one NWell and tie it under the VDDL rail
wells = []
for name, x in upper:
    if DEVICES[name][0] != "pmos":
        continue
    right = x + width(name)
    if wells and wells[-1][1] > x - 2.0:
        wells[-1][1] = right
    else:
        wells.append([x - 0.9, right])
for left, right in wells:
    box("NWell", left, UPPER_BOTTOM - 0.45, right + 0.4, VDDL_BOTTOM + RAIL + 0.4)
    count = max(1, round((right - left) / TAP_PITCH))
    for index in range(count):
        tap = round(left + (right - left) * (index + 0.5) / count - 0.5, 2)
        pcell("ntap1", tap, VDDL_BOTTOM, w="1u", l="1u")

# label the ports
for net in ("IN", "DSEL0", "DSEL1", "OUT"):
    y = track_y(net)
    left = spans[net][0]
    box("Metal2.pin", left, y - TRACK_WIDTH / 2, left + 0.3, y + TRACK_WIDTH / 2)
    label("Metal2", net, left + 0.15, y)
for net, points in bias_points.items():
    box("Metal2.pin", max(points) - 0.15, BIAS_Y - 0.15, max(points) + 0.15, BIAS_Y + 0.15)
    label("Metal2", net, max(points), BIAS_Y)
box("Metal1.pin", left_edge, VSS_TOP - RAIL, left_edge + 1.0, VSS_TOP)
label("Metal1", "VSS", left_edge + 0.5, VSS_TOP - RAIL / 2)
box("Metal1.pin", left_edge, VDDL_BOTTOM, left_edge + 1.0, VDDL_BOTTOM + RAIL)
label("Metal1", "VDDL", left_edge + 0.5, VDDL_BOTTOM + RAIL / 2)

# write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
height = top_y + finger("mdbp") + 0.2 - bottom_y
print(f"wrote {OUTPUT}: {len(upper) + len(lower) + 2} devices, {count} tracks, "
      f"{cell_width - left_edge:.2f} x {height:.2f} um")
