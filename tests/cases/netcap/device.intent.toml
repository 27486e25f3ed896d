# Intent of one ringed device for the netcap tests: it has no matched set
cell = "pair"
generator = "ringed_device"
kit = "ihp-sg13g2"
grid_um = 0.005

[[group]]
name = "a"
device = "nmos"
gate = "ga"
drain = "da"
source = "s"
units = 1

[[ring]]
name = "ptap"
tap = "ptap"
net = "vss"
inner = [-0.8, -3, 2, 4]
metal_inset = 0.14

[[ring.segment]]
name = "bottom"
box = [-1.58, -3.78, 2.78, -3]

[[ring.segment]]
name = "top"
box = [-1.58, 4, 2.78, 4.78]

[[ring.segment]]
name = "left"
box = [-1.58, -3, -0.8, 4]

[[ring.segment]]
name = "right"
box = [2, -3, 2.78, 4]
