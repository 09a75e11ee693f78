nodes = 5

[chain]
w = 1.0
l = 2.0
