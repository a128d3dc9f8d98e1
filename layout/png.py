#!/usr/bin/env python3
"""Render the drawn core to a small PNG for the README (docs/layout.png).

Usage (from the project's root; `make layout-png` runs it after `make layout`):
    $PYTHON_EXE layout/png.py build/layout/abish_core.gds docs/layout.png

klayout's own layout view draws every layer of the top cell with the kit's layer properties
where they are found, default colours otherwise; nothing is computed from the picture.
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 820)
print(f"wrote {png}")
