# 10 units a side do not fill whole rows of 4 columns
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 5.75
cs = 8
ca = 2
columns = 4
