# caecol delay line layout
import os

import pya

OUTPUT = "build/gds/delay_line.gds"

# devices: kind, w, l, fingers, drain, gate, source (um)
# Every pmos starving device has four fingers like the timer's, so its drain is two inner strips and its foot
# bar stays short. A longer foot node shares more charge with the stage as its switch closes, and in five
# fingers of 2 um the stages ran up to 12% fast at fast_cold. m1s keeps the 1 um finger of its diode. LVS merges
# the fingers.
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
    "mdbn": ("nmos", 10, 4, 1, "VSS", "VBN", "VSS"),
    "mdbp": ("pmos", 10, 4, 1, "VDDL", "VBP", "VDDL"),
    "m1s": ("nmos", 5, 1, 5, "foot1", "VBN", "VSS"),
    "m1n": ("nmos", 0.5, 0.13, 1, "stage1", "run", "foot1"),
    "m1p": ("pmos", 1, 0.13, 1, "stage1", "run", "VDDL"),
    "m1c": ("nmos", 1, 0.48, 1, "VSS", "stage1", "VSS"),
    "m2s": ("pmos", 10, 1, 4, "foot2", "VBP", "VDDL"),
    "m2p": ("pmos", 1, 0.13, 1, "stage2", "tap0", "foot2"),
    "m2n": ("nmos", 0.5, 0.13, 1, "stage2", "tap0", "VSS"),
    "m2r": ("nmos", 0.5, 0.13, 1, "stage2", "reset", "VSS"),
    "m2c": ("pmos", 1, 0.5, 1, "VDDL", "stage2", "VDDL"),
    "m3s": ("pmos", 10, 1, 4, "foot3", "VBP", "VDDL"),
    "m3p": ("pmos", 1, 0.13, 1, "stage3", "tap1", "foot3"),
    "m3n": ("nmos", 0.5, 0.13, 1, "stage3", "tap1", "VSS"),
    "m3r": ("nmos", 0.5, 0.13, 1, "stage3", "reset", "VSS"),
    "m3c": ("pmos", 1, 0.67, 1, "VDDL", "stage3", "VDDL"),
    "m4s": ("pmos", 10, 1, 4, "foot4", "VBP", "VDDL"),
    "m4p": ("pmos", 1, 0.13, 1, "stage4", "tap2", "foot4"),
    "m4n": ("nmos", 0.5, 0.13, 1, "stage4", "tap2", "VSS"),
    "m4r": ("nmos", 0.5, 0.13, 1, "stage4", "reset", "VSS"),
    "m4c": ("pmos", 1, 0.4, 1, "VDDL", "stage4", "VDDL"),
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
    "mg0n": ("nmos", 1, 0.13, 1, "early", "dsel0n", "tap0"),
    "mg0p": ("pmos", 1, 0.13, 1, "early", "DSEL0", "tap0"),
    "mg1n": ("nmos", 1, 0.13, 1, "early", "DSEL0", "tap1"),
    "mg1p": ("pmos", 1, 0.13, 1, "early", "dsel0n", "tap1"),
    "mg2n": ("nmos", 1, 0.13, 1, "late", "dsel0n", "tap2"),
    "mg2p": ("pmos", 1, 0.13, 1, "late", "DSEL0", "tap2"),
    "mg3n": ("nmos", 1, 0.13, 1, "late", "DSEL0", "tap3"),
    "mg3p": ("pmos", 1, 0.13, 1, "late", "dsel0n", "tap3"),
    "mg4n": ("nmos", 1, 0.13, 1, "select", "dsel1n", "early"),
    "mg4p": ("pmos", 1, 0.13, 1, "select", "DSEL1", "early"),
    "mg5n": ("nmos", 1, 0.13, 1, "late", "DSEL1", "select"),
    "mg5p": ("pmos", 1, 0.13, 1, "late", "dsel1n", "select"),
    "mop1": ("pmos", 4, 0.13, 4, "outmid", "reset", "VDDL"),
    "mop2": ("pmos", 4, 0.13, 4, "OUT", "select", "outmid"),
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

