# Deliberate test bug for the faults check: erases one guard-ring segment from a built GDS.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent  # noqa: E402


def fail(message):
    print(f"delete_ring_segment: {message}", file=sys.stderr)
    sys.exit(2)


def relative(argument):
    path = Path(argument)
    if path.is_absolute() or ".." in path.parts:
        fail(f"{argument}: only paths inside the working folder are taken")
    if not path.is_file():
        fail(f"{argument}: no such file")
    return path


def erase(layout, cell, box, layers):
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
    if len(argv) != 4:
        fail("usage: delete_ring_segment.py GDS INTENT RING SEGMENT")
    gds, intent_path = relative(argv[0]), relative(argv[1])
    ring_name, segment_name = argv[2], argv[3]
    try:
        intent = read_intent(intent_path)
    except LayoutCheckError as error:
        fail(str(error))

    rings = [ring for ring in intent.rings if ring.name == ring_name]
    if not rings:
        fail(f"{intent_path}: no ring {ring_name!r}")
    segments = [segment for segment in rings[0].segments if segment.name == segment_name]
    if not segments:
        fail(f"{intent_path}: ring {ring_name!r} has no segment {segment_name!r}")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds}: cannot read GDS ({error})")
    if not layout.has_cell(intent.cell):
        fail(f"{gds}: no cell {intent.cell!r}")
    cell = layout.cell(intent.cell)
    cell.flatten(-1, True)

    box = db.DBox(*segments[0].box).to_itype(layout.dbu)
    erase(layout, cell, box, layout.layer_indexes())
    layout.write(str(gds))


if __name__ == "__main__":
    main(sys.argv[1:])
