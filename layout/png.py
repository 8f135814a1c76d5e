"""PNG picture of a drawn cell, from its GDS, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"{args.gds}: {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    height = max(200, int(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    cellview = view.create_layout(True)
    view.cellview(cellview).layout().assign(layout)
    view.cellview(cellview).cell = view.cellview(cellview).layout().top_cells()[0]
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
