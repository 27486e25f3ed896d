# Deliberate test bug for the faults check: erases one dummy finger (Activ and GatPoly) from a built GDS.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from gumdrop_cells.kit import LAYERS  # noqa: E402
from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent  # noqa: E402


def fail(message):
    print(f"delete_dummy: {message}", file=sys.stderr)
    sys.exit(2)


def relative(argument):
    path = Path(argument)
    if path.is_absolute() or ".." in path.parts:
        fail(f"{argument}: only paths inside the working folder are taken")
    if not path.is_file():
        fail(f"{argument}: no such file")
    return path


def main(argv):
    if len(argv) != 3:
        fail("usage: delete_dummy.py GDS INTENT NAME")
    gds, intent_path = relative(argv[0]), relative(argv[1])
    name = argv[2]
    try:
        intent = read_intent(intent_path)
    except LayoutCheckError as error:
        fail(str(error))

    dummies = [dummy for dummy in intent.dummies if dummy.name == name]
    if not dummies:
        fail(f"{intent_path}: no dummy {name!r}")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds}: cannot read GDS ({error})")
    if not layout.has_cell(intent.cell):
        fail(f"{gds}: no cell {intent.cell!r}")
    cell = layout.cell(intent.cell)
    cell.flatten(-1, True)

    box = db.Region(db.DBox(*dummies[0].box).to_itype(layout.dbu))
    for layer_name in ("Activ", "GatPoly"):
        shapes = cell.shapes(layout.layer(*LAYERS[layer_name]))
        kept = db.Region(shapes) - box
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(gds))


if __name__ == "__main__":
    main(sys.argv[1:])
