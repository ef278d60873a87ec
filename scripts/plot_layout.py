#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py              PNG of a drawn block from its GDS
# ==============================================================================
"""Render a GDS top cell to a small PNG with KLayout's own layer colours.

Needs the klayout Python module ($PYTHON_EXE on this machine)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers left out of the picture
HIDDEN = {(81, 4), (235, 4), (81, 53)}


def render(gds, png, layer_props, width):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()

    # Only the layers that the cell uses, and not the markers
    used = {(info.layer, info.datatype) for info in
            (layout.get_info(i) for i in layout.layer_indexes())}
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN
        props.next()

    box = tops[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--lyp", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)
    for path in (args.gds, args.lyp):
        if not os.path.isfile(path):
            raise SystemExit(f"no file {path}")
    box = render(args.gds, args.png, args.lyp, args.width)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
