# Prints each diffusion of a transistor leaf, the Activ less the gate poly, as
# "diffusion X0 X1 AREA PERIMETER" in um, from the left. Run with -rd gds=FILE -rd cell=NAME.
import sys

import pya

layout = pya.Layout()
layout.read(gds)
cell = layout.cell(cell)
if cell is None:
    sys.stderr.write("diffusion.py: no such cell\n")
    sys.exit(1)
unit = layout.dbu


def region(layer, datatype):
    return pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


diffusions = sorted((region(1, 0) - region(5, 0)).each(), key=lambda polygon: polygon.bbox().left)
for polygon in diffusions:
    box = polygon.bbox()
    print(f"diffusion {box.left * unit:.3f} {box.right * unit:.3f} {polygon.area() * unit * unit:.4f} {polygon.perimeter() * unit:.4f}")