# heights, bottom up (um)
# The lower tracks feed the gates that the nmos row takes from below, and the upper tracks carry the mux
# outputs and a VDDL feed for the pmos row under the band of starving devices. Every timing node is joined in
# Metal1 in the channel between the rows, where no track runs. Tracks are 0.8 um apart, because two long
# neighbours at the minimum space couple more than either has to ground.
RAIL = 1.0
PITCH = 0.8
LOWER = {"run": 0, "reset": 1, "dsel0n": 2, "dsel1n": 2, "DSEL0": 3, "DSEL1": 3, "IN": 3,
         "tap0": 4, "tap1": 4, "tap2": 4}
LOWER_Y = {net: RAIL + 0.9 + index * PITCH for net, index in LOWER.items()}
N_TOP = LOWER_Y["tap0"] + 1.75
LOW = N_TOP + 0.35
HIGH = LOW + 0.48
P_BOT = HIGH + 0.35
P_TOP = P_BOT + 1.0
UPPER = {"early": 0, "select": 0, "late": 1, "VDDL": 2}
UPPER_Y = {net: P_TOP + 0.45 + index * PITCH for net, index in UPPER.items()}
FOOT = UPPER_Y["VDDL"] + 0.45
S_BOT = FOOT + 0.4

# join the band's gates just above each device, with VBN and VBP on the bars of m1s and m2s
BAR = 0.36
VBN_Y = S_BOT + 1.0 + BAR
VBP_Y = S_BOT + 2.5 + BAR
POLY_BAR = VBP_Y
VDDL_Y = POLY_BAR + 0.39
TOP = VDDL_Y + RAIL

# give the reset latch three tracks of its own in a taller channel
LATCH_Y = {"rl": LOW + 0.55, "rln": LOW + 1.1, "release": LOW + 1.65}
P_BOT_LATCH = LATCH_Y["release"] + 0.35

