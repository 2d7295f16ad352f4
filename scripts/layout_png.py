# Generates doc/plots/core_layout.png from build/layout/core.gds
"""Render the drawn core to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    # Load the layout and the kit's layer properties
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # Hide implants, markers and labels, which cover the devices in a still picture
    shown = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
             (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (95, 20)}
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in shown
        node.visible = visible
        view.set_layer_properties(iterator, node)
        iterator.next()

    # Size the picture to the cell's aspect ratio and write it
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)
    size = os.path.getsize(args.png)
    print(f"layout_png: wrote {args.png}, {args.width} x {height} px, {size // 1024} kB, "
          f"cell {top.name} {box.width():.2f} x {box.height():.2f} um")
    if size > 200 * 1024:
        print("layout_png: the picture is over 200 kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
