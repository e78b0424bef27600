[[budget]]
net = "in"
budget_ff = 5.0

[[budget]]
net = "in"
budget_ff = 6.0
