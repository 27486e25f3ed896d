import argparse
import sys
import traceback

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

    # exit 2 for anything that stops the check, so a crash never reads as a pass
    try:
        report = run(args.gds, args.intent)
    except LayoutCheckError as error:
        print(f"layout check: cannot run: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print(f"layout check: cannot run: internal error on {args.gds} with {args.intent}", file=sys.stderr)
        return 2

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
