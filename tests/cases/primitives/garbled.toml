kit = "ihp-sg13g2"
[bad_cell
generator = "pair"
