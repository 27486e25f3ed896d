# 10 units a side in rows of 10 give one row a side, which side n cannot sit inside
kit = "ihp-sg13g2"

[cap_array]
generator = "cap_array"
unit = 5.75
cs = 8
ca = 2
columns = 10
