ib = -100e-9
