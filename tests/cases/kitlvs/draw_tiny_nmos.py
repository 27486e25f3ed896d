# Tiny layout for the kit LVS tests: one SG13_dev nmos (w=2u l=0.5u ng=1) with a contacted gate.
# Run with: klayout -zz -rd out=tiny_nmos.gds -r draw_tiny_nmos.py  (KLAYOUT_PATH set to the kit's klayout folder)
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tiny_nmos")

nmos = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.5u", "ng": 1})
top.insert(pya.CellInstArray(nmos.cell_index(), pya.Trans()))

# gate poly runs on past the top end of the active to a contact
top.shapes(layout.layer(5, 0)).insert(pya.DBox(0.34, 2.0, 0.84, 2.68))
top.shapes(layout.layer(6, 0)).insert(pya.DBox(0.51, 2.34, 0.67, 2.50))
top.shapes(layout.layer(8, 0)).insert(pya.DBox(0.46, 2.29, 0.72, 2.55))

# port labels on Metal1.text
labels = layout.layer(8, 25)
for name, x, y in [("S", 0.15, 1.0), ("D", 1.03, 1.0), ("G", 0.59, 2.42)]:
    top.shapes(labels).insert(pya.DText(name, pya.DTrans(x, y)))

layout.write(out)
