budget = []
