# Intent of a small pair for the netcap tests, in the form the pair generator writes
cell = "pair"
generator = "pair"
kit = "ihp-sg13g2"
grid_um = 0.005

[[group]]
name = "a"
device = "nmos"
gate = "ga"
drain = "da"
source = "s"
units = 2

[[group]]
name = "b"
device = "nmos"
gate = "gb"
drain = "db"
source = "s"
units = 2

[[matched]]
name = "pair"
groups = ["a", "b"]
wiring = true

[[dummy]]
name = "left"
device = "nmos"
net = "vss"
box = [0, -0.18, 1.18, 2.18]

[[dummy]]
name = "right"
device = "nmos"
net = "vss"
box = [8, -0.18, 9.18, 2.18]

[[ring]]
name = "ptap"
tap = "ptap"
net = "vss"
inner = [-0.8, -3, 9.98, 4]
metal_inset = 0.14

[[ring.segment]]
name = "bottom"
box = [-1.58, -3.78, 10.76, -3]

[[ring.segment]]
name = "top"
box = [-1.58, 4, 10.76, 4.78]

[[ring.segment]]
name = "left"
box = [-1.58, -3, -0.8, 4]

[[ring.segment]]
name = "right"
box = [9.98, -3, 10.76, 4]
