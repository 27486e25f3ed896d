"""python3 -m gumdrop_cells.primitives [--library TABLE] [--out FOLDER] [CELL ...]"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from gumdrop_cells.kit import KitError, klayout_path
from gumdrop_cells.primitives.params import GENERATORS, ParameterError, read_library

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = "design/library.toml"
TIMEOUT_S = 600


def views(entry):
    # an assembly has no intent file, because the layout check judges primitives only
    return (".gds", ".cdl") if entry["generator"] == "abutted" else (".gds", ".cdl", ".intent.toml")


def library_listing(library):
    """The cells of a library table with their generators, as --help lists them."""
    try:
        entries = read_library(ROOT / library)
    except (ParameterError, KitError) as error:
        return f"The cells of {library} cannot be listed: {error}"
    if not entries:
        return f"{library} names no cell."
    width = max(len(entry["name"]) for entry in entries)
    rows = [f"  {entry['name']:<{width}}  {entry['generator']}" for entry in entries]
    return "\n".join([f"cells of {library} and their generators:", *rows, "",
                      f"generators: {', '.join(GENERATORS)}"])


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m gumdrop_cells.primitives",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Draw primitive cells of a library table with the kit's PCells. The drawing runs under\n"
                    "klayout -zz -r scripts/build_primitives.py, with KLAYOUT_PATH set to\n"
                    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout. Every parameter is checked first, and nothing\n"
                    "is written unless every view was made. An abutted cell gets no intent file.",
        epilog=library_listing(LIBRARY))
    parser.add_argument("--library", default=LIBRARY, metavar="TABLE",
                        help="library table of cell sizes (default: %(default)s)")
    parser.add_argument("--out", default="build", metavar="FOLDER",
                        help="folder that receives gds/CELL.gds, cells/CELL.cdl and cells/CELL.intent.toml "
                             "(default: %(default)s)")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells of the table to build (default: every cell of the table)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)

    # every parameter is checked before anything is drawn or written
    try:
        entries = read_library(args.library, args.cells)
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    except (ParameterError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not entries:
        print(f"error: {args.library} names no cell", file=sys.stderr)
        return 2
    cells = [entry["name"] for entry in entries]

    out = Path(args.out)
    with tempfile.TemporaryDirectory(prefix="primitives-") as staging:
        command = ["klayout", "-zz", "-r", str(ROOT / "scripts" / "build_primitives.py"),
                   "-rd", f"root={ROOT}", "-rd", f"library={Path(args.library).resolve()}", "-rd", f"out={staging}",
                   "-rd", f"cells={' '.join(cells)}"]
        # The kit's PCell library writes its modules under fixed names in the temporary folder and
        # deletes them after use, so two KLayout runs at once (signoff's faults build side by side)
        # can delete each other's. Each run gets a folder of its own.
        try:
            result = subprocess.run(command, env=dict(environment, TMPDIR=staging), timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            print(f"error: klayout did not finish: {error}", file=sys.stderr)
            return 1
        wanted = [f"{entry['name']}{suffix}" for entry in entries for suffix in views(entry)]
        missing = [name for name in wanted if not (Path(staging) / name).is_file()]
        if result.returncode or missing:
            print(f"error: klayout exited {result.returncode}; missing {' '.join(missing) or 'nothing'}",
                  file=sys.stderr)
            return 1
        (out / "gds").mkdir(parents=True, exist_ok=True)
        (out / "cells").mkdir(parents=True, exist_ok=True)
        for name in wanted:
            folder = "gds" if name.endswith(".gds") else "cells"
            shutil.copyfile(Path(staging) / name, out / folder / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
