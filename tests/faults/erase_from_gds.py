# Deliberate test bug for the faults check: erases one guard-ring segment, or one dummy finger,
# from a built GDS in the copy that signoff or a test makes.
#   erase_from_gds.py GDS INTENT ring RING SEGMENT    every layer inside the segment's box
#   erase_from_gds.py GDS INTENT dummy NAME           Activ and GatPoly inside the dummy's box

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from gumdrop_cells.kit import LAYERS  # noqa: E402
from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent  # noqa: E402

USAGE = "usage: erase_from_gds.py GDS INTENT (ring RING SEGMENT | dummy NAME)"


def fail(message):
    print(f"erase_from_gds: {message}", file=sys.stderr)
    sys.exit(2)


def relative(argument):
    path = Path(argument)
    if path.is_absolute() or ".." in path.parts:
        fail(f"{argument}: only paths inside the working folder are taken")
    if not path.is_file():
        fail(f"{argument}: no such file")
    return path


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


def main(argv):
    if len(argv) < 3 or (argv[2], len(argv)) not in (("ring", 5), ("dummy", 4)):
        fail(USAGE)
    gds, intent_path = relative(argv[0]), relative(argv[1])
    try:
        intent = read_intent(intent_path)
    except LayoutCheckError as error:
        fail(str(error))

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds}: cannot read GDS ({error})")
    if not layout.has_cell(intent.cell):
        fail(f"{gds}: no cell {intent.cell!r}")
    cell = layout.cell(intent.cell)
    cell.flatten(-1, True)

    if argv[2] == "ring":
        ring = one(intent.rings, argv[3], "ring")
        area = one(ring.segments, argv[4], f"segment of ring {ring.name}").box
        layers = layout.layer_indexes()
    else:
        area = one(intent.dummies, argv[3], "dummy").box
        layers = [layout.layer(*LAYERS[name]) for name in ("Activ", "GatPoly")]
    erase(cell, db.DBox(*area).to_itype(layout.dbu), layers)
    layout.write(str(gds))


if __name__ == "__main__":
    main(sys.argv[1:])
