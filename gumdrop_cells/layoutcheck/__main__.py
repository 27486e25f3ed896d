import argparse
import sys

from gumdrop_cells.guard import guarded
from gumdrop_cells.layoutcheck.check import run
from gumdrop_cells.layoutcheck.intent import LayoutCheckError


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gumdrop_cells.layoutcheck",
        description="Check a primitive's GDS against the intent file of its generator.",
    )
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("intent", help="intent file (TOML) written by the generator")
    args = parser.parse_args(argv)

    report, status = guarded("layout check", lambda: run(args.gds, args.intent), LayoutCheckError,
                             f"{args.gds} with {args.intent}")
    if status:
        return status

    for line in report.table():
        print(line)
    for finding in report.findings:
        print(finding)
    if report.findings:
        print(f"layout check {report.cell}: FAIL ({len(report.findings)} findings)")
        return 1
    print(f"layout check {report.cell}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
