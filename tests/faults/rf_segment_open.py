# Deliberate test bug: removes the first Metal1 link between two RF segments
# from the built tia_feedback layout, which opens the series chain.
import sys
import klayout.db as db

PATH = "build/gds/tia_feedback.gds"
METAL1 = (8, 0)

layout = db.Layout()
layout.read(PATH)
top = layout.cell("tia_feedback")
if top is None:
    sys.exit(f"{PATH}: no cell tia_feedback")
segments = [inst.bbox() for inst in top.each_inst() if "rppd" in inst.cell.name]
metal = layout.layer(*METAL1)

# A link is top-level Metal1 that lies on two segments at once.
for shape in top.shapes(metal).each():
    box = shape.bbox()
    if sum(1 for segment in segments if segment.overlaps(box)) == 2:
        top.shapes(metal).erase(shape)
        layout.write(PATH)
        print(f"{PATH}: removed the Metal1 link at {box.to_s()}")
        sys.exit(0)
sys.exit(f"{PATH}: no Metal1 link between two segments was found")
