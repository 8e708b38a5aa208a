# Generates doc/cp_core_layout.png from build/layout/cp_core.gds (make layout first).
# Run with the Python that has the klayout module: $PYTHON_EXE scripts/layout_png.py

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "cp_core.gds")
png = os.path.join(root, "doc", "cp_core_layout.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit("layout_png: no %s; run make layout" % gds)

# the kit's layer colours, every level of the hierarchy shown, labels hidden
view = lay.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(colours):
    view.load_layer_props(colours)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# width fixed, height from the core's outline
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
width = 900
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print("layout_png: %s, %.0f x %.0f um, %d kB" % (png, box.width(), box.height(), os.path.getsize(png) // 1024))
