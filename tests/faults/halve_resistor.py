# Deliberate test bug: halves one resistor of the built tia_core netlist (RF or RD2, named on
# the command line) by doubling the width of each of its segments, as a netlist written with
# the wrong segment width would be.
import re
import sys

PATH = "build/netlist/tia_core.spice"

if len(sys.argv) != 2:
    sys.exit("usage: halve_resistor.py RF|RD2")
prefix = f"X{sys.argv[1]}_"
lines = open(PATH).read().split("\n")
count = 0
for index, line in enumerate(lines):
    if not line.startswith(prefix):
        continue
    match = re.search(r" w=([0-9.]+)u ", line)
    if match is None:
        sys.exit(f"{PATH}:{index + 1}: no width on {line}")
    width = float(match.group(1))
    lines[index] = line.replace(match.group(0), f" w={2 * width:g}u ")
    count += 1
if count == 0:
    sys.exit(f"{PATH}: no {sys.argv[1]} segment")
open(PATH, "w").write("\n".join(lines))
print(f"{PATH}: {count} {sys.argv[1]} segments at twice their width")
