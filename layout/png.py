# Small PNG pictures of the drawn TUNREF cells, from the GDS that Magic wrote (build/layout/).
#   klayout -zz -r layout/png.py -rd gds_dir=build/layout -rd out_dir=doc [-rd cells=tunref_core,tunref_ota,tunref_chop]
# One picture a cell, doc/layout_CELL.png. Each shows the cell's drawing layers (wells, diffusion, poly,
# resistor implant, local interconnect, metal 1 to 3) flat, at a fixed width; the labels name the ports.
import os
import pya

gds_dir = globals().get("gds_dir", "build/layout")
out_dir = globals().get("out_dir", "doc")
cells = globals().get("cells", "tunref_core,tunref_ota,tunref_chop").split(",")

# (layer, datatype, fill colour, frame colour, dither pattern index)
LAYERS = [
    (64, 20, 0x9ec5e8, 0x3d7fbf, 2),   # nwell
    (65, 20, 0x6cc36c, 0x2e8b2e, 0),   # diffusion
    (65, 44, 0x6cc36c, 0x2e8b2e, 0),   # tap
    (66, 20, 0xd04040, 0xa01010, 0),   # poly
    (86, 20, 0xe8a0e8, 0xa040a0, 3),   # rpm (high-resistance poly implant)
    (67, 20, 0xb08ad0, 0x6a3d9a, 5),   # li1
    (68, 20, 0x4f81ff, 0x1f3fbf, 5),   # metal1
    (69, 20, 0xff9e2c, 0xc06000, 9),   # metal2
    (70, 20, 0x2cb6b0, 0x107070, 11),  # metal3
]


def picture(cell, path, width=900):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    idx = view.load_layout(os.path.join(gds_dir, cell + ".gds"), True)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    view.select_cell(top.cell_index(), idx)
    view.max_hier()
    view.clear_layers()
    for layer, dt, fill, frame, dither in LAYERS:
        lp = pya.LayerPropertiesNode()
        lp.source = "%d/%d@%d" % (layer, dt, idx + 1)
        lp.fill_color = fill
        lp.frame_color = frame
        lp.dither_pattern = dither
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    # port labels: the text layers of metal 1 to 3
    for layer in (68, 69, 70):
        lp = pya.LayerPropertiesNode()
        lp.source = "%d/5@%d" % (layer, idx + 1)
        lp.frame_color = 0x000000
        view.insert_layer(view.end_layers(), lp)
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    if height > 1400:
        width = int(width * 1400 / height)
        height = 1400
    view.save_image(path, width, height)
    print("wrote %s (%d x %d px, cell %.1f x %.1f um)" % (path, width, height, box.width(), box.height()))


for cell in cells:
    picture(cell, os.path.join(out_dir, "layout_" + cell + ".png"))
