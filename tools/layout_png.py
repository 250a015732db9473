"""Layout picture from a GDS"""

import argparse
import sys

import klayout.lay as lay

# GDS layer, datatype, colour, name, dither pattern (1 is hollow)
LAYERS = [
    (64, 20, 0x9ec9ff, "nwell", 1),
    (65, 20, 0x40a040, "diff", 2),
    (66, 20, 0xd04040, "poly", 2),
    (68, 20, 0x4060ff, "met1", 9),
    (69, 20, 0xc040c0, "met2", 9),
    (70, 20, 0x20a0a0, "met3", 5),
    (89, 44, 0xff9020, "capm", 1),
    (71, 20, 0x606060, "met4", 1),
    (72, 20, 0xff4000, "met5", 3),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/txpa_array.gds")
    parser.add_argument("--png", default="doc/txpa_array.png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--window", default="")
    args = parser.parse_args()

    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    for layer, datatype, colour, name, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.remove_unused_layers()

    box = view.active_cellview().cell.dbbox()
    if args.window:
        x1, y1, x2, y2 = (float(v) for v in args.window.split(","))
        box = box.__class__(x1, y1, x2, y2)
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)
    print(f"layout_png: {box.width():.2f} um by {box.height():.2f} um")
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
