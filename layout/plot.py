# Generates doc/plots/cml_div2_layout.png from the GDS of layout/cml_div2.py.
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cml_div2.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/cml_div2_layout.png"

# layer, datatype, name, colour, stipple (0 solid, 1 hollow)
LAYERS = [(1, 0, "Activ", 0x2e8b57, 0), (5, 0, "GatPoly", 0xd62728, 0), (128, 0, "PolyRes", 0x8c564b, 0),
          (8, 0, "Metal1", 0x1f77b4, 5), (10, 0, "Metal2", 0xff7f0e, 9), (30, 0, "Metal3", 0x9467bd, 10),
          (50, 0, "Metal4", 0x17becf, 11), (67, 0, "Metal5", 0xbcbd22, 12), (36, 0, "MIM", 0x7f7f7f, 1),
          (126, 0, "TopMetal1", 0xe377c2, 13), (189, 0, "outline", 0x000000, 1)]
PORT_LAYERS = [8, 10, 30, 126]
LEGEND = (1000, 0)

view = lay.LayoutView()
for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "1"),
                   ("default-text-size", "0.7"), ("text-color", "#000000"), ("apply-text-trans", "true"),
                   ("text-lazy-rendering", "false")):
    view.set_config(key, value)
index = view.load_layout(GDS, False)
view.max_hier()

# legend row under the block, in memory only
layout = view.cellview(index).layout()
cell = layout.top_cell()
box = cell.dbbox()
for n, (number, datatype, name, *_) in enumerate(LAYERS):
    x, y = box.left + n * box.width() / len(LAYERS), box.bottom - 4.0
    cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x, y, x + 2.0, y + 2.0))
    cell.shapes(layout.layer(*LEGEND)).insert(db.DText(name, db.DTrans(x + 2.6, y + 0.3), 1.6, 0))

# layer list
# The default list shows every layer, the notes that the PCells leave on TEXT and HeatTrans included.
view.clear_layers()
for number, datatype, name, colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{name} {number}/{datatype}@{index + 1}"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = stipple
    props.width = 2 if name == "outline" else 1
    view.insert_layer(view.end_layers(), props)
for number, datatype in [(number, 25) for number in PORT_LAYERS] + [LEGEND]:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.frame_color = 0x000000
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image_with_options(PNG, 1400, 700, 0, 0, 0, db.DBox(), False)
