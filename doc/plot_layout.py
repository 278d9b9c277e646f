"""Draws doc/CELL.png from the GDS that make writes, with the kit's layer colours, for each drawn
cell named (outphase_core when none is).

Run with the Python that has the klayout module: $PYTHON_EXE doc/plot_layout.py [CELL ...]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")
WIDTH = 1600


def draw(cell):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}.png")
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make first")
    box = db.Layout()
    box.read(gds)
    extent = box.top_cell().dbbox()
    height = max(200, round(WIDTH * extent.height() / extent.width() * 1.05))

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} from {gds}")


def main():
    for cell in sys.argv[1:] or ["outphase_core"]:
        draw(cell)


if __name__ == "__main__":
    main()
