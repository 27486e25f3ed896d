kit = "ihp-sg13g2"

[bad_mirror]
generator = "mirror_cascode"
device = "nmos"
w = 2.0
l = 1.0
wc = 2.0
lc = 0.5
ratios = [1, 3, 3]
unit_fingers = 1
