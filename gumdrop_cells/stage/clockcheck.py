"""python3 -m gumdrop_cells.stage.clockcheck: the order of the committed clock generator's phases.

Runs the clocks bench once on the schematics in cells/ and fails when p1e does not fall before p1 or
when the phases overlap.
"""

import argparse
import sys
import tempfile
from pathlib import Path

from gumdrop_cells.sizing.runner import ROOT, RunError, bench_post, corners, deck, run

CELLS = ("clock_gen", "cmfb_sc", "sw_input", "sw_dac", "sw_top", "sw_ca_reset", "sw_ca_connect", "sw_out_reset",
         "sw_cmfb")
FIGURES = ("clock_gap_ns", "p1e_advance_ns", "p1_duty", "p2_duty", "slowest_edge_ns")


def clock_figures(folder, cells_folder=ROOT / "cells", corner="tt", temp=27):
    text = (ROOT / "benches" / "clocks.sp").read_text()
    cells = "".join((Path(cells_folder) / f"{name}.cdl").read_text() for name in CELLS)
    return run(deck(text, corners()[corner], temp, cells), folder, want=FIGURES, post=bench_post("clocks"))


def order_faults(figures):
    found = []
    if figures["p1e_advance_ns"] <= 0:
        found.append(f"p1e falls after p1 (advance {figures['p1e_advance_ns']:.3f} ns)")
    if figures["clock_gap_ns"] <= 0:
        found.append(f"the phases overlap (gap {figures['clock_gap_ns']:.3f} ns)")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gumdrop_cells.stage.clockcheck", description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of the specification (default tt)")
    parser.add_argument("--temp", type=float, default=27, help="temperature in C (default 27)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        try:
            figures = clock_figures(folder, corner=args.corner, temp=args.temp)
        except (RunError, OSError, KeyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    found = order_faults(figures)
    for line in found:
        print(f"clock order: {line}")
    print(f"clock order: {'FAIL' if found else 'PASS'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
