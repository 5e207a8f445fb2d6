#!/usr/bin/env python3
"""PNG of the drawn pump core."""

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * bbox.height() / bbox.width()))
