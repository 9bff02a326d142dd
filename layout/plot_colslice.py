"""doc/tr_colslice.png: a KLayout rendering of build/gds/tr_colslice.gds with the kit's layer
colours ($PYTHON_EXE layout/plot_colslice.py [gds] [png])."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "tr_colslice.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "tr_colslice.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                   "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 520, 1400)
print("wrote", os.path.normpath(png))
