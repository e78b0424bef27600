import json
import os
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
MOS_PCELLS = ("nmos", "pmos")

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
POLYRES = (128, 0)
METAL5 = (67, 0)
MIM = (36, 0)
TOPMETAL1 = (126, 0)


def setting(name, default):
    value = globals().get(name)
    return value if value else default


def fail(message):
    sys.stderr.write(f"leaves.py: {message}\n")
    sys.exit(1)


def microns(box):
    return [round(value * 0.001, 3) for value in (box.left, box.bottom, box.right, box.top)]


def read_requests(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except ValueError as error:
        fail(f"{path}: not valid JSON ({error})")

    leaves = data.get("leaves") if isinstance(data, dict) else None
    if not isinstance(leaves, list):
        fail(f"{path}: expected an object with a \"leaves\" list")
    names = set()
    for index, leaf in enumerate(leaves):
        if not isinstance(leaf, dict) or not isinstance(leaf.get("name"), str) or not isinstance(leaf.get("pcell"), str):
            fail(f"{path}: leaf {index} needs a string name and pcell")
        params = leaf.get("params", {})
        if not isinstance(params, dict) or not all(isinstance(value, str) for value in params.values()):
            fail(f"{path}: leaf {leaf['name']} needs params as an object of strings")
        if leaf["name"] in names:
            fail(f"{path}: leaf {leaf['name']} is listed twice")
        names.add(leaf["name"])
    return leaves


# STATIC LEAF CELLS

def make_static(layout, proxy, name):
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    cell.name = name

    # None of the PCells used here draws subcells, and a leaf that did would keep library references.
    if cell.child_cells():
        fail(f"leaf {name} holds subcells, which leaves.py does not copy")
    return cell


# TERMINAL SHAPES

def region(layout, cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def boxes(shapes, key):
    return sorted((polygon.bbox() for polygon in shapes.each()), key=key)


def mos_pins(layout, cell, name):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        fail(f"{leaves_path}: leaf {name} has no Activ")
    strips = boxes(region(layout, cell, METAL1).interacting(activ), lambda box: (box.left, box.bottom))
    fingers = boxes(region(layout, cell, GATPOLY).interacting(activ), lambda box: (box.left, box.bottom))
    if len(strips) < 2 or not fingers:
        fail(f"{leaves_path}: leaf {name} has {len(strips)} Metal1 strips and {len(fingers)} gates over Activ")

    # The PCell marks only the leftmost strip as S and the next as D. Later strips alternate because neighbouring fingers share them.
    return activ.bbox(), {
        "s": [microns(box) for box in strips[0::2]],
        "d": [microns(box) for box in strips[1::2]],
        "g": [microns(box) for box in fingers],
    }


def rppd_pins(layout, cell, name):
    body = region(layout, cell, POLYRES)
    if body.is_empty():
        fail(f"{leaves_path}: leaf {name} has no PolyRes")
    heads = boxes(region(layout, cell, METAL1), lambda box: (box.bottom, box.left))
    if len(heads) != 2:
        fail(f"{leaves_path}: leaf {name} has {len(heads)} Metal1 heads, expected 2")

    # The lower head carries the PLUS pin of the PCell.
    return body.bbox(), {"1": [microns(heads[0])], "2": [microns(heads[1])]}


def cmim_pins(layout, cell, name):
    body = region(layout, cell, MIM)
    top = region(layout, cell, TOPMETAL1)
    bottom = region(layout, cell, METAL5)
    if body.is_empty() or top.count() != 1 or bottom.count() != 1:
        fail(f"{leaves_path}: leaf {name} needs one MIM, one TopMetal1 and one Metal5 plate")

    # Terminal 1 is the top plate, PLUS of the PCell, and 2 the bottom plate.
    return body.bbox(), {"1": [microns(top.bbox())], "2": [microns(bottom.bbox())]}


# MAIN

leaves_path = setting("leaves", "build/layout/leaves.json")
gds_path = setting("gds", "build/layout/leaves.gds")
pins_path = setting("pins", "build/layout/leaves.pins.json")

requests = read_requests(leaves_path)

library = pya.Library.library_by_name(LIBRARY)
if library is None:
    fail(f"PCell library {LIBRARY} is not loaded (is KLAYOUT_PATH set to the kit's klayout folder?)")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = TECHNOLOGY

pins = {}
for leaf in requests:
    name = leaf["name"]
    pcell = leaf["pcell"]
    if library.layout().pcell_declaration(pcell) is None:
        fail(f"{leaves_path}: leaf {name} asks for unknown pcell {pcell}")
    if pcell not in MOS_PCELLS + ("rppd", "cmim"):
        fail(f"{leaves_path}: no terminal rules for pcell {pcell} (leaf {name})")

    params = dict(leaf.get("params", {}))
    if pcell == "rppd":
        if params.setdefault("b", "0") != "0":
            fail(f"{leaves_path}: leaf {name} asks for bends, and only a straight rppd segment is supported")
        params["NumberOfSegments"] = 1

    proxy = layout.create_cell(pcell, LIBRARY, params)
    if proxy is None or proxy.bbox().empty():
        fail(f"{leaves_path}: pcell {pcell} drew nothing for leaf {name}")
    if layout.cell(name) is not None:
        fail(f"{leaves_path}: leaf name {name} clashes with a cell already in the layout")
    cell = make_static(layout, proxy, name)
    layout.delete_cell(proxy.cell_index())

    if pcell in MOS_PCELLS:
        body, terminals = mos_pins(layout, cell, name)
    elif pcell == "cmim":
        body, terminals = cmim_pins(layout, cell, name)
    else:
        body, terminals = rppd_pins(layout, cell, name)
    pins[name] = {"bbox": microns(cell.bbox()), "body": microns(body), "terminals": terminals}

layout.cleanup()

# OUTPUT

for path in (gds_path, pins_path):
    if os.path.dirname(path):
        os.makedirs(os.path.dirname(path), exist_ok=True)

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
layout.write(gds_path, options)

with open(pins_path, "w") as handle:
    entries = [f" {json.dumps(name)}: {json.dumps(entry)}" for name, entry in pins.items()]
    handle.write("{\n" + ",\n".join(entries) + "\n}\n")

print(f"leaves.py: {len(pins)} leaves written to {gds_path} and {pins_path}")
