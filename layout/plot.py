"""Plot the core's layout to a small PNG: python3 layout/plot.py GDS PNG (KLayout's Python module).

The kit's layer colours, all layers shown, no text; 1200 pixels wide, with the cell's outline."""
import sys
import os
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
height = int(width * box.height() / box.width()) + 1
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)
