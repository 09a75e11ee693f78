nodes = = 20
