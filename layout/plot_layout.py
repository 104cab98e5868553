import sys

import klayout.db as db
import klayout.lay as lay

# usage: plot_layout.py LAYER_PROPERTIES OUT.png CELL.gds ...
# the cells are placed side by side in one picture

properties, target, sources = sys.argv[1], sys.argv[2], sys.argv[3:]

layout = db.Layout()
top = layout.create_cell("julmon_core_cells")
x = 0
for source in sources:
    part = db.Layout()
    part.read(source)
    cell = part.top_cell()
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.bbox()
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + round(20 / layout.dbu)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, True)
view.active_cellview().cell = top
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1200, 500)
