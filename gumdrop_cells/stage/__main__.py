"""python3 -m gumdrop_cells.stage [--design TABLE] [--out FOLDER] [CELL ...]"""

import argparse
import sys
import textwrap
from pathlib import Path

from gumdrop_cells.stage.design import DesignError, read_design
from gumdrop_cells.stage.probed import BENCH_COPIES
from gumdrop_cells.stage.schematic import BOOSTER_CELLS, CELLS


def build_parser():
    listing = textwrap.fill(", ".join(CELLS), width=78, initial_indent="  ", subsequent_indent="  ")
    parser = argparse.ArgumentParser(
        prog="python3 -m gumdrop_cells.stage",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Write the CDL schematics of the stage's cells from its design table. Every schematic\n"
                    "is made before any is written, so a missing or garbled entry stops the command with\n"
                    "the entry named and nothing is written. A boosted design also gets\n"
                    "FOLDER/benches/ota_fc_probed.cdl, the copy of ota_fc that the booster bench opens;\n"
                    "a plain one (ota.boosted = false) gets no booster cells.",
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
        if not args.cells and not design.boosted:
            cells = [name for name in cells if name not in BOOSTER_CELLS]
        texts = {name: CELLS[name](design) for name in cells}
        copies = {name: write(design) for name, write in BENCH_COPIES.items()} if design.boosted else {}
    except (DesignError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    folder = Path(args.out) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.cdl").write_text(text)
    # schematic-only copies for benches, never cells; a plain design removes a boosted one's
    benches = Path(args.out) / "benches"
    for name in BENCH_COPIES:
        if name not in copies:
            (benches / name).unlink(missing_ok=True)
    if copies:
        benches.mkdir(parents=True, exist_ok=True)
    for name, text in copies.items():
        (benches / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
