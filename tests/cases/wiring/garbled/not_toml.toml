[[budget]
net = "in"
