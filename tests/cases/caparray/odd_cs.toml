# Cs of 7 units a side cannot pair about the centre
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 5.75
cs = 7
ca = 2
columns = 5
