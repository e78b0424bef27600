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
