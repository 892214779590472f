# Divider layout picture

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# Layers drawn, bottom up, with fill colours
LAYERS = [
    ("nwell", 64, 20, 0x8fbc8f), ("diff", 65, 20, 0x2e8b57), ("tap", 65, 44, 0x6b8e23),
    ("poly", 66, 20, 0xdc143c), ("li", 67, 20, 0x9370db), ("met1", 68, 20, 0x1e90ff),
    ("met2", 69, 20, 0xff8c00), ("met3", 70, 20, 0x20b2aa), ("met4", 71, 20, 0xb8860b),
]


def main():
    parser = argparse.ArgumentParser(description="Draw the divider layout as a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.exists():
        sys.exit(f"no layout at {args.gds}; run make layout first")

    # load and show every level of the hierarchy
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell",) else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    # size the picture to the layout's aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"layout picture written to {args.png}", flush=True)


if __name__ == "__main__":
    main()
