# A unit off the 0.005 um grid
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 5.752
cs = 8
ca = 2
columns = 5
