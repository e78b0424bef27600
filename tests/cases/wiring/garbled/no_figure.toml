[[budget]]
net = "in"
