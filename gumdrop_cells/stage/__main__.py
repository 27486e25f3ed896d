"""python3 -m gumdrop_cells.stage [--design TABLE] [--out FOLDER] [CELL ...]"""

import argparse
import sys
import textwrap
from pathlib import Path

from gumdrop_cells.stage.design import DesignError, read_design
from gumdrop_cells.stage.schematic import CELLS


def build_parser():
    listing = textwrap.fill(", ".join(CELLS), width=78, initial_indent="  ", subsequent_indent="  ")
    parser = argparse.ArgumentParser(
        prog="python3 -m gumdrop_cells.stage",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Write the CDL schematics of the stage's cells from its design table. Every schematic\n"
                    "is made before any is written, so a missing or garbled entry stops the command with\n"
                    "the entry named and nothing is written.",
        epilog=f"stage cells:\n{listing}")
    parser.add_argument("--design", default="design/residue_stage.toml", metavar="TABLE",
                        help="design table of the stage's sizes (default: %(default)s)")
    parser.add_argument("--out", default="build", metavar="FOLDER",
                        help="folder that receives cells/CELL.cdl (default: %(default)s)")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="stage cells to write (default: every stage cell)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)

    cells = args.cells or list(CELLS)
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        print(f"error: no stage cell {unknown[0]}; the cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2

    # every schematic is made before any is written
    try:
        design = read_design(args.design)
        texts = {name: CELLS[name](design) for name in cells}
    except (DesignError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    folder = Path(args.out) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.cdl").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
