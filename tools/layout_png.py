#!/usr/bin/env python3
"""Renders a GDS to a small PNG with KLayout's layer colours: layout_png.py GDS PNG [WIDTH]."""

import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 700
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, width)


if __name__ == "__main__":
    main()
