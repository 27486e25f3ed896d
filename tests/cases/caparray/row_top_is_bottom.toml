# A cap with both plates on one net
kit = "ihp-sg13g2"

[cap_cmfb]
generator = "cap_row"
unit = 4.0
caps = [
    {name = "crp", top = "crpt", bottom = "crpb"},
    {name = "ccp", top = "ccp", bottom = "ccp"},
]
