"""Render a GDS cell to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--properties", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    parser.add_argument("--hide", nargs="*", default=["TEXT", "HeatTrans", "HeatRes", "EXTBlock", "Substrate", "Vmim"],
                        help="layer names left out of the picture")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such layout {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.isfile(args.properties):
        view.load_layer_props(args.properties)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if any(node.name.startswith(name) for name in args.hide) or ".pin" in node.name:
            node.visible = False
        iterator.next()
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {args.png} {args.width} x {height}")


if __name__ == "__main__":
    main()
