# Deliberate test bug for the faults check: erases part of a guard ring, or one dummy finger or capacitor unit,
# from a built GDS in the copy that signoff or a test makes.
#   erase_from_gds.py GDS INTENT ring RING SEGMENT       every layer inside the segment's box
#   erase_from_gds.py GDS INTENT dummy NAME              Activ and GatPoly inside the dummy's box, or MIM and
#                                                        Vmim for a capacitor dummy
#   erase_from_gds.py GDS INTENT metal RING SEGMENT      Metal1, its pins and labels inside the segment's box
#   erase_from_gds.py GDS INTENT cut RING SEGMENT X Y    Metal1 and its pins, 0.1 um along the segment
#                                                        and across its box, centred on X, Y (um)
#   erase_from_gds.py GDS INTENT contacts RING SEGMENT   Cont inside the segment's box

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from gumdrop_cells.kit import LAYERS  # noqa: E402
from gds_arguments import fail, intent_of, layout_of, number, relative  # noqa: E402

USAGE = (
    "usage: erase_from_gds.py GDS INTENT (ring RING SEGMENT | dummy NAME | metal RING SEGMENT"
    " | cut RING SEGMENT X Y | contacts RING SEGMENT)"
)
ARGUMENT_COUNTS = {"ring": 5, "dummy": 4, "metal": 5, "cut": 7, "contacts": 5}
DUMMY_LAYERS = {"cmim": ("MIM", "Vmim")}
CUT_UM = 0.1


def one(items, name, what):
    found = [item for item in items if item.name == name]
    if not found:
        fail(f"no {what} {name!r}")
    return found[0]


def erase(cell, box, layers):
    for layer in layers:
        shapes = cell.shapes(layer)
        kept = db.Region(shapes) - db.Region(box)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            if not box.contains(text.position()):
                shapes.insert(text)


def cut_across(segment, x, y):
    """A strip CUT_UM long along the segment and as wide as its box, centred on x, y where it fits."""
    x1, y1, x2, y2 = segment
    if not (x1 <= x <= x2 and y1 <= y <= y2):
        fail(f"point {x:g}, {y:g} is outside the segment's box {list(segment)}")
    vertical = y2 - y1 > x2 - x1
    low, high, along = (y1, y2, y) if vertical else (x1, x2, x)
    start = min(max(along - CUT_UM / 2, low), high - CUT_UM)
    if vertical:
        return (x1, start, x2, start + CUT_UM)
    return (start, y1, start + CUT_UM, y2)


def main(argv):
    if len(argv) < 3 or ARGUMENT_COUNTS.get(argv[2]) != len(argv):
        fail(USAGE)
    gds, intent_path = relative(argv[0]), relative(argv[1])
    intent = intent_of(intent_path)
    layout, cell = layout_of(gds, intent.cell)
    cell.flatten(-1, True)

    if argv[2] == "dummy":
        dummy = one(intent.dummies, argv[3], "dummy")
        area = dummy.box
        layers = [layout.layer(*LAYERS[name]) for name in DUMMY_LAYERS.get(dummy.device, ("Activ", "GatPoly"))]
    else:
        ring = one(intent.rings, argv[3], "ring")
        area = one(ring.segments, argv[4], f"segment of ring {ring.name}").box
        metal = LAYERS["Metal1"][0]
        if argv[2] == "ring":
            layers = layout.layer_indexes()
        elif argv[2] == "metal":
            layers = [index for index in layout.layer_indexes() if layout.get_info(index).layer == metal]
        elif argv[2] == "cut":
            area = cut_across(area, number(argv[5]), number(argv[6]))
            layers = [layout.layer(*LAYERS[name]) for name in ("Metal1", "Metal1.pin")]
        else:
            layers = [layout.layer(*LAYERS["Cont"])]
    erase(cell, db.DBox(*area).to_itype(layout.dbu), layers)
    layout.write(str(gds))


if __name__ == "__main__":
    main(sys.argv[1:])
