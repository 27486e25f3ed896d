# Intent of a small pair for the netcap tests, in the form the pair generator writes
cell = "pair"
generator = "pair"
kit = "ihp-sg13g2"
grid_um = 0.005

[[group]]
name = "a"
device = "nmos"
gate = "ga"
diffusion = ["da", "s"]
units = 2

[[group]]
name = "b"
device = "nmos"
gate = "gb"
diffusion = ["db", "s"]
units = 2

[[matched]]
name = "pair"
groups = ["a", "b"]
