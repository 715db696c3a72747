# ----------------------------------------------------------------------------
# render.py  PNG picture of a GDS cell in the kit's colours
# ----------------------------------------------------------------------------
# Run it with $PYTHON_EXE, since the project's environment has no KLayout module.

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------

# Implants and markers are left out, so that the wiring can be read.
SHOWN = {
    (64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 13),
    (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44),
    (68, 44), (69, 44), (70, 44), (71, 44),
}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="top cell, by default the file's only top cell")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="area shown in um, by default the whole cell")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.load_layout(str(arguments.gds), True)
    if arguments.cell:
        layout = view.cellview(0).layout()
        view.cellview(0).cell = layout.cell(arguments.cell)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / PROPERTIES))

    # kit's properties, then only the wiring layers
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        source = (node.source_layer, node.source_datatype)
        if source not in SHOWN and not (node.source_datatype == 5 and node.source_layer in range(67, 73)):
            node.visible = False
            view.set_layer_properties(shown, node)
        shown.next()

    view.max_hier()
    if arguments.window:
        view.zoom_box(db.DBox(*arguments.window))
    else:
        view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
