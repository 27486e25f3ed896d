# Intent of a small 1:2 mirror for the netcap tests
cell = "mirror"
kit = "ihp-sg13g2"

[[group]]
name = "a"
device = "nmos"
gate = "g"
diffusion = ["da", "s"]
units = 1

[[group]]
name = "b"
device = "nmos"
gate = "g"
diffusion = ["db", "s"]
units = 2

[[matched]]
name = "mirror"
groups = ["a", "b"]
