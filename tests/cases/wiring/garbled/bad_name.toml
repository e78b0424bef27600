[[budget]]
net = "in x"
budget_ff = 5.0
