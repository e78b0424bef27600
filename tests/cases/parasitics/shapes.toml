# Small layouts for the parasitic estimate, each a list of rectangles in um with their nets.
# tests/fixtures/parasitics/magic.py extracts each one with Magic, and tests/parasitics.rs holds
# the estimate of every pair to what Magic found. A shape without a net is left unlabelled, as
# Magic names such a node itself; the test gives it the name "unlabelled".

[[case]]
name = "m2_alone"
shapes = [["m2", 0, 0, 10, 0.29, "a"]]

[[case]]
name = "m2_wide"
shapes = [["m2", 0, 0, 10, 2.0, "a"]]

[[case]]
name = "m2_pair_021"
shapes = [["m2", 0, 0, 10, 0.29, "a"], ["m2", 0, 0.5, 10, 0.79, "b"]]

[[case]]
name = "m2_pair_071"
shapes = [["m2", 0, 0, 10, 0.29, "a"], ["m2", 0, 1.0, 10, 1.29, "b"]]

[[case]]
name = "m2_pair_3"
shapes = [["m2", 0, 0, 10, 0.29, "a"], ["m2", 0, 3.29, 10, 3.58, "b"]]

[[case]]
name = "m1_pair"
shapes = [["m1", 0, 0, 10, 0.29, "a"], ["m1", 0, 0.5, 10, 0.79, "b"]]

[[case]]
name = "m3_pair"
shapes = [["m3", 0, 0, 10, 0.29, "a"], ["m3", 0, 0.5, 10, 0.79, "b"]]

[[case]]
name = "m4_pair"
shapes = [["m4", 0, 0, 10, 0.29, "a"], ["m4", 0, 0.5, 10, 0.79, "b"]]

[[case]]
name = "m2_over_m1"
shapes = [["m1", -5, -5, 15, 5, "b"], ["m2", 0, 0, 10, 0.29, "a"]]

[[case]]
name = "m2_beside_m1"
shapes = [["m1", 0, 0.5, 10, 5, "b"], ["m2", 0, 0, 10, 0.29, "a"]]

[[case]]
name = "m3_cross_m2"
shapes = [["m2", 0, 0, 10, 0.29, "b"], ["m3", 4.855, -5, 5.145, 5, "a"]]

[[case]]
name = "m2_over_nwell"
shapes = [["nwell", -5, -5, 15, 5, ""], ["m2", 0, 0, 10, 0.29, "a"]]

[[case]]
name = "poly_alone"
shapes = [["poly", 0, 0, 10, 0.5, "a"]]

[[case]]
name = "poly_pair"
shapes = [["poly", 0, 0, 10, 0.5, "a"], ["poly", 0, 0.8, 10, 1.3, "b"]]

[[case]]
name = "m1_over_poly"
shapes = [["poly", -5, -5, 15, 5, "b"], ["m1", 0, 0, 10, 0.29, "a"]]

[[case]]
name = "m4_over_m2_and_m1"
shapes = [["m1", -5, -5, 15, 5, "c"], ["m2", 0, -1, 10, 1, "b"], ["m4", 0, -0.145, 10, 0.145, "a"]]

[[case]]
name = "m2_short_beside_long"
shapes = [["m2", 2, 0, 6, 0.29, "a"], ["m2", 0, 0.5, 10, 0.79, "b"], ["m2", 0, -0.5, 3, -0.21, "c"]]

# A transistor: its gate over the Activ (fet) counts with poly's area value, while its edges
# towards the source and drain take no fringe. The Metal1 strips have no contacts, so the
# diffusions under them are nodes of their own.
[[case]]
name = "nmos_strips"
shapes = [
    ["diff", 0, 0, 0.635, 2, ""], ["fet", 0.635, 0, 0.765, 2, "g"], ["diff", 0.765, 0, 1.4, 2, ""],
    ["poly", 0.635, -0.18, 0.765, 0, "g"], ["poly", 0.635, 2, 0.765, 2.18, "g"],
    ["m1", 0.15, 0, 0.31, 2, "s"], ["m1", 1.09, 0, 1.25, 2, "d"],
]

[[case]]
name = "nmos_long"
shapes = [
    ["diff", 0, 0, 0.5, 2, ""], ["fet", 0.5, 0, 1.5, 2, "g"], ["diff", 1.5, 0, 2, 2, ""],
    ["poly", 0.5, -0.18, 1.5, 0, "g"], ["poly", 0.5, 2, 1.5, 2.18, "g"],
]
