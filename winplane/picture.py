"""PNG pictures of built cells for the datasheet (written to build/pictures, never committed)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers in stacking order, with fill colours
STYLE = [
    ((64, 20), 0xa0a0ff, "nwell"),
    ((65, 20), 0x40c040, "diff"),
    ((65, 44), 0xc0c040, "tap"),
    ((66, 20), 0xff4040, "poly"),
    ((67, 20), 0xb070e0, "li1"),
    ((68, 20), 0x4080ff, "met1"),
    ((69, 20), 0xe08030, "met2"),
]


def picture(gds, png, width=1200):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name in STYLE:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m winplane.picture")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="build/pictures")
    arguments = parser.parse_args(argv)
    for gds in arguments.gds:
        print(picture(gds, Path(arguments.out) / (Path(gds).stem + ".png")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
