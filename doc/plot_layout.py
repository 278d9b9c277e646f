"""Draws doc/outphase_core.png from the GDS that make writes, with the kit's layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE doc/plot_layout.py
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "outphase_core.gds")
PNG = os.path.join(ROOT, "doc", "outphase_core.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make first")
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 420)
    print(f"wrote {PNG} from {GDS}")


if __name__ == "__main__":
    main()
