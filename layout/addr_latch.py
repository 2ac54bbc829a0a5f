# caecol address register layout
import os

import pya

OUTPUT = "build/gds/addr_latch.gds"
PORTS = ["D", "CLK", "Q"]
CLOCKS = ["clkb", "clkp"]

# columns left to right: an inverter (input, output, nmos w, pmos w, name) or a transmission gate
# (left net, right net, nmos gate, pmos gate, w, name)
COLUMNS = [
    ("inverter", "CLK", "clkb", 0.5, 0.4, "xclkb"),
    ("inverter", "clkb", "clkp", 0.4, 0.8, "xclkp"),
    ("inverter", "D", "dn", 0.3, 0.6, "xdn"),
    ("gate", "dn", "m1", "clkb", "clkp", 0.5, "xmaster"),
    ("inverter", "m1", "m2", 0.5, 1.0, "xm2"),
    ("inverter", "m2", "mf", 0.15, 0.15, "xmf"),
    ("gate", "mf", "m1", "clkp", "clkb", 0.15, "xmfb"),
    ("gate", "m2", "s1", "clkp", "clkb", 0.5, "xslave"),
    ("inverter", "s1", "s2", 0.4, 0.8, "xs2"),
    ("inverter", "s2", "sf", 0.15, 0.15, "xsf"),
    ("gate", "sf", "s1", "clkb", "clkp", 0.15, "xsfb"),
    ("inverter", "s2", "Q", 0.6, 1.2, "xq"),
]

# grid (um)
COLUMN_GAP = 0.3
PITCH = 0.6
CLOCK_PITCH = 0.9
PAD = 0.15
JOG = 0.19

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("addr_latch")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "NWell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def variant(kind, **params):
    return layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    square("Metal1", x, y, PAD)
    square("Via1", x, y, 0.095)
    square("Metal2", x, y, PAD)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.17)
    square("Cont", x, y, 0.08)
    via1(x, y)


class Device:
    """One transistor's PCell, with its strip and gate centres and its height, in its own um."""

    def __init__(self, kind, width):
        self.cell = variant(kind, w=f"{width}u", l="0.13u", ng="1")
        metal = sorted({round(shape.dbox.center().x, 3) for shape in self.cell.each_shape(layer["Metal1"])})
        self.left, self.right = metal[0], metal[-1]
        gate = self.cell.dbbox_per_layer(layer["GatPoly"])
        self.gate, self.gate_bottom, self.gate_top = gate.center().x, gate.bottom, gate.top
        active = self.cell.dbbox_per_layer(layer["Activ"])
        self.width, self.height = active.width(), active.height()


# size the columns
columns = []
x = 0.0
for spec in COLUMNS:
    if spec[0] == "inverter":
        nmos, pmos = Device("nmos", spec[3]), Device("pmos", spec[4])
    else:
        nmos, pmos = Device("nmos", spec[5]), Device("pmos", spec[5])
    columns.append((x, spec, nmos, pmos))
    x += max(nmos.width, pmos.width) + COLUMN_GAP
tap_x = x + 0.2

# collect the landings of every net: inner nets in the middle channel, clocks above and below the rows
landings = {}
inputs = {spec[1] for spec in COLUMNS if spec[0] == "inverter"}


def land(net, channel, x):
    landings.setdefault((net, channel), []).append(x)


for x, spec, nmos, pmos in columns:
    if spec[0] == "inverter":
        _, net_in, net_out = spec[:3]
        land(net_in, "middle", x + nmos.gate - JOG)
        if net_out in CLOCKS:
            land(net_out, "bottom", x + nmos.right)
            land(net_out, "top", x + nmos.right)
        if net_out not in CLOCKS or net_out in inputs:
            land(net_out, "middle", x + nmos.right)
    else:
        _, net_left, net_right, gate_n, gate_p = spec[:5]
        land(net_left, "middle", x + nmos.left)
        land(net_right, "middle", x + nmos.right)
        land(gate_n, "bottom", x + nmos.gate)
        land(gate_p, "top", x + pmos.gate)

# pack each channel's nets onto tracks, left edge first
tracks = {}
count = {}
for channel in ("bottom", "middle", "top"):
    ends = []
    spans = sorted((min(xs), max(max(xs), min(xs) + 0.5), net) for (net, where), xs in landings.items()
                   if where == channel)
    for left, right, net in spans:
        index = next((i for i, end in enumerate(ends) if left - end >= 0.51), len(ends))
        if index == len(ends):
            ends.append(right)
        ends[index] = right
        tracks[(net, channel)] = (index, left, right)
    count[channel] = len(ends)

