# Deliberate test bug: removes the top-level Metal1 on the upper head of RF's first segment in
# the built tia_feedback layout (the stub to its strap, or the link to the next segment), which
# leaves that end of RF open.
import sys
import klayout.db as db

PATH = "build/gds/tia_feedback.gds"
METAL1 = (8, 0)

layout = db.Layout()
layout.read(PATH)
top = layout.cell("tia_feedback")
if top is None:
    sys.exit(f"{PATH}: no cell tia_feedback")

# The row holds a dummy at each end, so the first segment is the second from the left.
segments = sorted((inst.bbox() for inst in top.each_inst() if "rppd" in inst.cell.name), key=lambda box: box.left)
if len(segments) < 3:
    sys.exit(f"{PATH}: {len(segments)} rppd leaves, expected a segment between two dummies")
first = segments[1]
upper = db.Box(first.left, first.center().y, first.right, first.top)

metal = layout.layer(*METAL1)
doomed = [shape for shape in top.shapes(metal).each() if shape.bbox().overlaps(upper)]
if not doomed:
    sys.exit(f"{PATH}: no Metal1 on the upper head of RF's first segment")
for shape in doomed:
    print(f"{PATH}: removed Metal1 at {shape.bbox().to_s()}")
    top.shapes(metal).erase(shape)
layout.write(PATH)
