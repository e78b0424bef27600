[[budget]]
net = "in"
budget_ff = 5.0

[[budget]]
net = "x"
budget_ff = 8.0
