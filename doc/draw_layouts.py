"""Layout pictures for the datasheet"""

import argparse
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# window of each cell (um, None for the whole cell), rotated a quarter turn where the cell is tall
VIEWS = {
    "pixel_array": {"window": (-1.5, -1.0, 31.0, 101.0), "rotate": True, "width": 1200},
    "schmitt": {"window": None, "rotate": False, "width": 600},
    "addr_latch": {"window": None, "rotate": False, "width": 900},
    "delay_line": {"window": None, "rotate": False, "width": 1200},
    "bias": {"window": None, "rotate": False, "width": 1000},
}


def draw(gds, png, view):
    """Write a PNG of one drawn cell, with the kit's colours."""
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if view["rotate"]:
        top.transform(pya.Trans(pya.Trans.R270))
    window = top.dbbox() if view["window"] is None else pya.DBox(*view["window"])
    if view["rotate"] and view["window"] is not None:
        window = window.transformed(pya.DCplxTrans(1, 270, False, 0, 0))

    # size the picture to the window's shape
    width = view["width"]
    height = max(200, round(width * window.height() / window.width()))
    canvas = pya.LayoutView()
    canvas.set_config("background-color", "#ffffff")
    canvas.set_config("grid-visible", "false")
    canvas.set_config("text-font", "1")
    canvas.show_layout(layout, False)
    canvas.max_hier()
    if not canvas.load_layer_props(LAYER_PROPERTIES):
        raise RuntimeError(f"can't read the kit's layer properties at {LAYER_PROPERTIES}")
    canvas.zoom_box(window.enlarged(0.5, 0.5))
    canvas.save_image(png, width, height)
    print(f"drew {png} from {gds} ({width} x {height} pixels)")


def main():
    parser = argparse.ArgumentParser(description="Draw PNG pictures of the drawn cells.")
    parser.add_argument("cells", nargs="*", default=list(VIEWS))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    for cell in options.cells:
        gds = os.path.join(options.gds, f"{cell}.gds")
        if not os.path.exists(gds):
            raise SystemExit(f"no layout {gds}: run make layout first")
        draw(gds, os.path.join(options.out, f"{cell}.png"), VIEWS[cell])


main()
