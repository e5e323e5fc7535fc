#!/usr/bin/env python3
"""Picture of the drawn core: klayout -zz -r layout/plot_core.py (writes doc/core_layout.png)."""

import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ancad_core.gds"
PICTURE = ROOT / "doc" / "core_layout.png"
PROPERTIES = pathlib.Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(PICTURE), 1200, 640)
print(f"wrote {PICTURE.relative_to(ROOT)}")
