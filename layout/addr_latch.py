# caecol address register layout
import os

import pya

OUTPUT = "build/gds/addr_latch.gds"
PORTS = {"D": "gate_n", "CLK": "gate_n", "Q": "bottom", "VDDL": "top", "VSS": "bottom"}

# columns left to right, nmos below and pmos above: (name, w, l, drain, gate, source)
COLUMNS = [
    (("xclkb_n", 0.5, 0.13, "clkb", "CLK", "VSS"), ("xclkb_p", 0.4, 0.13, "clkb", "CLK", "VDDL")),
    (("xclkp_n", 0.4, 0.13, "clkp", "clkb", "VSS"), ("xclkp_p", 0.8, 0.13, "clkp", "clkb", "VDDL")),
    (("xdn_n", 0.3, 0.13, "dn", "D", "VSS"), ("xdn_p", 0.6, 0.13, "dn", "D", "VDDL")),
    (("xmaster_n", 0.5, 0.13, "dn", "clkb", "m1"), ("xmaster_p", 0.5, 0.13, "dn", "clkp", "m1")),
    (("xm2_n", 0.5, 0.13, "m2", "m1", "VSS"), ("xm2_p", 1.0, 0.13, "m2", "m1", "VDDL")),
    (("xmf_n", 0.15, 0.13, "mf", "m2", "VSS"), ("xmf_p", 0.15, 0.13, "mf", "m2", "VDDL")),
    (("xmfb_n", 0.15, 0.13, "mf", "clkp", "m1"), ("xmfb_p", 0.15, 0.13, "mf", "clkb", "m1")),
    (("xslave_n", 0.5, 0.13, "m2", "clkp", "s1"), ("xslave_p", 0.5, 0.13, "m2", "clkb", "s1")),
    (("xs2_n", 0.4, 0.13, "s2", "s1", "VSS"), ("xs2_p", 0.8, 0.13, "s2", "s1", "VDDL")),
    (("xsf_n", 0.15, 0.13, "sf", "s2", "VSS"), ("xsf_p", 0.15, 0.13, "sf", "s2", "VDDL")),
    (("xsfb_n", 0.15, 0.13, "sf", "clkb", "s1"), ("xsfb_p", 0.15, 0.13, "sf", "clkp", "s1")),
    (("xq_n", 0.6, 0.13, "Q", "s2", "VSS"), ("xq_p", 1.2, 0.13, "Q", "s2", "VDDL")),
]

# grid (um)
COLUMN_GAP = 0.3
PITCH = 0.6
RISER_PITCH = 0.6
PAD = 0.15

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("addr_latch")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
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


def shapes(cell, name):
    found = [shape.dbox for shape in cell.each_shape(layout.layer(*LAYERS[name])) if shape.is_box()]
    return sorted(found, key=lambda item: item.left)


def via1(x, y):
    square("Metal1", x, y, PAD)
    square("Via1", x, y, 0.095)
    square("Metal2", x, y, PAD)


def via2(x, y):
    square("Metal2", x, y, PAD)
    square("Via2", x, y, 0.095)
    square("Metal3", x, y, PAD)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.17)
    square("Cont", x, y, 0.08)
    via1(x, y)


class Device:
    """One transistor's PCell, its two strips and its gate, in its own um."""

    def __init__(self, spec, kind):
        _, width, length, drain, self.gate_net, source = spec
        self.cell = variant(kind, w=f"{width}u", l=f"{length}u", ng="1")
        strips = []
        for item in shapes(self.cell, "Metal1"):
            if not strips or item.left > strips[-1].left + 0.01:
                strips.append(item)
        self.terminals = [(drain, strips[0]), (source, strips[-1])]
        self.gate = shapes(self.cell, "GatPoly")[0]
        active = self.cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
        self.width, self.height = active.width(), active.height()


# lay out the columns, nmos bottoms and pmos tops on a line
columns = []
x = 0.0
for nmos_spec, pmos_spec in COLUMNS:
    nmos = Device(nmos_spec, "nmos") if nmos_spec else None
    pmos = Device(pmos_spec, "pmos") if pmos_spec else None
    shared = bool(nmos and pmos and nmos.gate_net == pmos.gate_net)
    columns.append((x, nmos, pmos, shared))
    x += max(device.width for device in (nmos, pmos) if device) + COLUMN_GAP
cell_right = x - COLUMN_GAP

# collect the landings of every net in its channel
nets = {}
for x, nmos, pmos, shared in columns:
    for device in (nmos, pmos):
        if not device:
            continue
        for net, strip in device.terminals:
            channel = "bottom" if device is nmos else "top"
            nets.setdefault(net, {}).setdefault(channel, []).append(x + strip.center().x)
        if device is nmos or not shared:
            channel = "gate_n" if device is nmos else "gate_p"
            nets.setdefault(device.gate_net, {}).setdefault(channel, []).append(x + device.gate.center().x)

