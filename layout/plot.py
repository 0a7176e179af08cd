"""PNG of a drawn cell from its GDS, with KLayout's layer colours for the SKY130 layers that matter."""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype, fill colour, label
LAYERS = (
    (64, 20, 0xc8e6c9, "nwell"),
    (65, 20, 0x66bb6a, "diff"),
    (66, 20, 0xe53935, "poly"),
    (67, 20, 0x8d6e63, "li1"),
    (68, 20, 0x1e88e5, "met1"),
    (69, 20, 0xab47bc, "met2"),
    (70, 20, 0x26a69a, "met3"),
    (71, 20, 0xffb300, "met4"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)
    if not pathlib.Path(args.gds).is_file():
        print(f"plot: no layout at {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell", "diff", "poly") else 5
        props.transparent = name != "nwell"
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.cellview(index).cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot: {args.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