GAP = 0.25
JOG = 0.19

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("delay_line")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "NWell": (31, 0), "pSD": (14, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def wire(x1, y1, x2, y2, name="Metal1", width=0.16):
    half = width / 2
    box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def path(points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(x1, y1, x2, y2)


def via1(x, y):
    square("Via1", x, y, 0.095)
    square("Metal1", x, y, 0.15)
    square("Metal2", x, y, 0.15)


def contact(x, y):
    square("GatPoly", x, y, 0.17)
    square("Cont", x, y, 0.08)
    square("Metal1", x, y, 0.15)


class Device:
    """A placed transistor with its strip and gate centres and the net of every strip."""

    def __init__(self, name, x, y, flip=False):
        kind, w, l, fingers, drain, gate, source = DEVICES[name]
        params = {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        pitch = l + 0.38
        self.name, self.l = name, l
        self.x, self.bottom, self.top = x, y, y + w / fingers
        self.right = x + fingers * pitch + 0.3
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + l / 2 + k * pitch for k in range(fingers)]
        outer, inner = (drain, source) if flip else (source, drain)
        self.nets = [outer if k % 2 == 0 else inner for k in range(fingers + 1)]


def nmos(name, x, flip=False):
    kind, w, l, fingers = DEVICES[name][:4]
    return Device(name, x, N_TOP - w / fingers, flip)


def pmos(name, x, flip=False, bottom=P_BOT):
    return Device(name, x, bottom, flip)


# collect the track landings, drawn as Metal2 once every slice is placed
tracks = {}


def land(net, x, y):
    via1(x, y)
    tracks.setdefault((net, round(y, 3)), []).append(x)


def lower(net, x):
    land(net, x, LOWER_Y[net])


def upper(net, x):
    land(net, x, UPPER_Y[net])


def gate_to(device, finger, y, x=None):
    """Poly from a gate to a contact at height y, beside the gate by x if given."""
    g, half = device.gates[finger], device.l / 2
    x = g if x is None else x
    if y < device.bottom:
        box("GatPoly", g - half, y, g + half, device.bottom)
    else:
        box("GatPoly", g - half, device.top, g + half, y)
    box("GatPoly", min(x, g - half), y - 0.1, max(x, g + half), y + 0.1)
    contact(x, y)


def shared_gate(p, n, fingers=(0,)):
    for finger in fingers:
        g, half = n.gates[finger], n.l / 2
        box("GatPoly", g - half, n.top, g + half, p.bottom)


def strip(device, index, y):
    """Metal1 from a strip to height y."""
    x = device.strips[index]
    wire(x, device.top if y > device.top else device.bottom, x, y)
    return x


def to_vss(device):
    for index, net in enumerate(device.nets):
        if net == "VSS":
            strip(device, index, RAIL / 2)


def to_vddl(device, rail=False):
    for index, net in enumerate(device.nets):
        if net == "VDDL":
            if rail:
                strip(device, index, VDDL_Y + RAIL / 2)
            else:
                upper("VDDL", strip(device, index, UPPER_Y["VDDL"]))


def inverter(p_name, n_name, x, input_y, bottom=P_BOT, rail=False):
    """An inverter column, its input contacted left of the gate at input_y, its drains joined."""
    p, n = pmos(p_name, x, bottom=bottom), nmos(n_name, x)
    shared_gate(p, n)
    gate_to(n, 0, input_y, n.gates[0] - JOG)
    wire(p.strips[1], p.bottom, n.strips[1], n.top)
    to_vss(n)
    to_vddl(p, rail)
    return p, n


def tgate(p_name, n_name, x, left_from=None):
    """A transmission gate with its pmos set left, so that both gates reach the lower tracks."""
    p, n = pmos(p_name, x), nmos(n_name, x + 0.85)
    path([(p.strips[0], p.bottom), (p.strips[0], LOW), (n.strips[0], LOW), (n.strips[0], n.top)])
    path([(p.strips[1], p.bottom), (p.strips[1], HIGH), (n.strips[1], HIGH), (n.strips[1], n.top)])
    if left_from is not None:
        wire(left_from, LOW, n.strips[0], LOW)
    for device in (p, n):
        net = DEVICES[device.name][5]
        gate_to(device, 0, LOWER_Y[net])
        lower(net, device.gates[0])
    return p, n


def band(name, x, pad_x):
    """A device of the band above the rows, its gates joined by a poly bar just above it, contacted at pad_x."""
    device = Device(name, x, S_BOT)
    half = device.l / 2
    device.bar = device.top + BAR
    for g in device.gates:
        box("GatPoly", g - half, device.top, g + half, device.bar)
    box("GatPoly", min(pad_x, device.gates[0] - half), device.bar - 0.18,
        max(pad_x, device.gates[-1] + half), device.bar + 0.18)
    contact(pad_x, device.bar)
    return device


# decouple VBP and VBN at the left end, each gate contacted on its bias line
vbp_decap = Device("mdbp", 0.31, VBP_Y - 10.35)
gate_to(vbp_decap, 0, VBP_Y)
land("VBP", vbp_decap.gates[0], VBP_Y)
to_vddl(vbp_decap, rail=True)
vbn_decap = Device("mdbn", vbp_decap.right + 0.7, VBN_Y - 10.35)
gate_to(vbn_decap, 0, VBN_Y)
land("VBN", vbn_decap.gates[0], VBN_Y)
to_vss(vbn_decap)

# place stage 1's starving device in the band
# Its sources meet on a VSS bar above it, which reaches the rail down the VBN decap's source strip.
x = vbn_decap.right + 0.75
starve = band("m1s", x, x - 0.4)
land("VBN", x - 0.4, VBN_Y)
source_bar = starve.bar + 0.46
for index, net in enumerate(starve.nets):
    strip(starve, index, source_bar if net == "VSS" else FOOT)
wire(vbn_decap.strips[1], source_bar, starve.strips[4], source_bar)
wire(vbn_decap.strips[1], vbn_decap.top, vbn_decap.strips[1], source_bar)
wire(x + 0.15, FOOT, starve.strips[5], FOOT)
bands = [starve]

# add the switch, timing capacitor, buffer and tap0 mux
switch_p, switch_n = pmos("m1p", x + 0.6), nmos("m1n", x + 0.6)
shared_gate(switch_p, switch_n)
gate_to(switch_n, 0, LOWER_Y["run"])
lower("run", switch_n.gates[0])
to_vddl(switch_p)
path([(x + 0.15, FOOT), (x + 0.15, LOW), (switch_n.strips[0], LOW), (switch_n.strips[0], switch_n.top)])
wire(switch_p.strips[1], switch_p.bottom, switch_n.strips[1], switch_n.top)
timing = nmos("m1c", switch_p.right + GAP)
gate_to(timing, 0, HIGH)
to_vss(timing)
first_p, first_n = inverter("mb1p", "mb1n", timing.right + GAP, HIGH)
wire(switch_p.strips[1], HIGH, first_n.gates[0] - JOG, HIGH)
tap_p, tap_n = inverter("mb1q", "mb1m", first_p.right + GAP, HIGH)
wire(first_p.strips[1], HIGH, tap_n.gates[0] - JOG, HIGH)
lower("tap0", strip(tap_n, 1, LOWER_Y["tap0"]))
mux_p, mux_n = tgate("mg0p", "mg0n", tap_p.right + GAP, tap_p.strips[1])
upper("early", strip(mux_p, 1, UPPER_Y["early"]))
nwell_left = switch_p.x - 0.31
dsel0_pin = mux_p.gates[0]


# draw a starved rise stage: band device, switch, timing capacitor over the reset device, tap inverter, mux
def stage(number, band_x, x, tap_in, tap_out, mux_out):
    starve = band(f"m{number}s", band_x, band_x + 1.53)
    land("VBP", band_x + 1.53, VBP_Y)
    for index, net in enumerate(starve.nets):
        strip(starve, index, VDDL_Y + RAIL / 2 if net == "VDDL" else FOOT)
    bands.append(starve)

    switch_p, switch_n = pmos(f"m{number}p", x), nmos(f"m{number}n", x)
    shared_gate(switch_p, switch_n)
    gate_to(switch_n, 0, LOWER_Y[tap_in], switch_n.gates[0] + JOG)
    lower(tap_in, switch_n.gates[0] + JOG)
    strip(switch_p, 0, FOOT)
    wire(starve.strips[1], FOOT, starve.strips[3], FOOT)
    wire(switch_p.strips[1], switch_p.bottom, switch_n.strips[1], switch_n.top)
    to_vss(switch_n)

    timing = pmos(f"m{number}c", switch_p.right + GAP)
    gate_to(timing, 0, HIGH, max(timing.gates[0], timing.x + 0.56))
    to_vddl(timing)
    clear = nmos(f"m{number}r", timing.x, flip=True)
    gate_to(clear, 0, LOWER_Y["reset"], clear.gates[0] - JOG)
    lower("reset", clear.gates[0] - JOG)
    strip(clear, 0, HIGH)
    to_vss(clear)

    tap_p, tap_n = inverter(f"mb{number}p", f"mb{number}n", timing.right + GAP, HIGH)
    wire(switch_p.strips[1], HIGH, tap_n.gates[0] - JOG, HIGH)
    if tap_out in LOWER:
        lower(tap_out, strip(tap_n, 1, LOWER_Y[tap_out]))
    mux_p, mux_n = tgate(f"mg{number - 1}p", f"mg{number - 1}n", tap_p.right + GAP, tap_p.strips[1])
    upper(mux_out, strip(mux_p, 1, UPPER_Y[mux_out]))
    return starve, mux_n


def select_inverter(p_name, n_name, x, net_in, net_out):
    """An inverter that takes a select pin from the lower tracks and gives its complement back to them.

    The output leaves the channel beside the column, because the input track lies between the row and the
    output track.
    """
    p, n = pmos(p_name, x), nmos(n_name, x)
    shared_gate(p, n)
    gate_to(n, 0, LOWER_Y[net_in], n.gates[0] + JOG)
    lower(net_in, n.gates[0] + JOG)
    wire(p.strips[1], p.bottom, n.strips[1], n.top)
    path([(n.strips[1], LOW), (n.right + 0.4, LOW), (n.right + 0.4, LOWER_Y[net_out])])
    lower(net_out, n.right + 0.4)
    to_vss(n)
    to_vddl(p)
    return p, n


# place stages 2 to 4, each band gap wide enough for the NWell edge or a VDDL tie
end = mux_n
for number, tap_in, tap_out, mux_out in ((2, "tap0", "tap1", "early"), (3, "tap1", "tap2", "late"),
                                         (4, "tap2", "tap3", "late")):
    band_x = max(bands[-1].right + (0.62 if number == 2 else 0.7), end.right + GAP - 1.38)
    starve, end = stage(number, band_x, band_x + 1.38, tap_in, tap_out, mux_out)
select0_p, select0_n = select_inverter("md0p", "md0n", end.right + GAP, "DSEL0", "dsel0n")

# add the pair mux and the DSEL1 inverter
x = max(select0_n.right + 0.8, bands[-1].right + 0.4)
pair_p, pair_n = tgate("mg4p", "mg4n", x)
upper("early", strip(pair_p, 0, UPPER_Y["early"]))
late_p, late_n = tgate("mg5p", "mg5n", x + 1.45)
wire(pair_n.strips[1], HIGH, late_p.strips[0], HIGH)
upper("select", strip(late_p, 0, UPPER_Y["select"]))
upper("late", strip(late_p, 1, UPPER_Y["late"]))
dsel1_pin = pair_p.gates[0]
select1_p, select1_n = select_inverter("md1p", "md1n", late_n.right + GAP, "DSEL1", "dsel1n")
outmid_y = P_BOT + 0.5

# draw the output latch, every pull-up over its pull-down, starting with the reset column
x = select1_n.right + 1.3
out_x = x - 0.45
output_p, output_n = pmos("mop1", x), nmos("mon1", x)
shared_gate(output_p, output_n, (0, 1))
for g in output_p.gates:
    box("GatPoly", g - 0.065, output_p.top, g + 0.065, P_TOP + 0.38)
box("GatPoly", output_p.gates[0] - 0.065, P_TOP + 0.18, output_p.gates[-1] + 0.065, P_TOP + 0.38)
for g in output_n.gates:
    box("GatPoly", g - 0.065, LOWER_Y["reset"], g + 0.065, output_n.bottom)
box("GatPoly", output_n.gates[0] - 0.065, LOWER_Y["reset"] - 0.17, output_n.gates[1] + 0.065,
    LOWER_Y["reset"] + 0.17)
contact(output_n.strips[1], LOWER_Y["reset"])
lower("reset", output_n.strips[1])
for index in (1, 3):
    land("outmid", output_p.strips[index], outmid_y)
strip(output_n, 1, LOW)
to_vss(output_n)
to_vddl(output_p)

# add the select column, its pull-down under the last finger
set_p = pmos("mop2", output_p.right + GAP)
set_n = nmos("mon2", set_p.strips[3] - 0.15, flip=True)
shared_gate(set_p, set_n)
box("GatPoly", set_p.gates[3] - 0.065, set_n.top, set_p.gates[3] + 0.065, set_p.bottom)
for g in set_p.gates:
    box("GatPoly", g - 0.065, set_p.top, g + 0.065, P_TOP + 0.38)
box("GatPoly", set_p.gates[0] - 0.065, P_TOP + 0.18, set_p.gates[-1] + 0.065, P_TOP + 0.38)
box("GatPoly", set_p.gates[3] - 0.065, P_TOP + 0.18, set_p.gates[3] + 0.065, UPPER_Y["select"])
contact(set_p.gates[3], UPPER_Y["select"])
upper("select", set_p.gates[3])
for index in (0, 2, 4):
    land("outmid", set_p.strips[index], outmid_y)
for index in (1, 3):
    strip(set_p, index, LOW)
strip(set_n, 0, LOW)

# add the feedback column and the output inverter
hold_p = pmos("mop3", set_p.right + GAP, flip=True)
hold_n = nmos("mon3", hold_p.x, flip=True)
shared_gate(hold_p, hold_n)
gate_to(hold_n, 0, HIGH, hold_n.gates[0] + JOG)
wire(set_n.strips[1], N_TOP - 0.25, hold_n.strips[0], N_TOP - 0.25)
land("outmid", hold_p.strips[1], outmid_y)
strip(hold_p, 0, LOW)
to_vss(hold_n)
back_p, back_n = inverter("mfp", "mfn", hold_p.right + GAP, LOW)
wire(back_p.strips[1], HIGH, hold_n.gates[0] + JOG, HIGH)
wire(out_x, LOW, back_n.gates[0] - JOG, LOW)

# place the timer's starving device and switch in the band, its drains dropped between the capacitor and the
# hold gate
x = back_n.right + 0.9
drop = x + 1.43
starve = band("mts", drop - 4.29, drop + 1.93)
bands.append(starve)
# The switch shares the latch's select contact when that lies under it, and keeps clear of it otherwise.
shared_select = set_p.gates[3] <= starve.x - 0.655
source = Device("mtp", set_p.gates[3] - 0.405 - (0 if shared_select else 0.7), S_BOT)
for index, net in enumerate(starve.nets):
    strip(starve, index, POLY_BAR if net == "timersource" else FOOT)
strip(source, 0, VDDL_Y + RAIL / 2)
strip(source, 1, POLY_BAR)
wire(source.strips[1], POLY_BAR, starve.strips[4], POLY_BAR)
if shared_select:
    box("GatPoly", source.gates[0] - 0.065, UPPER_Y["select"], source.gates[0] + 0.065, source.bottom)
else:
    gate_to(source, 0, UPPER_Y["select"])
    upper("select", source.gates[0])
wire(starve.strips[1], FOOT, drop, FOOT)
wire(drop, FOOT, drop, HIGH)

land("VBP", drop + 1.93, VBP_Y)

# add the timing capacitor over the clear device
timing = pmos("mtc", x)
gate_to(timing, 0, HIGH)
to_vddl(timing)
clear = nmos("mtn", x)
strip(clear, 1, HIGH)
to_vss(clear)
wire(clear.strips[1], HIGH, drop, HIGH)

# add the hold gate, its timer input fed in poly under the hold drain
hold_p, hold_n = pmos("mhp2", x + 1.78, flip=True), nmos("mhn2", x + 1.78)
shared_gate(hold_p, hold_n)
contact(drop, HIGH)
box("GatPoly", drop, HIGH - 0.1, hold_n.gates[0] + 0.065, HIGH + 0.1)
to_vss(hold_n)
path([(hold_p.strips[0], hold_p.bottom), (hold_p.strips[0], LOW), (hold_n.strips[1], LOW),
      (hold_n.strips[1], hold_n.top)])
pull_p = pmos("mhp1", hold_p.right + GAP, flip=True)
pull_n = nmos("mhn1", hold_p.right + GAP, flip=True)
shared_gate(pull_p, pull_n)
gate_to(pull_p, 0, UPPER_Y["select"], pull_p.gates[0] - JOG)
upper("select", pull_p.gates[0] - JOG)
to_vddl(pull_p)
to_vss(pull_n)
wire(hold_p.strips[1], P_BOT + 0.3, pull_p.strips[0], P_BOT + 0.3)
wire(hold_n.strips[1], N_TOP - 0.15, pull_n.strips[0], N_TOP - 0.15)

# join two select gates in poly under the nmos row
bar_y = hold_n.bottom - 0.46
for device in (clear, pull_n):
    box("GatPoly", device.gates[0] - 0.065, bar_y - 0.1, device.gates[0] + 0.065, device.bottom)
box("GatPoly", clear.gates[0] - 0.065, bar_y - 0.1, pull_n.gates[0] + 0.065, bar_y + 0.1)
hold_x = hold_n.strips[1]
last = pull_n


# draw a reset latch column, its pmos sources straight up to the VDDL rail
def latch_column(p_name, n_name, x, p_flip=False, n_flip=False):
    p = pmos(p_name, x, p_flip, bottom=P_BOT_LATCH)
    n = nmos(n_name, x, n_flip)
    shared_gate(p, n)
    to_vddl(p, rail=True)
    to_vss(n)
    return p, n


def latch_track(net, device, index):
    land(net, strip(device, index, LATCH_Y[net]), LATCH_Y[net])


def latch_input(net, device, x):
    gate_to(device, 0, LATCH_Y[net], x)
    land(net, x, LATCH_Y[net])


def row_join(left, right, y):
    wire(left.strips[-1], y, right.strips[0], y)


# draw the resetlatch gate, latchmid1 joined under the nmos row
x = last.right + 0.7
hold_col_p, hold_col_n = latch_column("mlh2", "mlh1", x)
gate_to(hold_col_n, 0, LOW, hold_col_n.gates[0] - JOG)
wire(hold_x, LOW, hold_col_n.gates[0] - JOG, LOW)
latch_track("rl", hold_col_n, 1)
in_p, in_n = latch_column("mlp1", "mln1", hold_col_p.right + GAP, n_flip=True)
gate_to(in_n, 0, LOWER_Y["IN"])
lower("IN", in_n.gates[0])
row_join(hold_col_p, in_p, P_BOT_LATCH + 0.25)
row_join(hold_col_n, in_n, N_TOP - 0.25)
latch_track("rl", in_p, 1)
jumper = N_TOP - 1.3
path([(hold_col_n.strips[0], hold_col_n.bottom), (hold_col_n.strips[0], jumper), (in_n.strips[1], jumper),
      (in_n.strips[1], in_n.bottom)])
back_col_p, back_col_n = latch_column("mlp2", "mln2", in_p.right + GAP, p_flip=True, n_flip=True)
latch_input("rln", back_col_n, back_col_n.gates[0] + JOG)
row_join(in_p, back_col_p, P_BOT_LATCH + 0.25)
row_join(in_n, back_col_n, N_TOP - 0.25)

# draw the resetlatchn gate
rl_p, rl_n = latch_column("mlp4", "mln4", back_col_p.right + GAP)
latch_input("rl", rl_n, rl_n.gates[0] - JOG)
latch_track("rln", rl_p, 1)
release_p, release_n = latch_column("mlp3", "mln3", rl_p.right + GAP, p_flip=True)
latch_input("release", release_n, release_n.gates[0] - JOG)
row_join(rl_p, release_p, P_BOT_LATCH + 0.25)
row_join(rl_n, release_n, N_TOP - 0.25)
latch_track("rln", release_n, 1)

# add the run and reset buffers
run_p, run_n = inverter("mep", "men", release_p.right + GAP, LATCH_Y["rl"], bottom=P_BOT_LATCH, rail=True)
land("rl", run_n.gates[0] - JOG, LATCH_Y["rl"])
lower("run", strip(run_n, 1, LOWER_Y["run"]))
reset_p, reset_n = latch_column("mrp", "mrn", run_p.right + GAP)
shared_gate(reset_p, reset_n, (1,))
gate_to(reset_n, 0, LOW, reset_n.gates[0] - JOG)
box("GatPoly", reset_n.gates[0] - 0.065, LOW - 0.1, reset_n.gates[1] + 0.065, LOW + 0.1)
wire(run_p.strips[1], LOW, reset_n.gates[0] - JOG, LOW)
wire(reset_p.strips[1], reset_p.bottom, reset_n.strips[1], reset_n.top)
lower("reset", strip(reset_n, 1, LOWER_Y["reset"]))

# add the stretch inverters
previous = reset_p
for number in range(1, 5):
    stretch_p, stretch_n = inverter(f"msp{number}", f"msn{number}", previous.right + GAP, LOW,
                                    bottom=P_BOT_LATCH, rail=True)
    wire(previous.strips[1], LOW, stretch_n.gates[0] - JOG, LOW)
    previous = stretch_p

# draw the release gate
delayed_p, delayed_n = latch_column("mqp2", "mqn2", previous.right + GAP)
gate_to(delayed_n, 0, LOW, delayed_n.gates[0] - JOG)
wire(previous.strips[1], LOW, delayed_n.gates[0] - JOG, LOW)
latch_track("release", delayed_p, 1)
event_p, event_n = latch_column("mqp1", "mqn1", delayed_p.right + GAP, p_flip=True)
gate_to(event_n, 0, LOWER_Y["IN"])
lower("IN", event_n.gates[0])
row_join(delayed_p, event_p, P_BOT_LATCH + 0.25)
row_join(delayed_n, event_n, N_TOP - 0.25)
latch_track("release", event_n, 1)

width = event_p.right + 0.6

# tie the VDDL track to the rail
for left, right in zip(bands, bands[1:-1]):
    tie = (left.right + right.x) / 2
    upper("VDDL", tie)
    wire(tie, UPPER_Y["VDDL"], tie, VDDL_Y + RAIL / 2)
for device in (select1_p, output_p):
    for index, net in enumerate(device.nets):
        if net == "VDDL":
            wire(device.strips[index], UPPER_Y["VDDL"], device.strips[index], VDDL_Y + RAIL / 2)

# draw the tracks, the bias lines and IN reaching the cell edge
tracks[("VBN", round(VBN_Y, 3))].append(0.1)
tracks[("VBP", round(VBP_Y, 3))].append(0.1)
tracks[("IN", round(LOWER_Y["IN"], 3))].append(width - 0.1)
for (net, y), xs in tracks.items():
    wire(min(xs), y, max(xs), y, "Metal2", 0.2)

# bring DSEL0, DSEL1 and OUT to the bottom edge, under the tracks on Metal1 and across the rail on Metal2
for pin_x, pin_y in ((dsel0_pin, LOWER_Y["DSEL0"]), (dsel1_pin, LOWER_Y["DSEL1"]), (out_x, LOW)):
    wire(pin_x, pin_y, pin_x, RAIL + 0.35)
    via1(pin_x, RAIL + 0.35)
    wire(pin_x, RAIL + 0.35, pin_x, 0.1, "Metal2", 0.2)

# lay the rails with their ties
box("Metal1", 0, 0, width, RAIL)
box("Metal1", 0, VDDL_Y, width, TOP)
tap = vbn_decap.x
while tap + 1.0 < width:
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(tap, 0.03)))
    tap += 5.0

