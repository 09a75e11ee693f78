# chain fixed at the near-square size

[chain]
w = 4.36
l = 4.36
