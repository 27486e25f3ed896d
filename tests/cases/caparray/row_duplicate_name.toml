# Two caps of one name
kit = "ihp-sg13g2"

[cap_cmfb]
generator = "cap_row"
unit = 4.0
caps = [
    {name = "crp", top = "crpt", bottom = "crpb"},
    {name = "crp", top = "cmfb", bottom = "ccp"},
]
