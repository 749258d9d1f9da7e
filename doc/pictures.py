"""Datasheet pictures"""

# Run as: klayout -zz -r doc/pictures.py, after make layout block

import os

import pya

ROW = ["crawl_tap_1", "crawl_inv_1", "crawl_fill_1", "crawl_inv_1", "crawl_tap_1"]
HEIGHT = 5040
BLOCK_GDS = "build/block/crawl_waitline.gds"


def render(layout, top, path, width, height, hidden=None):
    """Save a picture of top with the kit's layer colours, leaving out the hidden layers."""
    view = pya.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if hidden and properties.layer_index() >= 0 and hidden(layout.get_info(properties.layer_index())):
            properties.visible = False
        layer.next()
    view.zoom_fit()
    view.save_image(path, width, height)
    print(f"wrote {path}")


def abutted():
    """Two rows of cells, the upper one flipped so that the rows share VDD."""
    layout = pya.Layout()
    layout.dbu = 0.001
    for name in sorted(set(ROW)):
        layout.read(f"build/gds/{name}.gds")
    top = layout.create_cell("abutted")
    for row in range(2):
        x = 0
        for name in ROW:
            cell = layout.cell(name)
            width = cell.bbox_per_layer(layout.layer(189, 4)).width()
            turn = pya.Trans(pya.Trans.M0, x, 2 * HEIGHT) if row else pya.Trans(x, 0)
            top.insert(pya.CellInstArray(cell.cell_index(), turn))
            x += width
        print(f"row {row}: {' '.join(ROW)}, {x / 1000:g} um")
    render(layout, top, "doc/template_abutted.png", 1000, 1100)


def block():
    """The routed block, without the labels, cell outlines and ThickGateOx that would cover its wiring."""
    layout = pya.Layout()
    layout.read(BLOCK_GDS)
    covering = {(189, 0), (189, 4), (44, 0)}
    render(layout, layout.top_cell(), "doc/crawl_waitline.png", 1000, 900,
           hidden=lambda info: info.datatype == 25 or (info.layer, info.datatype) in covering)


abutted()
block()
