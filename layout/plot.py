# Core layout picture
# Writes doc/layout.png from build/layout/bentis_core.gds (make layout-png).

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bentis_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
colours = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# show every level of the hierarchy with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(colours):
    view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# keep the picture small for the repository, at the layout's aspect ratio
box = view.active_cellview().layout().top_cell().dbbox()
width = 1200
height = int(width * box.height() / box.width()) + 1
print(f"writing {png}, {box.width():.0f} um by {box.height():.0f} um")
view.save_image(png, width, height)
print(f"{png}: {os.path.getsize(png)} bytes")
