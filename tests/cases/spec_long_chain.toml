nodes = 25
alpha = 6.0
