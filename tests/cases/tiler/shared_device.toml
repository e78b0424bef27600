[[cell]]
name = "case_one"
devices = ["MA"]
pattern = "row"
ring = { kind = "ptap", net = "vss" }

[[cell]]
name = "case_two"
devices = ["MB", "MA"]
pattern = "row"
ring = { kind = "ptap", net = "vss" }
