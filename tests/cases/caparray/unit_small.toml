# A unit below the kit's least MIM width of 1.14 um
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 1.10
cs = 8
ca = 2
columns = 5
