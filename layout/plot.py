# plot: draws a layout's picture in the kit's KLayout colours (a generated picture; regenerate it,
# never edit it): doc/core_layout.png from the core's GDS, build/layout/core.gds (`make layout`),
# and doc/trim_search_routed.png from the search's routed GDS under build/flow (`make flow`).
# Run: $PYTHON_EXE layout/plot.py [GDS] [PNG] [HEIGHT_PX]   (`make plot` draws both)
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
bb = view.active_cellview().cell.bbox()
height = int(sys.argv[3]) if len(sys.argv) > 3 else 900
width = int(height * bb.width() / bb.height()) + 1
view.save_image(PNG, width, height)
print("wrote %s (%d x %d px)" % (PNG, width, height))
