import argparse
import sys

from gumdrop_cells.guard import guarded
from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent
from gumdrop_cells.netcap.measure import measure, spread_line, table
from gumdrop_cells.netcap.spice import NetcapError


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gumdrop_cells.netcap",
        description="Compare the extracted capacitance per unit of the nets of matched groups.",
    )
    parser.add_argument("--netlists", required=True, help="folder of extracted netlists, one CELL.spice a cell")
    parser.add_argument("intents", nargs="+", metavar="INTENT", help="intent file (TOML) of a cell")
    args = parser.parse_args(argv)

    def compare():
        return [comparison for path in args.intents for comparison in measure(read_intent(path), args.netlists)]

    comparisons, status = guarded("matched capacitance", compare, (NetcapError, LayoutCheckError),
                                  " ".join(args.intents))
    if status:
        return status

    for line in table(comparisons):
        print(line)
    for comparison in comparisons:
        print(spread_line(comparison))
    findings = sum(not comparison.passed for comparison in comparisons)
    if findings:
        print(f"matched capacitance: FAIL ({findings} findings)")
        return 1
    print("matched capacitance: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
