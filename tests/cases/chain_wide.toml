# chain fixed at the wide, short size

[chain]
w = 8.105
l = 3.155
