# Small arrays for the tiler's tests, with leaves drawn like the kit's PCells.

[[cell]]
name = "case_pair"
ports = ["a", "b", "g", "t"]
pattern = "ABBA/BAAB"
ring = { kind = "ntap", net = "t" }

[[cell.device]]
name = "MA"
model = "sg13_lv_pmos"
nets = ["a", "g", "t", "t"]
units = 4
w = 2.0
l = 0.13
ng = 1

[[cell.device]]
name = "MB"
model = "sg13_lv_pmos"
nets = ["b", "g", "t", "t"]
units = 4
w = 2.0
l = 0.13
ng = 1

[[cell]]
name = "case_chain"
ports = ["p", "n", "vss"]
pattern = "AAAA"
ring = { kind = "ptap", net = "vss" }

[[cell.device]]
name = "RS"
model = "rppd"
nets = ["p", "n", "vss"]
units = 4
resistance = 896.6
w = 1.0
