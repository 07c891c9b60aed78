# ==============================================================================
# picture.py  image of the drawn amplifier core
# ==============================================================================
# klayout -b -r layout/picture.py -rd gds=GDS -rd png=PNG

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top: (layer, datatype, colour)
SHOWN = [
    (31, 0, 0x9fbfdf),   # NWell
    (1, 0, 0x40a040),    # Activ
    (5, 0, 0xd04040),    # GatPoly
    (8, 0, 0x4060d0),    # Metal1
    (10, 0, 0xa060c0),   # Metal2
    (30, 0, 0x40b0b0),   # Metal3
    (50, 0, 0xc0a040),   # Metal4
    (67, 0, 0x808080),   # Metal5
    (36, 0, 0xe08030),   # MIM
    (126, 0, 0x60a0ff),  # TopMetal1
    (134, 0, 0xff4080),  # TopMetal2
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
cell = view.cellview(index).layout().top_cell()
view.select_cell(cell.cell_index(), index)
view.clear_layers()
for layer, datatype, colour in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer in (126, 134) else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
