"""Non-overlap, p1e advance and duty of the stage's clocks, from a waveform that a bench wrote.

The file is ngspice's wrdata with wr_singlescale and wr_vecnames: a header of names, then one row of
numbers a time point. It must hold time, v(clk), v(vdd) and every phase and complement. The gap of
each change of phase runs from the last edge that turns a switch of the old phase off to the first
edge that turns a switch of the new phase on, all at vdd/2, so a true or complement that lags the
other counts against the gap. Edges are timed from 20 to 80 % of vdd.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# active-high phases and their complements, with the phase that they belong to
SIGNALS = {"p1": ("p1", True), "p1b": ("p1", False), "p1e": ("p1", True), "p1eb": ("p1", False),
           "p2": ("p2", True), "p2b": ("p2", False)}
REQUIRED = ("time", "clk", "vdd", *SIGNALS)


class WaveformError(ValueError):
    prefix = "error"


@dataclass(frozen=True)
class Figures:
    clock_gap_ns: float
    p1e_advance_ns: float
    p1_duty: float
    p2_duty: float
    slowest_edge_ns: float


def read_waveform(path, required=REQUIRED):
    """Columns by name from a wrdata file; v(p1) is named p1"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {missing[0]} in the header {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: not a finite number in {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time must rise from row to row over two rows or more")
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation"""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def _first_after(edges, start, end, name, what):
    for edge in edges:
        if start < edge <= end:
            return edge
    raise WaveformError(f"{name} does not {what} between {start * 1e9:.3f} and {end * 1e9:.3f} ns")


def _edge_times(time, values, vdd, start_s):
    """20 to 80 % transition times of every edge after start_s"""
    found = []
    for rising in (True, False):
        low = crossings(time, values, 0.2 * vdd, rising)
        high = crossings(time, values, 0.8 * vdd, rising)
        first, last = (low, high) if rising else (high, low)
        for middle in crossings(time, values, 0.5 * vdd, rising):
            before = [edge for edge in first if edge <= middle]
            after = [edge for edge in last if edge >= middle]
            if middle > start_s and before and after:
                found.append(after[0] - before[-1])
    return found


def measure(columns, start_s=0.0):
    """Figures of every clock period that begins after start_s and ends inside the waveform"""
    time = columns["time"]
    vdd = sum(columns["vdd"]) / len(columns["vdd"])
    level = vdd / 2
    edges = {name: {rising: crossings(time, columns[name], level, rising) for rising in (True, False)}
             for name in ("clk", *SIGNALS)}
    clk_rises = [edge for edge in edges["clk"][True] if edge > start_s]
    clk_falls = edges["clk"][False]
    if len(clk_rises) < 2:
        raise WaveformError(f"clk rises fewer than twice after {start_s * 1e9:.3f} ns")

    def switching(name, turning_on, after, before):
        """time at which name turns its switches on or off, after a clk edge"""
        _, active_high = SIGNALS[name]
        rising = turning_on == active_high
        what = "rise" if rising else "fall"
        return _first_after(edges[name][rising], after, before, name, what)

    gaps, advances, duty = [], [], {"p1": [], "p2": []}
    for rise, next_rise in zip(clk_rises, clk_rises[1:]):
        period = next_rise - rise
        fall = _first_after(clk_falls, rise, next_rise, "clk", "fall")
        # p2 to p1 after clk rises, p1 to p2 after clk falls
        for after, before, old, new in ((rise, fall, "p2", "p1"), (fall, next_rise, "p1", "p2")):
            off = [switching(name, False, after, before) for name in SIGNALS if SIGNALS[name][0] == old]
            on = [switching(name, True, after, before) for name in SIGNALS if SIGNALS[name][0] == new]
            gaps.append(min(on) - max(off))
        # p1e's switches must be off before any of p1's starts to turn off
        p1e_off = max(switching(name, False, fall, next_rise) for name in ("p1e", "p1eb"))
        p1_off = min(switching(name, False, fall, next_rise) for name in ("p1", "p1b"))
        advances.append(p1_off - p1e_off)
        p1_up, p1_down = switching("p1", True, rise, fall), switching("p1", False, fall, next_rise)
        p2_up = switching("p2", True, fall, next_rise)
        p2_down = _first_after(edges["p2"][False], next_rise, next_rise + period, "p2", "fall")
        duty["p1"].append((p1_down - p1_up) / period)
        duty["p2"].append((p2_down - p2_up) / period)
    slowest = max(edge for name in SIGNALS for edge in _edge_times(time, columns[name], vdd, clk_rises[0]))
    return Figures(clock_gap_ns=min(gaps) * 1e9, p1e_advance_ns=min(advances) * 1e9,
                   p1_duty=sum(duty["p1"]) / len(duty["p1"]), p2_duty=sum(duty["p2"]) / len(duty["p2"]),
                   slowest_edge_ns=slowest * 1e9)


def bench_waveform(path, name):
    """The waveform named on the command line, else name in the run folder that signoff gives a post command"""
    if path is not None:
        return Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no waveform named and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return Path(folder) / name


def report(path, name, measure_path):
    """Exit status of a post command that prints measure_path(path) as name = number, or why it could not"""
    path = bench_waveform(path, name)
    if path is None:
        return 2
    try:
        figures = measure_path(path)
    except WaveformError as error:
        print(f"{error.prefix}: {error}", file=sys.stderr)
        return 1
    for figure, value in vars(figures).items():
        print(f"{figure} = {value:.6g}")
    return 0


def waveform_command(argv, module, description, name, required, measure):
    """A post command that reads one waveform with the columns required and prints measure(columns)"""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("waveform", nargs="?", help=f"wrdata file; default: {name} in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    return report(args.waveform, name, lambda path: measure(read_waveform(path, required)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gumdrop_cells.stage.clocks",
                                     description="Clock figures of a bench's waveform, printed as name = number.")
    parser.add_argument("waveform", nargs="?", help="wrdata file; default: clocks.txt in $SIGNOFF_DIR")
    parser.add_argument("--from-ns", type=float, default=0.0,
                        help="measure only the clock periods that begin after this time (default 0)")
    args = parser.parse_args(argv)
    return report(args.waveform, "clocks.txt", lambda path: measure(read_waveform(path), args.from_ns * 1e-9))


if __name__ == "__main__":
    sys.exit(main())
