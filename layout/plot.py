#!/usr/bin/env python3
"""Render a GDS cell to PNG with the kit's layer colours, through KLayout's Python module."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=1000)
    parser.add_argument("--hide", default="64/18,64/20,75/20,93/44,94/20,95/20,125/20",
                        help="layers left out, layer/datatype; the wells and implants cover everything")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"error: {args.gds}: no such file")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    hidden = set(args.hide.split(",")) if args.hide else set()
    for layer in view.each_layer():
        if f"{layer.source_layer}/{layer.source_datatype}" in hidden:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
