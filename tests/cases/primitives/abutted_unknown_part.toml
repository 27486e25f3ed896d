kit = "ihp-sg13g2"

[ring]
generator = "ringed_device"
device = "nmos"
w = 2.0
l = 0.5

[row]
generator = "abutted"
row = [{cell = "ring"}, {cell = "spiral"}]
