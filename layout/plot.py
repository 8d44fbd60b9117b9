import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

GDS, PNG = sys.argv[1], sys.argv[2]

# drawn layers, bottom up: color, opacity
STYLE = [
    ((64, 20), "#c8c0a0", 0.5),
    ((65, 20), "#3a9a3a", 0.8),
    ((65, 44), "#2a6a9a", 0.8),
    ((66, 20), "#c03030", 0.8),
    ((67, 20), "#a060c0", 0.5),
    ((68, 20), "#4060d0", 0.4),
    ((69, 20), "#d070a0", 0.5),
    ((70, 20), "#30b0b0", 0.4),
    ((89, 44), "#e0a020", 0.35),
    ((71, 20), "#607080", 0.45),
]

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
box = top.dbbox()
figure, axes = plt.subplots(figsize=(3.6, 3.6 * box.height() / box.width()), dpi=170)
for (layer, datatype), color, alpha in STYLE:
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    region = db.Region(top.begin_shapes_rec(index)).merged()
    polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()] for poly in region.each()]
    axes.add_collection(PolyCollection(polygons, facecolors=color, edgecolors="none", alpha=alpha))
axes.set_xlim(box.left, box.right)
axes.set_ylim(box.bottom, box.top)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title(top.name, fontsize=9)
axes.tick_params(labelsize=7)
figure.tight_layout()
figure.savefig(PNG)
