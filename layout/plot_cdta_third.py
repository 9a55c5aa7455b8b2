"""Render build/layout/cdta_third.gds to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdta_third.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/cdta_third_layout.png"

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 160)
