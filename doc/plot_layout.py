"""Layout plots of the drawn cells."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640


def plot(cell, gds, png, width=WIDTH, shown=None):
    """Draw a GDS at its own aspect; shown, if given, holds the (layer, datatype) pairs to draw."""
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout {gds}, run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout: no layer properties {LAYER_PROPERTIES}")

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    if shown is not None:
        layer = view.begin_layers()
        while not layer.at_end():
            properties = layer.current()
            properties.visible = (properties.source_layer, properties.source_datatype) in shown
            view.set_layer_properties(layer, properties)
            layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # keep the aspect of the cell's box
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"plot_layout: {cell} ({box.width():.1f} x {box.height():.1f} um) -> {png}")


def main():
    for cell in sys.argv[1:] or ["preamp", "disc_front"]:
        plot(cell, ROOT / "build" / "layout" / f"{cell}.gds", ROOT / "doc" / f"{cell}_layout.png")


if __name__ == "__main__":
    main()
