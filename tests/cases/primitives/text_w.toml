kit = "ihp-sg13g2"

[bad_cell]
generator = "pair"
device = "nmos"
w = "wide"
l = 0.5
fingers = 2
