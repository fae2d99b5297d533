# ---------------------------------------------------------------------------
# plot.py: PNG picture of a drawn cell
# ---------------------------------------------------------------------------

import os
import sys

import pya

LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH  = 900


def main():
    gds = globals().get("gds") or sys.exit("plot.py: give -rd gds=FILE")
    png = globals().get("png") or sys.exit("plot.py: give -rd png=FILE")
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no {gds}")

    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, WIDTH, min(height, 1200))


main()
