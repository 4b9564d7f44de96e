"""Layout picture of a drawn cell."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Load the layout with the kit's layer colours
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"picture: {path} is missing")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Show the wiring and devices, leave implants and markers out
    shown = {"diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing", "met1.drawing", "met2.drawing",
             "met3.drawing", "met4.drawing", "poly.res", "met1.label", "met2.label", "met3.label", "met4.label"}
    layout = view.active_cellview().layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = bool(info) and props.name.split(" ")[0] in shown if props.name else False
        view.set_layer_properties(node, props)
        node.next()

    # Render the cell with a small margin and its own aspect ratio
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"picture: {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
