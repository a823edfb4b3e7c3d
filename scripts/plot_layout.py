"""Column layout plot, turned on its side, from the built GDS."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png"
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_props = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# place the column rotated by 90 degrees in a page cell: bottom block on the left
print(f"plot_layout: reading {gds}")
layout = db.Layout()
layout.read(gds)
column = layout.top_cell()
page = layout.create_cell("page")
page.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))
rotated = os.path.join(tempfile.mkdtemp(), "page.gds")
layout.write(rotated)

# draw every level with the kit's colours
view = lay.LayoutView()
view.load_layout(rotated, True)
view.load_layer_props(layer_props)
view.select_cell(page.cell_index(), 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = page.dbbox()
width = 1600
height = max(120, int(width * box.height() / box.width()) + 20)
view.save_image(png, width, height)
print(f"plot_layout: {png} written, column {box.height():.2f} x {box.width():.2f} um")
