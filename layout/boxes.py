# ==============================================================================
# boxes.py  rectangles of a few amplifier core layers
# ==============================================================================
# klayout -b -r layout/boxes.py -rd gds=GDS -rd out=DATA

import sys
import klayout.db as db

# Layers written, bottom to top: (name, layer, datatype)
SHOWN = [
    ("Activ", 1, 0),
    ("GatPoly", 5, 0),
    ("MIM", 36, 0),
    ("TopMetal2", 134, 0),
]

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
scale = layout.dbu

# One block per layer, each headed by the layer's name for the key. Every
# merged polygon is cut into rectangles, because the shapes are Manhattan.
blocks = []
for name, layer, datatype in SHOWN:
    index = layout.find_layer(layer, datatype)
    if index is None:
        sys.exit(f"boxes.py: layer {name} ({layer}/{datatype}) not in {gds}")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    rows = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                sys.exit(f"boxes.py: a {name} shape is not Manhattan")
            box = piece.bbox()
            rows.append(f"{box.left * scale:.3f} {box.bottom * scale:.3f} "
                        f"{box.right * scale:.3f} {box.top * scale:.3f}")
    if not rows:
        sys.exit(f"boxes.py: no {name} shapes in {gds}")
    blocks.append(f"{name}\n" + "\n".join(rows))

with open(out, "w") as stream:
    stream.write("# left_um bottom_um right_um top_um, one block a layer\n")
    stream.write("\n\n\n".join(blocks) + "\n")
