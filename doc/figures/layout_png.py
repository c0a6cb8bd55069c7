"""Writes doc/figures/CELL_layout.png from build/layout/CELL.gds with the kit's layer colours.

Run with the Python that has the klayout module, from the project root, after make layouts.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 900, 500


def draw(cell):
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(f"doc/figures/{cell}_layout.png", WIDTH, HEIGHT)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        draw(name)
