# Draws a small PNG of a drawn block from its GDS; the PNG it writes is generated.

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, colour and KLayout stipple index
LAYERS = [
    ("dnwell", 64, 18, 0x8080ff, 1),
    ("nwell", 64, 20, 0x40a0ff, 5),
    ("diff", 65, 20, 0x00cc00, 2),
    ("tap", 65, 44, 0x008800, 2),
    ("poly", 66, 20, 0xff0000, 3),
    ("polyres", 66, 13, 0xff8080, 3),
    ("li", 67, 20, 0xb060ff, 9),
    ("met1", 68, 20, 0x3060ff, 11),
    ("met2", 69, 20, 0xff40c0, 10),
    ("met3", 70, 20, 0x40e0e0, 12),
    ("capm", 89, 44, 0xffa000, 13),
    ("met4", 71, 20, 0xe0e040, 14),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.active_cellview_index = view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"layout_png: {gds} is empty")

    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(box.width() * 0.02, box.height() * 0.02), False)


def main(argv):
    parser = argparse.ArgumentParser(description="PNG of a drawn block's GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main(sys.argv[1:])
