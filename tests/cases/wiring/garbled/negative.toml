[[budget]]
net = "in"
budget_ff = -5.0
