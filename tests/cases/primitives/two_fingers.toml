kit = "ihp-sg13g2"

[bad_cell]
generator = "pair"
device = "nmos"
w = 2.0
l = 0.5
fingers = 2
