#!/usr/bin/env python3
"""Picture of the routed logic"""

import argparse
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "hoot_logic", "base", "6_final.gds")
OUTPUT = os.path.join(ROOT, "doc", "plots", "logic_layout.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a PNG of the routed logic from the flow's GDS")
    parser.add_argument("--gds", default=GDS, help="final GDS of the flow (default: make flow's)")
    parser.add_argument("--out", default=OUTPUT, help="PNG to write")
    parser.add_argument("--size", type=int, default=520, help="width and height in pixels")
    options = parser.parse_args(arguments)

    flow_home = os.environ.get("FLOW_HOME", "")
    properties = os.path.join(flow_home, "platforms", "ihp-sg13g2", "sg13g2.lyp")
    for path in (options.gds, properties):
        if not os.path.isfile(path):
            print(f"plot_logic_layout: {path} is missing", file=sys.stderr)
            return 1

    # Draw every level of the hierarchy in the platform's colours
    print(f"plot_logic_layout: reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    view.save_image(options.out, options.size, options.size)
    print(f"plot_logic_layout: wrote {options.out} ({os.path.getsize(options.out)} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
