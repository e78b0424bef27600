[[cell]]
name = "arr_a"
devices = ["M1"]
pattern = "row"
ring = { kind = "ptap", net = "vss" }

[[cell]]
name = "arr_b"
devices = ["RD1"]
pattern = "row"
ring = { kind = "ptap", net = "vss" }

[[cell]]
name = "arr_c"
devices = ["RD2"]
pattern = "row"
ring = { kind = "ptap", net = "vss" }