# fill the pSD gaps of the logic pmos row
box("pSD", nwell_left + 0.13, P_BOT - 0.3, last.right + 0.18, P_TOP + 0.3)

# cover the pmos with NWell, leaving out stage 1's band device, and tie it under the VDDL rail
pocket = bands[0].right + 0.31
box("NWell", nwell_left, P_BOT - 0.31, pocket, S_BOT - 0.31)
box("NWell", pocket, P_BOT - 0.31, width, TOP + 0.24)
box("NWell", vbp_decap.x - 0.31, vbp_decap.bottom - 0.31, vbp_decap.right + 0.31, TOP + 0.24)
for tap in (vbp_decap.x + 1.8,):
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(tap, VDDL_Y)))
# The kit's ntap1 draws its own nBuLay, which must lie well inside the buried layer grown under the NWell.
tap = pocket + 1.5
while tap + 2.5 < width:
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(tap, VDDL_Y)))
    tap += 6.0

# label the ports
PINS = [
    ("VSS", "Metal1", 0, 0, 1.0, RAIL), ("VDDL", "Metal1", 0, VDDL_Y, 1.0, TOP),
    ("VBN", "Metal2", 0, VBN_Y - 0.1, 0.3, VBN_Y + 0.1),
    ("VBP", "Metal2", 0, VBP_Y - 0.1, 0.3, VBP_Y + 0.1),
    ("IN", "Metal2", width - 0.3, LOWER_Y["IN"] - 0.1, width, LOWER_Y["IN"] + 0.1),
    ("DSEL0", "Metal2", dsel0_pin - 0.1, 0, dsel0_pin + 0.1, 0.3),
    ("DSEL1", "Metal2", dsel1_pin - 0.1, 0, dsel1_pin + 0.1, 0.3),
    ("OUT", "Metal2", out_x - 0.1, 0, out_x + 0.1, 0.3),
]
for port, metal, x1, y1, x2, y2 in PINS:
    box(metal + ".pin", x1, y1, x2, y2)
    top.shapes(layer[metal + ".text"]).insert(pya.DText(port, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

# write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {width:.2f} x {TOP:.2f} um")
