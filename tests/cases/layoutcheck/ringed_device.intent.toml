# Intent case for tests/test_layoutcheck.py: one nmos in a ptap ring, in the layout of the ringed_device generator
cell = "ring_case"
generator = "ringed_device"
kit = "ihp-sg13g2"
grid_um = 0.005

[[group]]
name = "a"
device = "nmos"
gate = "g"
drain = "d"
source = "s"
units = 1

[[ring]]
name = "ptap"
tap = "ptap"
net = "vss"
inner = [-0.8, -2.85, 1.98, 4.05]
metal_inset = 0.14

[[ring.segment]]
name = "bottom"
box = [-1.58, -3.63, 2.76, -2.85]

[[ring.segment]]
name = "top"
box = [-1.58, 4.05, 2.76, 4.83]

[[ring.segment]]
name = "left"
box = [-1.58, -2.85, -0.8, 4.05]

[[ring.segment]]
name = "right"
box = [1.98, -2.85, 2.76, 4.05]
