"""Routed moltick_logic from the flow bench's GDS, drawn with the kit's layer colours.

Run with $PYTHON_EXE, which has the klayout module."""

import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 700
HEIGHT = 700
COLOURS = {"M2": 0x3060ff, "M3": 0x20c040, "M4": 0xff4040, "M5": 0xe0c000, "M6": 0x20d0d0,
           "M7": 0xd040d0}


def main(gds, picture):
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not Path(gds).is_file():
        raise SystemExit(f"{gds}: no GDS; run 'make flow' first")
    if not properties.is_file():
        raise SystemExit(f"{properties}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # The cells' own layers, their outlines and M1 hide the routing at this size, so we draw M2
    # to M7 only, in colours of our own.
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        match = re.search(r"\b(M[2-7]) drawing", node.name)
        node.visible = bool(match)
        if match:
            node.fill_color = node.frame_color = COLOURS[match.group(1)]
            node.dither_pattern = 1
        layer.next()

    view.save_image(str(picture), WIDTH, HEIGHT)
    print(f"{picture}: {Path(picture).stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: logic_layout.py GDS PICTURE")
    main(sys.argv[1], sys.argv[2])
