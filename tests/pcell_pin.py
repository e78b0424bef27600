import json
import sys

import pya

PARAMS = {"w": "2u", "l": "0.13u", "ng": "1"}
TOLERANCE = 1  # nm


def setting(name, default):
    value = globals().get(name)
    return value if value else default


def fail(message):
    sys.stderr.write(f"pcell_pin.py: {message}\n")
    sys.exit(1)


def nanometres(rect):
    return [round(value * 1000) for value in rect]


def show(rect):
    return "[" + ", ".join(f"{value * 0.001:.3f}" for value in rect) + "]"


pins_path = setting("pins", "build/layout/leaves.pins.json")
leaf = setting("leaf", "morgm_nmos_w2_l0p13_ng1")

# PCELL PINS

if pya.Library.library_by_name("SG13_dev") is None:
    fail("PCell library SG13_dev is not loaded (is KLAYOUT_PATH set to the kit's klayout folder?)")

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("nmos", "SG13_dev", PARAMS)
if cell is None or cell.bbox().empty():
    fail("nmos PCell drew nothing")

shapes = pya.Region(cell.begin_shapes_rec(layout.layer(8, 2))).merged()
source = "Metal1 pin (8/2)"
if shapes.is_empty():
    fail("nmos PCell draws no Metal1 pin shapes (8/2)")

# The PCell draws its S pin first, on the leftmost strip, and D on the next one.
strips = sorted((polygon.bbox() for polygon in shapes.each()), key=lambda box: box.left)
if len(strips) < 2:
    fail(f"nmos PCell has {len(strips)} shapes on {source}, expected 2")
expected = {"s": strips[0], "d": strips[1]}

# LEAF TERMINALS

try:
    with open(pins_path) as handle:
        pins = json.load(handle)
except OSError as error:
    fail(f"{pins_path}: {error.strerror}")
except ValueError as error:
    fail(f"{pins_path}: not valid JSON ({error})")

terminals = pins.get(leaf, {}).get("terminals") if isinstance(pins, dict) else None
if not isinstance(terminals, dict):
    fail(f"{pins_path}: no terminals for leaf {leaf}")

# COMPARE

errors = []
for name, box in expected.items():
    rects = terminals.get(name)
    if not rects:
        errors.append(f"terminal {name} is missing")
        continue
    want = [box.left, box.bottom, box.right, box.top]
    got = nanometres(rects[0])
    offset = max(abs(a - b) for a, b in zip(want, got))
    if offset > TOLERANCE:
        errors.append(f"terminal {name} {show(got)} differs from the PCell pin {show(want)} by {offset} nm")
    else:
        print(f"pcell_pin.py: {leaf} {name} {show(got)} matches the PCell pin on {source}")

if errors:
    for error in errors:
        sys.stderr.write(f"pcell_pin.py: {pins_path}: {leaf}: {error}\n")
    sys.exit(1)
