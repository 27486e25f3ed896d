# A unit below the kit's least MIM width of 1.14 um
kit = "ihp-sg13g2"

[cap_cmfb]
generator = "cap_row"
unit = 1.10
caps = [
    {name = "crp", top = "crpt", bottom = "crpb"},
    {name = "ccp", top = "cmfb", bottom = "ccp"},
]
