"""Small PNG of a drawn cell, run inside KLayout.

klayout -zz -r scripts/plot_layout.py -rd gds=CELL.gds -rd lyp=LAYERS.lyp -rd png=CELL.png
"""

import pya

SIDE = 480

# Load the cell with the PDK's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (gds, lyp and png come from klayout -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()

# Size the picture to the cell's aspect, its longer side SIDE pixels
box = view.active_cellview().cell.dbbox()
scale = SIDE / max(box.width(), box.height())
width, height = max(60, int(box.width() * scale)), max(60, int(box.height() * scale))
view.save_image(png, width, height)  # noqa: F821
print(f"plot_layout: wrote {png} ({width} x {height})")  # noqa: F821
