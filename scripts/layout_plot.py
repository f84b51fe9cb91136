"""Generate doc/BLOCK_layout.png from build/layout/BLOCK.gds.

Run from the project root with the Python that has the klayout module:
    $PYTHON_EXE scripts/layout_plot.py [BLOCK]
BLOCK is power_stage unless given.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCK = "power_stage"
WIDTH = 1200
MARGIN_UM = 2.0


def main():
    block = sys.argv[1] if len(sys.argv) > 1 else BLOCK
    layout = f"build/layout/{block}.gds"
    picture = f"doc/{block}_layout.png"

    # Find the layout and the kit's layer colours
    if not os.path.isfile(layout):
        sys.exit(f"error: {layout} is missing, run make layout first")
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"error: layer colours {colours} are missing, set PDK_ROOT")

    # Load the whole hierarchy
    print(f"Reading {layout}")
    view = lay.LayoutView()
    view.load_layout(layout, 0)
    view.load_layer_props(colours)
    view.max_hier()

    # Size the picture to the cell
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)

    # Write the picture
    view.save_image(picture, WIDTH, height)
    print(f"Wrote {picture}, {WIDTH} x {height} pixels, {os.path.getsize(picture) // 1024} kB")


if __name__ == "__main__":
    main()
