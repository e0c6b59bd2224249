# Draws the CSA layout (build/layout/csa.gds) to doc/csa_layout.png with the kit's layer colours.
# Run through KLayout in batch mode (make layout-png):
#   klayout -b -r layout/csa_png.py -rd gds=build/layout/csa.gds -rd lyp=LYP -rd png=doc/csa_layout.png
import sys

import pya

layout_view = pya.LayoutView()
layout_view.load_layout(gds, 0)  # noqa: F821 (gds, lyp and png come from -rd)
layout_view.load_layer_props(lyp)  # noqa: F821
layout_view.set_config("background-color", "#ffffff")
layout_view.set_config("grid-visible", "false")
layout_view.set_config("text-visible", "false")
layout_view.max_hier()
layout_view.zoom_fit()
cell = layout_view.active_cellview().cell
if cell is None or cell.bbox().empty():
    print(f"error: no drawn cell in {gds}")  # noqa: F821
    sys.exit(1)
layout_view.save_image(png, 900, 700)  # noqa: F821
print(f"{png}: {cell.name}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")  # noqa: F821
