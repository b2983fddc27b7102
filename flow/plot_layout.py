#!/usr/bin/env python3
"""PNG of the routed training logic from the flow's 6_final.gds."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"

# metals M1 to M7 by GDS layer and datatype, each in its own solid colour; the cells'
# other layers stay hidden
DRAWN = {(19, 0): 0x505050, (20, 0): 0x3f7fff, (30, 0): 0x3fbf3f, (40, 0): 0xffbf00,
         (50, 0): 0xff4040, (60, 0): 0xbf3fff, (70, 0): 0x00d0d0}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="6_final.gds of a flow run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "logic_layout.png"))
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args(argv)

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        print(f"plot_layout: no {gds}", file=sys.stderr)
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"plot_layout: no layer properties {LAYER_PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # hide everything but the routing
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        colour = DRAWN.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
            node.transparent = False
        view.set_layer_properties(properties, node)
        properties.next()

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.size, args.size)
    print(f"wrote {out}, {out.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
