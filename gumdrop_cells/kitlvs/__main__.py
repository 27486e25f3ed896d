import argparse
import sys
import traceback
from pathlib import Path

from gumdrop_cells.kitlvs.deck import run_deck
from gumdrop_cells.kitlvs.report import ERROR, Verdict


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gumdrop_cells.kitlvs",
        description="Run the kit's KLayout LVS deck (deep mode) on one cell and print its verdict.",
    )
    parser.add_argument("--gds", required=True, help="layout, for example build/gds/CELL.gds")
    parser.add_argument("--netlist", required=True, help="CDL netlist, for example cells/CELL.cdl")
    parser.add_argument("--cell", required=True, help="top cell to compare")
    parser.add_argument("--run-dir", help="folder for the deck's outputs (default build/kitlvs/CELL)")
    args = parser.parse_args(argv)

    run_dir = Path(args.run_dir) if args.run_dir else Path("build") / "kitlvs" / args.cell

    # a crash is reported as an error line, never as a pass
    try:
        verdict = run_deck(args.gds, args.netlist, args.cell, run_dir)
    except Exception as error:
        traceback.print_exc()
        verdict = Verdict(ERROR, f"internal error: {error}")

    print(verdict.line(args.cell))
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    sys.exit(main())
