#!/usr/bin/env python3
"""Routed BIST picture."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "weyrbl_bist" / "base" / "6_final.gds"
PIXELS = 900

# Show the routing layers alone, because the top-metal grid, the cells' own
# layers and the fill cells' outlines hide the wires at this scale
SHOWN = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=GDS, help="routed GDS from build_bist.py")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "weyrbl_bist.png")
    args = parser.parse_args()

    if not args.gds.is_file():
        print(f"plot_layout: no GDS at {args.gds}, run flow/build_bist.py first", file=sys.stderr)
        return 1
    properties = Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

    # Load the layout with the kit's layer colours
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        name, _, purpose = layer.name.partition(".")
        layer.visible = name in SHOWN and purpose == "drawing"
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Draw the whole die at a fixed width
    box = view.box()
    height = round(PIXELS * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), PIXELS, height, 0, 1, 0.0, box, False)
    print(f"plot_layout: wrote {args.out} ({args.out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
