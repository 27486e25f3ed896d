"""Figures of the stage's benches on the schematic at every corner and temperature, from signoff sim.

python3 scripts/corner_table.py --config signoff/residue_stage.toml --out FILE BENCH ...
python3 scripts/corner_table.py --information --temps 0,85 --out FILE BENCH ...
python3 scripts/corner_table.py --config signoff/crossings.toml --corners ss_low,ff_low --out FILE BENCH ...
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from gumdrop_cells.sizing.runner import figures

ROOT = Path(__file__).resolve().parents[1]


def tables(config, root=ROOT):
    """The configuration and every file that it includes, in turn, depth first"""
    data = tomllib.loads((Path(root) / config).read_text())
    yield data
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from tables(name, root)


def limits(config, root=ROOT):
    """Each row's figure and bounds, and every corner's name, from the configuration and all that it includes"""
    found = list(tables(config, root))
    rows = {row["name"]: row for table in found for row in table.get("spec", [])}
    corners = [corner["name"] for table in reversed(found) for corner in table.get("corner", [])]
    if not rows or not corners:
        raise ValueError(f"{config} and what it includes hold no [[spec]] row or no [[corner]]")
    return rows, corners


def simulate(config, bench, corner, root=ROOT, temps=None, expected=()):
    """One signoff sim run in a project folder; its values table holds a line for each row and temperature.

    With temps the bench runs at those temperatures, for a bench that no row judges. signoff sim also
    exits non-zero when a row is missed; that run is kept only when every (row, where) of expected has
    its value.
    """
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", corner]
    if temps:
        command += ["--at", f"temp={temps}"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    name = Path(config).stem
    values = Path(root) / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
    failed = RuntimeError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    if not values.is_file():
        raise failed
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    runs = printed(result.stdout, bench)
    if not rows and not (temps and runs):
        raise RuntimeError(f"{' '.join(command)} wrote no figure")
    found = {(row["row"], row["where"]) for row in rows}
    if result.returncode and (not expected or not set(expected) <= found):
        raise failed
    return " ".join(command), rows, runs


def logged(config, bench, place, root=ROOT):
    """Every figure of one run from its logs, for a run whose summary line signoff shortened"""
    corner, temp = place.split(" temp=")
    folder = Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / f"{corner}_temp_{temp}"
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise RuntimeError(f"{folder}: no run.log, and signoff's summary of {bench} at {place} is shortened")
    found = {}
    for log in logs:
        found.update(figures(log.read_text()))
    return {name: f"{value:.5g}" for name, value in found.items()}


def information_table(config, benches, corner_names, temps, root=ROOT):
    """Every figure that benches without rows print, a line for each corner and temperature"""
    lines = ["| Bench | Corner and temperature | Figures | Run |", "|---|---|---|---|"]
    for bench in benches:
        for corner in corner_names:
            command, _, runs = simulate(config, bench, corner, root, temps)
            for place, figures in runs.items():
                if not place.startswith(f"{corner} "):
                    continue
                if any(SHORTENED.search(value) for value in figures.values()):
                    figures = logged(config, bench, place, root)
                lines.append(f"| {bench} | {place} | {', '.join(f'{key} = {value}' for key, value in figures.items())} "
                             f"| `{command}` |")
    return lines


# signoff sim ends a long summary line with "and N more"
SHORTENED = re.compile(r"\sand \d+ more$")


def printed(output, bench):
    """Every figure of the runs without mismatch, as signoff sim prints them: BENCH CORNER temp=T: a=1, b=2"""
    runs = {}
    for line in output.splitlines():
        match = re.match(rf"^{bench} (\w+) temp=(\S+): (.*)$", line)
        if match:
            pairs = [item.split("=", 1) for item in match.group(3).split(", ")]
            runs[f"{match.group(1)} temp={match.group(2)}"] = {name: value for name, value in pairs}
    return runs


def expected_values(rows, bench, corner):
    """(row, where) of every row that the bench measures at the corner, at each of its temperatures"""
    pairs = []
    for row in rows.values():
        if row["figure"].split(".")[0] != bench or corner not in row.get("corners", [corner]):
            continue
        for temp in row.get("at", {}).get("temp", []):
            where = f"{corner} temp={temp}"
            if "samples" in row:
                where += f", {row['statistic']} of {row['samples']} samples"
            pairs.append((row["name"], where))
    return pairs


def row_figures(config, bench, rows, corner_names, root=ROOT):
    """(command, row name, where, figure, printed figures) of each row that one bench measures, corner by corner"""
    for corner in corner_names:
        command, values, runs = simulate(config, bench, corner, root, expected=expected_values(rows, bench, corner))
        for value in values:
            yield command, value["row"], value["where"], float(value["value"]), runs


def judged(row, value):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "measured"
    met = (low is None or value >= low) and (high is None or value <= high)
    return "met" if met else "missed"


def status(row, value):
    word = judged(row, value)
    return f"{word} (stretch)" if row.get("stretch") and word != "measured" else word


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/corner_table.py")
    parser.add_argument("--config", default="signoff/residue_stage.toml")
    parser.add_argument("--out", required=True)
    parser.add_argument("--information", action="store_true",
                        help="the benches have no row: record every figure that they print")
    parser.add_argument("--temps", default="0,85", help="temperatures of --information runs (default 0,85)")
    parser.add_argument("--corners", help="these corners, with commas between them (default: every corner)")
    parser.add_argument("--note", help="a line written under the generated header, above the tables")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    rows, corner_names = limits(args.config)
    if args.corners:
        chosen = args.corners.split(",")
        unknown = [name for name in chosen if name not in corner_names]
        if unknown:
            print(f"error: {args.config} has no corner {unknown[0]}; it has {', '.join(corner_names)}", file=sys.stderr)
            return 1
        corner_names = chosen
    header = ["<!-- Generated by scripts/corner_table.py from signoff sim on the schematic; do not edit. -->", ""]
    if args.note:
        header += [args.note, ""]

    if args.information:
        try:
            lines = information_table(args.config, args.benches, corner_names, args.temps)
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        Path(args.out).write_text("\n".join(header + lines) + "\n")
        print("\n".join(lines))
        return 0

    lines = ["| Row | Limit | Corner and temperature | Value | Unit | Status | Run |", "|---|---|---|---|---|---|---|"]
    other = ["| Bench | Corner and temperature | Figures |", "|---|---|---|"]
    try:
        for bench in args.benches:
            seen = set()
            for command, name, where, figure, runs in row_figures(args.config, bench, rows, corner_names):
                for place, figures in runs.items():
                    if place not in seen:
                        seen.add(place)
                        other.append(f"| {bench} | {place} | "
                                     f"{', '.join(f'{key} = {value}' for key, value in figures.items())} |")
                row = rows[name]
                bound = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most"))
                                     if key in row)
                lines.append(f"| {name} | {bound} | {where} | {figure:.4g} | {row.get('unit', '')} | "
                             f"{status(row, figure)} | `{command}` |")
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    middle = ["", "Every figure that the runs without mismatch printed, by the same commands:", ""]
    Path(args.out).write_text("\n".join(header + lines + middle + other) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
