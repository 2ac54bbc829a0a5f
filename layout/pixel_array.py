# caecol pixel array layout
import os

import pya

PIXELS = 16
PITCH = 25.0
ADDRESS_BITS = 4
OUTPUT = "build/gds/pixel_array.gds"

# place the buses, left to right (um)
VDDH_X = 1.0
VQ_X = 2.2
DRIVER_X = [14.0 + 2.5 * slot for slot in range(ADDRESS_BITS + 1)]
BUS_X = [x + 0.98 for x in DRIVER_X]
VSS_X = 27.4
VDDL_X = 29.4
BUS_NAMES = ["NOUT"] + [f"A{bit}" for bit in range(ADDRESS_BITS)]

# place the devices inside a pixel
QUENCH = (3.0, 8.0)
INVERTER_P = (7.6, 15.0)
INVERTER_N = (11.5, 15.0)
DRIVER_Y = 15.0
NTAP = (0.5, 19.0)
PTAP = (26.9, 16.0)

# set the Metal1 tracks inside a pixel
K_TRACK = (13.3, 13.6)
GATE_TRACK = (14.22, 14.52)
SUPPLY_TRACK = (16.3, 16.6)
SOURCE_TRACK = (6.6, 6.9)

COLUMN_TOP = PIXELS * PITCH
PULLUP_Y = COLUMN_TOP + 3.0
PULLUP_LENGTH = 37.8

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pixel_array")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def device(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def poly_contact(x, y):
    box("GatPoly", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def track(track_span, x1, x2, base):
    box("Metal1", x1, base + track_span[0], x2, base + track_span[1])


def bus(x, width, y1, y2, name):
    box("Metal2", x - width / 2, y1, x + width / 2, y2)
    box("Metal2.pin", x - width / 2, 0.0, x + width / 2, 1.0)
    top.shapes(layer["Metal2.text"]).insert(pya.DText(name, pya.DTrans(x, 0.5)))


def strip(x, y1, y2):
    box("Metal1", x, y1, x + 0.16, y2)


def driver(slot, base):
    x = DRIVER_X[slot]
    y = base + DRIVER_Y
    device("nmosHV", x, y, w="1u", l="0.45u", ng="1")

    # take the gate down to the gate track
    box("GatPoly", x + 0.34, base + GATE_TRACK[0] - 0.02, x + 0.79, y)
    poly_contact(x + 0.565, base + sum(GATE_TRACK) / 2)

    # tie the source to the supply track and the drain to its bus
    strip(x + 0.07, y + 1.0, base + SUPPLY_TRACK[1])
    via1(BUS_X[slot], y + 0.5)


def pixel(index):
    base = index * PITCH

    # draw the quench PMOS, its gates joined below and its drains above
    qx, qy = QUENCH[0], base + QUENCH[1]
    device("pmosHV", qx, qy, w="15u", l="1u", ng="3")
    box("GatPoly", qx - 1.0, qy - 0.68, qx + 4.10, qy - 0.18)
    box("Cont", qx - 0.83, qy - 0.51, qx - 0.67, qy - 0.35)
    box("Metal1", qx - 0.9, qy - 0.58, qx - 0.6, qy - 0.28)
    via1(VQ_X, qy - 0.43)
    for finger in (0.07, 2.83):
        strip(qx + finger, base + SOURCE_TRACK[0], qy)
    for finger in (1.45, 4.21):
        strip(qx + finger, qy + 5.0, base + K_TRACK[1])
    track(SOURCE_TRACK, VDDH_X - 0.4, qx + 2.99, base)
    via1(VDDH_X, base + sum(SOURCE_TRACK) / 2)

    # draw the inverter, gates down to the cathode track
    px, py = INVERTER_P[0], base + INVERTER_P[1]
    nx, ny = INVERTER_N[0], base + INVERTER_N[1]
    device("pmosHV", px, py, w="1u", l="0.45u", ng="1")
    device("nmosHV", nx, ny, w="0.9u", l="0.45u", ng="1")
    for x, y in ((px, py), (nx, ny)):
        box("GatPoly", x + 0.34, base + K_TRACK[0] - 0.12, x + 0.79, y)
        poly_contact(x + 0.565, base + sum(K_TRACK) / 2)

    # run the cathode track to its pin
    track(K_TRACK, -1.0, nx + 0.75, base)
    box("Metal1.pin", -1.0, base + K_TRACK[0], -0.4, base + K_TRACK[1])
    top.shapes(layer["Metal1.text"]).insert(pya.DText(f"K{index}", pya.DTrans(-0.7, base + sum(K_TRACK) / 2)))

    # join the inverter output and sources
    strip(px + 0.90, base + GATE_TRACK[0], py)
    strip(nx + 0.07, base + GATE_TRACK[0], ny)
    track(GATE_TRACK, px + 0.90, DRIVER_X[-1] + 0.8, base)
    strip(px + 0.07, py + 1.0, base + SUPPLY_TRACK[1])
    track(SUPPLY_TRACK, VDDH_X - 0.4, px + 0.23, base)
    via1(VDDH_X, base + sum(SUPPLY_TRACK) / 2)
    strip(nx + 0.90, ny + 0.9, base + SUPPLY_TRACK[1])
    track(SUPPLY_TRACK, nx + 0.90, PTAP[0] + 1.0, base)

    # add the output driver and one driver per set address bit
    driver(0, base)
    for bit in range(ADDRESS_BITS):
        if index >> bit & 1:
            driver(bit + 1, base)

    # tie the well and the substrate
    device("ntap1", NTAP[0], base + NTAP[1], w="1u", l="1u")
    via1(VDDH_X, base + NTAP[1] + 0.5)
    device("ptap1", PTAP[0], base + PTAP[1], w="1u", l="1u")
    via1(VSS_X, base + sum(SUPPLY_TRACK) / 2)


def pullup(slot):
    x = BUS_X[slot] - 0.25
    device("rppd", x, PULLUP_Y, w="0.5u", l=f"{PULLUP_LENGTH}u", b="0")
    via1(BUS_X[slot], PULLUP_Y - 0.28)


# draw the pixels
# Every pixel is a translated copy, never mirrored, because the match of the quench PMOS and inverter sets the
# spread of dead time and bus hold.
for index in range(PIXELS):
    pixel(index)

# cover the column with one NWell and one thick oxide
# The well starts 1 um before the ntaps because a tie inside thick oxide needs 0.62 um of NWell around it.
box("NWell", -0.5, -1.0, 10.0, COLUMN_TOP + 1.0)
box("ThickGateOx", -0.5, -1.0, 28.5, COLUMN_TOP + 1.0)

# place the pull-ups above the last pixel
for slot in range(ADDRESS_BITS + 1):
    pullup(slot)
top_head = PULLUP_Y + PULLUP_LENGTH + 0.13
track((0.0, 0.3), BUS_X[0] - 0.25, VDDL_X + 0.15, top_head)
via1(VDDL_X, top_head + 0.15)

# run the buses along the column
bus(VDDH_X, 0.8, -0.5, COLUMN_TOP, "VDDH")
bus(VQ_X, 0.6, -0.5, COLUMN_TOP, "VQ")
for slot, name in enumerate(BUS_NAMES):
    bus(BUS_X[slot], 0.6, -0.5, PULLUP_Y - 0.1, name)
bus(VSS_X, 0.8, -0.5, COLUMN_TOP, "VSS")
bus(VDDL_X, 0.8, -0.5, top_head + 0.3, "VDDL")

# write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {PIXELS} pixels at {PITCH} um")
