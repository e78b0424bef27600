# Each merged NWell of a GDS cell with its hierarchy flattened, as KLayout measures it.
import sys

import klayout.db as db

NWELL = (31, 0)

if len(sys.argv) != 3:
    sys.exit("usage: well_measure.py GDS CELL")
path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    sys.exit(f"{path}: {error}")
cell = layout.cell(name)
if cell is None:
    sys.exit(f"{path}: no cell {name}")
layer = layout.find_layer(*NWELL)
if layer is None:
    sys.exit(f"{path}: no NWell layer")
region = db.Region(cell.begin_shapes_rec(layer)).merged()
if region.is_empty():
    sys.exit(f"{path}: {name} has no NWell")
scale = layout.dbu
for polygon in region.each():
    print(f"well area_um2 = {polygon.area() * scale * scale:.6f} perimeter_um = {polygon.perimeter() * scale:.6f}")
