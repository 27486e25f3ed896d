# Deliberate test bug for the faults check: removes one Metal2 shield line, with the Via1 cuts that
# tie it to the ring, from a built GDS in the copy that signoff or a test makes.
#   remove_shield.py GDS CELL Y      the shield line whose centre lies at Y (um)
# A shield line is a Metal2 rectangle that runs the whole width of the cell's Metal2.

import sys

from gds_arguments import fail, layout_of, number, relative

from gumdrop_cells.kit import LAYERS

USAGE = "usage: remove_shield.py GDS CELL Y"


def main(argv):
    if len(argv) != 3:
        fail(USAGE)
    gds, name, y = relative(argv[0]), argv[1], number(argv[2])
    layout, cell = layout_of(gds, name)
    cell.flatten(-1, True)

    metal2 = cell.shapes(layout.layer(*LAYERS["Metal2"]))
    boxes = [shape for shape in metal2.each() if shape.is_box() or shape.is_polygon() and shape.polygon.is_box()]
    widest = max((shape.bbox().width() for shape in boxes), default=0)
    centre = round(y / layout.dbu)
    found = [shape for shape in boxes if shape.bbox().width() == widest and shape.bbox().center().y == centre]
    if len(found) != 1:
        fail(f"{len(found)} shield lines at y = {y:g} um in {name}; one was expected")
    line = found[0].bbox()
    metal2.erase(found[0])
    vias = cell.shapes(layout.layer(*LAYERS["Via1"]))
    for via in [shape for shape in vias.each() if shape.bbox().inside(line)]:
        vias.erase(via)
    layout.write(str(gds))


if __name__ == "__main__":
    main(sys.argv[1:])
