# Small arrays for the tiler's tests, placed from tests/cases/tiler/core.spice with leaves drawn
# like the kit's PCells.

[[cell]]
name = "case_pair"
devices = ["MA", "MB"]
pattern = "centroid"
ring = { kind = "ntap", net = "t" }

[[cell]]
name = "case_chain"
devices = ["RS"]
pattern = "row"
ring = { kind = "ptap", net = "vss" }

[[cell]]
name = "case_rows"
devices = ["MC", "MW"]
pattern = "row"
rows = 2
ring = { kind = "ntap", net = "t" }

[[cell]]
name = "case_rows_swapped"
devices = ["MW", "MC"]
pattern = "row"
rows = 2
ring = { kind = "ntap", net = "t" }

[[cell]]
name = "case_quad"
devices = ["MA", "MB"]
pattern = "quad"
ring = { kind = "ntap", net = "t" }
metal3 = ["a", "b", "g"]
side = "west"

[[cell]]
name = "case_quad_swapped"
devices = ["MB", "MA"]
pattern = "quad"
ring = { kind = "ntap", net = "t" }
metal3 = ["a", "b", "g"]
side = "west"

[[cell]]
name = "case_centre"
devices = ["MD", "ME"]
pattern = "centre"
rows = 3
ring = { kind = "ntap", net = "t" }
wide = ["t"]
