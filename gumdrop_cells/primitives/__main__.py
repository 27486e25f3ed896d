"""python3 -m gumdrop_cells.primitives [--library TABLE] [--out FOLDER] [CELL ...]"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from gumdrop_cells.kit import KitError, klayout_path
from gumdrop_cells.primitives.params import ParameterError, read_library

ROOT = Path(__file__).resolve().parents[2]
TIMEOUT_S = 600


def views(entry):
    # an assembly has no intent file, because the layout check judges primitives only
    return (".gds", ".cdl") if entry["generator"] == "abutted" else (".gds", ".cdl", ".intent.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gumdrop_cells.primitives")
    parser.add_argument("--library", default="design/library.toml")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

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
        try:
            result = subprocess.run(command, env=environment, timeout=TIMEOUT_S)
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
