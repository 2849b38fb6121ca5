#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py    Generates the PNG picture of a layout
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as klay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_core_layout.png"
pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 900
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = klay.LayoutView()
view.load_layout(source)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(target, pixels, pixels)
print(f"plot: {target}")
