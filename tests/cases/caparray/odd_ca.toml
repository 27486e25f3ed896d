# Ca of 3 units a side cannot pair about the centre
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 5.75
cs = 8
ca = 3
columns = 5
