"""The stage's rows from the residue bench's waveform (ngspice wrdata with wr_singlescale and wr_vecnames).

A cycle is one amplify phase: it starts where p2 rises through vdd/2 and ends where clk rises through
vdd/2. p2 follows that edge only after the latch and its drivers, so every amplify-phase switch is still
fully on there, and the next stage's own p1e falls later still. A cycle's input is the differential
input when p1e falls (the top plates open); its DAC level and residue are read at its end. The bench
must give a zero-residue cycle (vin = vda), one above and one below with the same DAC level, and then
one long amplify phase with the positive cycle's input, whose residue is the final value. The long
phase also gives the departure from the final value 4 to 8 ns after p2 rises, and the doublet: the
largest departure from 12 to 20 ns.
"""

import statistics
import sys
from dataclasses import dataclass

from gumdrop_cells.stage.clocks import SIGNALS, WaveformError, crossings, waveform_command
from gumdrop_cells.stage.clocks import measure as measure_clocks

PROBED = tuple(f"xdut.{name}" for name in SIGNALS)
REQUIRED = ("time", "clk", "vdd", *PROBED, "voutp", "voutn", "vinp", "vinn", "dap", "dan", "vcm", "i(vdd)")
IDEAL_GAIN = 4.0
SETTLE_S = 8e-9
BIAS_MA = 0.020
CM_RANGE_V = (0.4, 0.8)
# inputs that must be equal come from the same ideal source
SAME_V = 1e-4
# a cycle counts as positive or negative once its input is this far from the DAC level
SIDE_V = 0.05
LONG = 1.5
TABLE_NS = (4, 5, 6, 7, 8)
DOUBLET_S = (12e-9, 20e-9)


class OperatingPointError(WaveformError):
    prefix = "wrong operating point"


@dataclass(frozen=True)
class Cycle:
    start: float
    end: float
    vin: float
    vda: float
    residue: float
    common_mode: float
    vcm: float

    @property
    def length(self):
        return self.end - self.start


@dataclass(frozen=True)
class Figures:
    settling_error_pct: float
    gain_error_pct: float
    supply_current_ma: float
    output_cm_error_mv: float
    clock_gap_ns: float
    stage_gain: float
    stage_offset_mv: float
    residue_4ns_pct: float
    residue_5ns_pct: float
    residue_6ns_pct: float
    residue_7ns_pct: float
    residue_8ns_pct: float
    doublet_pct: float
    doublet_at_ns: float


