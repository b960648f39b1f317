#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  Layout picture of a drawn leaf
# ---------------------------------------------------------------------------
"""Render a GDS written by make layout into a small PNG with KLayout."""

import argparse
import os
import pathlib
import sys

# GDSII HEADER record: length 6, record type 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"
LONG_SIDE_PX = 640
SHORT_SIDE_MIN_PX = 120


def check_gds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such GDS file; run make layout first")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise SystemExit(f"{path}: not a GDSII stream (no HEADER record)")
    return path


def image_size(width_um, height_um):
    if width_um <= 0 or height_um <= 0:
        raise ValueError(f"empty layout box {width_um} x {height_um} um")
    if width_um >= height_um:
        return LONG_SIDE_PX, max(SHORT_SIDE_MIN_PX, round(LONG_SIDE_PX * height_um / width_um))
    return max(SHORT_SIDE_MIN_PX, round(LONG_SIDE_PX * width_um / height_um)), LONG_SIDE_PX


def parse_window(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise SystemExit(f"--window {text}: expected four numbers in um, x1,y1,x2,y2")
    if len(values) != 4 or values[2] <= values[0] or values[3] <= values[1]:
        raise SystemExit(f"--window {text}: expected x1,y1,x2,y2 with x2 > x1 and y2 > y1")
    return values


def render(gds, target, layer_properties, window=None):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    if layer_properties:
        view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    if window:
        box = db.DBox(*window)
        view.zoom_box(box)
    width, height = image_size(box.width(), box.height())
    view.save_image_with_options(str(target), width, height, 0, 0, 0, box if window else db.DBox(), False)
    return box, width, height


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--window", help="part of the layout to show, x1,y1,x2,y2 in um")
    options = parser.parse_args(arguments)

    window = parse_window(options.window) if options.window else None
    gds = check_gds(options.gds)
    layer_properties = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    box, width, height = render(gds, options.png, layer_properties if layer_properties.is_file() else None, window)
    print(f"{options.png}: {box.width():.1f} x {box.height():.1f} um at {width} x {height} px")


if __name__ == "__main__":
    sys.exit(main())
