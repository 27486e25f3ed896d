# Argument and file handling shared by the GDS scripts of this folder; it changes no layout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent  # noqa: E402


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(2)


def relative(argument):
    path = Path(argument)
    if path.is_absolute() or ".." in path.parts:
        fail(f"{argument}: only paths inside the working folder are taken")
    if not path.is_file():
        fail(f"{argument}: no such file")
    return path


def number(argument):
    try:
        return float(argument)
    except ValueError:
        fail(f"{argument!r} is not a number (um)")


def intent_of(path):
    try:
        return read_intent(path)
    except LayoutCheckError as error:
        fail(str(error))


def layout_of(gds, cell_name):
    """The GDS's layout and its cell named cell_name"""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds}: cannot read GDS ({error})")
    if not layout.has_cell(cell_name):
        fail(f"{gds}: no cell {cell_name!r}")
    return layout, layout.cell(cell_name)
