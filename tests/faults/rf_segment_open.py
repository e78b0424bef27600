# Deliberate test bug: removes the top-level Metal1 on the upper head of RF's first segment in
# the built tia_core layout (the stub to its strap, or the link to the next segment), which
# leaves that end of RF open.
import re
import sys
import klayout.db as db

PATH = "build/gds/tia_core.gds"
NETLIST = "build/netlist/tia_core.spice"
METAL1 = (8, 0)


def token(text):
    value = f"{float(text):.3f}".rstrip("0").rstrip(".")
    return value.replace(".", "p")


# RF's segments are the only rppd leaves of their size, dummies included.
line = next((line for line in open(NETLIST) if line.startswith("XRF_1 ")), None)
if line is None:
    sys.exit(f"{NETLIST}: no XRF_1")
size = re.search(r" w=([0-9.]+)u l=([0-9.]+)u", line)
if size is None:
    sys.exit(f"{NETLIST}: no w and l on {line.strip()}")
leaf = f"morgm_rppd_w{token(size.group(1))}_l{token(size.group(2))}"

layout = db.Layout()
layout.read(PATH)
top = layout.cell("tia_core")
if top is None:
    sys.exit(f"{PATH}: no cell tia_core")

# The row holds a dummy at each end, so the first segment is the second from the left.
segments = sorted((inst.bbox() for inst in top.each_inst() if inst.cell.name == leaf), key=lambda box: box.left)
if len(segments) < 3:
    sys.exit(f"{PATH}: {len(segments)} leaves {leaf}, expected a segment between two dummies")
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
