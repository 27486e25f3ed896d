# A key that the generator does not know
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 5.75
cs = 8
ca = 2
columns = 5
pitch = 8.0
