"""Picture of abutted CRAWL cells"""

# Run as: klayout -zz -r doc/abutted.py, after make layout

import os

import pya

ROW = ["crawl_tap_1", "crawl_inv_1", "crawl_fill_1", "crawl_inv_1", "crawl_tap_1"]
HEIGHT = 5040

# Read the cells into one layout
layout = pya.Layout()
layout.dbu = 0.001
for name in sorted(set(ROW)):
    layout.read(f"build/gds/{name}.gds")
top = layout.create_cell("abutted")

# Lay two rows, the upper one flipped so that the rows share VDD
for row in range(2):
    x = 0
    for name in ROW:
        cell = layout.cell(name)
        width = cell.bbox_per_layer(layout.layer(189, 4)).width()
        turn = pya.Trans(pya.Trans.M0, x, 2 * HEIGHT) if row else pya.Trans(x, 0)
        top.insert(pya.CellInstArray(cell.cell_index(), turn))
        x += width
    print(f"row {row}: {' '.join(ROW)}, {x / 1000:g} um")

# Render with the kit's layer colours
view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview_index = index
view.select_cell(top.cell_index(), index)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/template_abutted.png", 1000, 1100)
print("wrote doc/template_abutted.png")