def at(time, values, instant):
    """values at instant, by linear interpolation"""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant * 1e9:.3f} ns is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (instant - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def cycles(columns, vdd=None):
    """Every amplify phase that ends inside the waveform, with edges at vdd/2 (default: vdd's mean)"""
    time = columns["time"]
    if vdd is None:
        vdd = statistics.fmean(columns["vdd"])
    p2 = columns["xdut.p2"]
    starts = crossings(time, p2, vdd / 2, True)
    ends = crossings(time, columns["clk"], vdd / 2, True)
    samples = crossings(time, columns["xdut.p1e"], vdd / 2, False)
    vin = [p - n for p, n in zip(columns["vinp"], columns["vinn"])]
    vda = [p - n for p, n in zip(columns["dap"], columns["dan"])]
    residue = [p - n for p, n in zip(columns["voutp"], columns["voutn"])]
    common_mode = [(p + n) / 2 for p, n in zip(columns["voutp"], columns["voutn"])]
    found = []
    for start in starts:
        end = next((edge for edge in ends if edge > start), None)
        sample = [edge for edge in samples if edge < start]
        if end is None or not sample:
            continue
        found.append(Cycle(start, end, at(time, vin, sample[-1]), at(time, vda, end), at(time, residue, end),
                           at(time, common_mode, end), at(time, columns["vcm"], end)))
    return found


def _last(found, test, what):
    chosen = [cycle for cycle in found if test(cycle)]
    if not chosen:
        raise WaveformError(f"no {what} cycle")
    return chosen[-1]


def _same(first, second, what):
    if abs(first.vin - second.vin) > SAME_V or abs(first.vda - second.vda) > SAME_V:
        raise WaveformError(f"{what}: vin {second.vin:.4f} V and vda {second.vda:.4f} V, where "
                            f"{first.vin:.4f} V and {first.vda:.4f} V were expected")


def last_long(found):
    """The last amplify phase, which must be the only one longer than LONG times the shortest"""
    shortest = min(cycle.length for cycle in found)
    long = [cycle for cycle in found if cycle.length > LONG * shortest]
    if len(long) != 1 or long[0] is not found[-1]:
        raise WaveformError("the last amplify phase, and only that one, must be long")
    return long[0]


def pick(found):
    """The zero-residue, positive, negative and long cycles"""
    if len(found) < 4:
        raise WaveformError(f"{len(found)} amplify phases; the bench gives four or more")
    long = last_long(found)
    regular = found[:-1]
    positive = _last(regular, lambda cycle: cycle.vin - cycle.vda > SIDE_V, "positive")
    negative = _last(regular, lambda cycle: cycle.vin - cycle.vda < -SIDE_V, "negative")
    zero = _last(regular, lambda cycle: abs(cycle.vin - cycle.vda) <= SAME_V, "zero-residue")
    for cycle, what in ((positive, "positive cycle"), (negative, "negative cycle")):
        if abs(cycle.vda - zero.vda) > SAME_V:
            raise WaveformError(f"{what}: vda {cycle.vda:.4f} V differs from the zero cycle's {zero.vda:.4f} V")
    _same(positive, long, "long amplify phase")
    return zero, positive, negative, long


def check_operating_point(chosen):
    low, high = CM_RANGE_V
    for cycle in chosen:
        if not low <= cycle.common_mode <= high:
            raise OperatingPointError(f"output common mode {cycle.common_mode:.4f} V at {cycle.end * 1e9:.2f} ns "
                                      f"is outside {low} to {high} V")


def gain_error_pct(zero, positive, negative):
    """The worse of the slopes from zero residue to either full residue, against IDEAL_GAIN"""
    slopes = ((positive.residue - zero.residue) / (positive.vin - zero.vin),
              (zero.residue - negative.residue) / (zero.vin - negative.vin))
    return 100 * max(abs(slope / IDEAL_GAIN - 1) for slope in slopes)


def supply_current_ma(columns, start, end):
    """Mean vdd current from start to end, with the bias current that enters ibias"""
    time, current = columns["time"], columns["i(vdd)"]
    points = [(instant, -value) for instant, value in zip(time, current) if start < instant < end]
    points = [(start, -at(time, current, start)), *points, (end, -at(time, current, end))]
    charge = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return 1e3 * charge / (end - start) + BIAS_MA


def departures(time, residue, long):
    """Signed departure from the final value in % of its magnitude, TABLE_NS after p2 rises"""
    return {instant: 100 * (at(time, residue, long.start + instant * 1e-9) - long.residue) / abs(long.residue)
            for instant in TABLE_NS}


def doublet(time, residue, long):
    """(largest |departure| in % of |final|, its time after p2 rises in s) over DOUBLET_S of the long phase"""
    first, last = (long.start + edge for edge in DOUBLET_S)
    if long.end <= last:
        raise WaveformError(f"the long amplify phase lasts {long.length * 1e9:.2f} ns; the doublet is read to "
                            f"{DOUBLET_S[1] * 1e9:.0f} ns")
    points = [(first, at(time, residue, first))]
    points += [(instant, value) for instant, value in zip(time, residue) if first < instant < last]
    points.append((last, at(time, residue, last)))
    instant, value = max(points, key=lambda point: abs(point[1] - long.residue))
    return 100 * abs(value - long.residue) / abs(long.residue), instant - long.start


def measure(columns):
    zero, positive, negative, long = pick(cycles(columns))
    check_operating_point((zero, positive, negative, long))
    time = columns["time"]
    if positive.length < SETTLE_S:
        raise WaveformError(f"the positive cycle's amplify phase lasts {positive.length * 1e9:.2f} ns, under "
                            f"{SETTLE_S * 1e9:.0f} ns")
    residue = [p - n for p, n in zip(columns["voutp"], columns["voutn"])]
    at_settling_time = at(time, residue, positive.start + SETTLE_S)
    doublet_pct, doublet_at = doublet(time, residue, long)
    table = departures(time, residue, long)

    # one clock period around the positive cycle, and the clocks from the zero cycle on
    vdd = statistics.fmean(columns["vdd"])
    rises = crossings(time, columns["clk"], vdd / 2, True)
    before = [edge for edge in rises if edge < positive.start]
    after = [edge for edge in rises if edge > positive.start]
    if not before or not after:
        raise WaveformError("clk does not rise before and after the positive cycle's amplify phase")
    clocks = {name.removeprefix("xdut."): values for name, values in columns.items()}
    zero_rise = max(edge for edge in rises if edge < zero.start)

    return Figures(
        settling_error_pct=100 * abs(at_settling_time - long.residue) / abs(long.residue),
        gain_error_pct=gain_error_pct(zero, positive, negative),
        supply_current_ma=supply_current_ma(columns, before[-1], after[0]),
        output_cm_error_mv=1e3 * abs(positive.common_mode - positive.vcm),
        clock_gap_ns=measure_clocks(clocks, zero_rise - 1e-12).clock_gap_ns,
        stage_gain=(positive.residue - negative.residue) / (positive.vin - negative.vin),
        stage_offset_mv=1e3 * zero.residue / IDEAL_GAIN,
        **{f"residue_{instant}ns_pct": value for instant, value in table.items()},
        doublet_pct=doublet_pct,
        doublet_at_ns=doublet_at * 1e9)


def main(argv=None):
    return waveform_command(argv, "gumdrop_cells.stage.residue",
                            "Residue figures of the residue bench's waveform, printed as name = number.",
                            "residue.txt", REQUIRED, measure)


if __name__ == "__main__":
    sys.exit(main())