# stack the rows: nmos bottoms on y = 0, pmos tops on one line
# The clock tracks are spaced wider, because clkb and clkp swing against each other along most of the cell.
n_top = max(nmos.height for _, _, nmos, _ in columns)
p_height = max(pmos.height for _, _, _, pmos in columns)
middle_first = n_top + 0.45
p_bottom = middle_first + PITCH * (count["middle"] - 1) + 0.5
p_top = p_bottom + p_height
vss_rail = -0.45 - CLOCK_PITCH * count["bottom"]
vddl_rail = p_top + 0.45 + CLOCK_PITCH * count["top"]
FIRST = {"bottom": (-0.45, -CLOCK_PITCH), "middle": (middle_first, PITCH), "top": (p_top + 0.45, CLOCK_PITCH)}


def track_y(net, channel):
    first, step = FIRST[channel]
    return first + step * tracks[(net, channel)][0]


def vertical(x, net, y1, y2):
    """Metal1 from strip to strip at x, reaching every track of net that lands at x."""
    ys = [y1, y2]
    for channel in ("bottom", "middle", "top"):
        if any(abs(at - x) < 1e-6 for at in landings.get((net, channel), [])):
            ys.append(track_y(net, channel))
            via1(x, track_y(net, channel))
    box("Metal1", x - 0.08, min(ys), x + 0.08, max(ys))


# draw every column
for x, spec, nmos, pmos in columns:
    p_y = p_top - pmos.height
    place(nmos.cell, x, 0.0)
    place(pmos.cell, x, p_y)
    n_middle, p_middle = nmos.height / 2, p_y + pmos.height / 2

    # inverter: sources out to the rails, drains joined, gate contact beside the gate line
    if spec[0] == "inverter":
        _, net_in, net_out = spec[:3]
        box("Metal1", x + nmos.left - 0.08, vss_rail, x + nmos.left + 0.08, n_middle)
        box("Metal1", x + pmos.left - 0.08, p_middle, x + pmos.left + 0.08, vddl_rail)
        vertical(x + nmos.right, net_out, n_middle, p_middle)
        box("GatPoly", x + nmos.gate - 0.065, nmos.gate_top, x + nmos.gate + 0.065, p_y + pmos.gate_bottom)
        contact = x + nmos.gate - JOG
        poly_contact(contact, track_y(net_in, "middle"))

    # transmission gate: both sides joined, gates contacted below and above the rows
    else:
        _, net_left, net_right, gate_n, gate_p = spec[:5]
        vertical(x + nmos.left, net_left, n_middle, p_middle)
        vertical(x + nmos.right, net_right, n_middle, p_middle)
        below, above = track_y(gate_n, "bottom"), track_y(gate_p, "top")
        box("GatPoly", x + nmos.gate - 0.065, below, x + nmos.gate + 0.065, nmos.gate_bottom)
        box("GatPoly", x + pmos.gate - 0.065, p_y + pmos.gate_top, x + pmos.gate + 0.065, above)
        poly_contact(x + nmos.gate, below)
        poly_contact(x + pmos.gate, above)

# draw the tracks and the rails
for (net, channel), (_, left, right) in tracks.items():
    y = track_y(net, channel)
    box("Metal2", left - PAD, y - PAD, right + PAD, y + PAD)
left_edge, right_edge = -0.3, tap_x + 1.3
for rail in (vss_rail, vddl_rail):
    box("Metal1", left_edge, rail - 0.2, right_edge, rail + 0.2)
    box("Metal2", left_edge, rail - 0.2, right_edge, rail + 0.2)
    for step in range(int((right_edge - left_edge) / 2.0) + 1):
        via1(left_edge + 0.3 + 2.0 * step, rail)

# tie the substrate and the well in a column of their own at the right end
# The NWell stays under 3 um tall, because the DRC deck grows a buried layer under any larger well, and the one
# that an ntap1 draws would have to merge with it.
place(variant("ptap1", w="1u", l="1u"), tap_x, 0.0)
box("Metal1", tap_x + 0.2, vss_rail, tap_x + 0.8, 0.5)
place(variant("ntap1", w="1u", l="1u"), tap_x, p_top - 1.0)
box("Metal1", tap_x + 0.2, p_top - 0.5, tap_x + 0.8, vddl_rail)
box("NWell", left_edge - 0.5, p_bottom - 0.31, right_edge + 0.5, p_top + 0.31)

# label the ports on their Metal2
labels = [(port, track_y(port, "middle"), tracks[(port, "middle")][1]) for port in PORTS]
labels += [("VSS", vss_rail, left_edge + 0.3), ("VDDL", vddl_rail, left_edge + 0.3)]
for port, y, x in labels:
    box("Metal2.pin", x - PAD, y - PAD, x + PAD, y + PAD)
    top.shapes(layer["Metal2.text"]).insert(pya.DText(port, pya.DTrans(x, y)))

# write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"wrote {OUTPUT}: {bounds.width():.2f} x {bounds.height():.2f} um")