# give every net that spans channels a riser on Metal3
RAILS = {"VSS": "bottom", "VDDL": "top"}
risers = {}
for net in sorted(nets):
    if len(nets[net]) < 2:
        continue
    every = [x for xs in nets[net].values() for x in xs]
    slot = round(sum(every) / len(every) / RISER_PITCH) * RISER_PITCH
    while any(abs(slot - other) < RISER_PITCH - 1e-6 for other in risers.values()):
        slot += RISER_PITCH
    risers[net] = slot

# pack each channel's segments onto tracks, left edge first
tracks = {}
count = {}
for channel in ("bottom", "gate_n", "gate_p", "top"):
    segments = []
    for net, by_channel in nets.items():
        if channel not in by_channel or RAILS.get(net) == channel:
            continue
        xs = by_channel[channel] + ([risers[net]] if net in risers else [])
        segments.append((min(xs), max(max(xs), min(xs) + 0.5), net))
    ends = []
    for left, right, net in sorted(segments):
        index = next((i for i, end in enumerate(ends) if left - end >= 0.51), len(ends))
        if index == len(ends):
            ends.append(right)
        ends[index] = right
        tracks[(net, channel)] = (index, left, right)
    count[channel] = len(ends)

# stack the rows from the VSS rail up
n_top = max(nmos.height for _, nmos, _, _ in columns if nmos)
p_height = max(pmos.height for _, _, pmos, _ in columns if pmos)
bottom_first = -0.45
vss_rail = bottom_first - PITCH * count["bottom"]
gate_first = n_top + 0.45
gate_p_first = gate_first + PITCH * count["gate_n"]
p_bottom = gate_p_first + PITCH * max(count["gate_p"] - 1, 0) + 0.5
p_top = p_bottom + p_height
top_first = p_top + 0.45
vddl_rail = top_first + PITCH * count["top"]
FIRST = {"bottom": (bottom_first, -1), "gate_n": (gate_first, 1), "gate_p": (gate_p_first, 1), "top": (top_first, 1)}


def track_y(net, channel):
    if RAILS.get(net) == channel:
        return vss_rail if net == "VSS" else vddl_rail
    first, step = FIRST[channel]
    return first + step * PITCH * tracks[(net, channel)][0]


# draw the devices, their strips down or up to the tracks and their gates to the gate channels
for x, nmos, pmos, shared in columns:
    for device in (nmos, pmos):
        if not device:
            continue
        y = 0.0 if device is nmos else p_top - device.height
        place(device.cell, x, y)
        for net, strip in device.terminals:
            strip = strip.moved(x, y)
            ty = track_y(net, "bottom" if device is nmos else "top")
            box("Metal1", strip.left, ty, strip.right, strip.center().y)
            via1(strip.center().x, ty)
        gate = device.gate.moved(x, y)
        if device is nmos and shared:
            gy = track_y(device.gate_net, "gate_n")
            box("GatPoly", gate.left, gate.top, gate.right, p_top - pmos.height)
        elif device is nmos:
            gy = track_y(device.gate_net, "gate_n")
            box("GatPoly", gate.left, gate.top, gate.right, gy)
        elif not shared:
            gy = track_y(device.gate_net, "gate_p")
            box("GatPoly", gate.left, gate.bottom, gate.right, gy)
        else:
            continue
        poly_contact(gate.center().x, gy)

# draw the tracks and the rails
for (net, channel), (_, left, right) in tracks.items():
    y = track_y(net, channel)
    box("Metal2", left - PAD, y - PAD, right + PAD, y + PAD)
tap_x = max([cell_right] + list(risers.values())) + 0.5
left_edge, right_edge = -0.3, tap_x + 1.3
for rail in (vss_rail, vddl_rail):
    box("Metal1", left_edge, rail - 0.2, right_edge, rail + 0.2)
    box("Metal2", left_edge, rail - 0.2, right_edge, rail + 0.2)

# draw the risers
for net, x in risers.items():
    ys = [track_y(net, channel) for channel in nets[net]]
    for y in ys:
        via2(x, y)
    box("Metal3", x - PAD, min(ys) - PAD, x + PAD, max(ys) + PAD)

# tie the substrate and the well in a column of their own at the right end
# The NWell stays under 3 um tall, because the DRC deck grows a buried layer under any larger well, and the one
# that an ntap1 draws would have to merge with it.
ptap = variant("ptap1", w="1u", l="1u")
ntap = variant("ntap1", w="1u", l="1u")
place(ptap, tap_x, 0.0)
box("Metal1", tap_x + 0.2, vss_rail, tap_x + 0.8, 0.5)
place(ntap, tap_x, p_top - 1.0)
box("Metal1", tap_x + 0.2, p_top - 0.5, tap_x + 0.8, vddl_rail)
box("NWell", left_edge - 0.5, p_bottom - 0.31, right_edge + 0.5, p_top + 0.31)

# label the ports on their Metal2
for port, channel in PORTS.items():
    y = track_y(port, channel)
    x = left_edge + 0.3 if port in RAILS else tracks[(port, channel)][1]
    box("Metal2.pin", x - PAD, y - PAD, x + PAD, y + PAD)
    top.shapes(layer["Metal2.text"]).insert(pya.DText(port, pya.DTrans(x, y)))

# write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"wrote {OUTPUT}: {bounds.width():.2f} x {bounds.height():.2f} um")
