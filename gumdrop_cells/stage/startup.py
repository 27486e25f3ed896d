"""The start-up bench's judge: the stage after a cold supply ramp, on its last cycles.

The waveform is the start-up bench's wrdata file (wr_singlescale, wr_vecnames). The supply ramps from
zero with clk low, then clk runs with one input throughout, and the last amplify phase is long: its
residue at the end is the final value. The last two ordinary cycles are judged at the end of their
amplify phases (where clk rises; in the sample phase the reset switches hold the outputs whatever the
loop does): the residue within 0.5 % of the final value, the output common mode within 30 mV of vcm,
and each booster's held node within 20 mV of its reference. Edges are read at half the final vdd.
The figures are printed only when every criterion is met; otherwise the run is a miss, and the miss
names each criterion that failed and prints no figure.
"""

import sys
from dataclasses import dataclass

from gumdrop_cells.stage.clocks import WaveformError, crossings, waveform_command
from gumdrop_cells.stage.residue import IDEAL_GAIN, PROBED, SAME_V, at, cycles, last_long

# each booster's held node inside ota_fc and the reference that it is held to
HELD = {"xdut.xota.fn": "xdut.vrefp", "xdut.xota.fp": "xdut.vrefp",
        "xdut.xota.sn": "xdut.vrefn", "xdut.xota.sp": "xdut.vrefn"}
REQUIRED = ("time", "clk", "vdd", *PROBED, "voutp", "voutn", "vinp", "vinn", "dap", "dan", "vcm",
            *HELD, *sorted(set(HELD.values())))
RESIDUE_PCT = 0.5
CM_MV = 30.0
HELD_MV = 20.0
JUDGED = 2
# a final value under this share of the ideal residue is no residue to judge against
LEAST_FINAL = 0.1


class StartupMiss(WaveformError):
    prefix = "startup miss"


@dataclass(frozen=True)
class Figures:
    startup_residue_pct: float
    startup_cm_error_mv: float
    startup_held_error_mv: float
    startup_final_residue_v: float


def clocked(columns, vdd):
    """The amplify phases after clk first rises: JUDGED ordinary ones and then the long one"""
    rises = crossings(columns["time"], columns["clk"], vdd / 2, True)
    if not rises:
        raise WaveformError("clk never rises")
    found = [cycle for cycle in cycles(columns, vdd) if cycle.start > rises[0]]
    if len(found) < JUDGED + 1:
        raise WaveformError(f"{len(found)} amplify phases after clk starts; the judge needs {JUDGED + 1} or more")
    final = last_long(found)
    judged = found[-1 - JUDGED:-1]
    for cycle in judged:
        if abs(cycle.vin - final.vin) > SAME_V or abs(cycle.vda - final.vda) > SAME_V:
            raise WaveformError(f"the cycle ending at {cycle.end * 1e9:.2f} ns has vin {cycle.vin:.4f} V and vda "
                                f"{cycle.vda:.4f} V, where the long phase has {final.vin:.4f} and {final.vda:.4f} V")
    return judged, final


def judge(columns):
    vdd = columns["vdd"][-1]
    judged, final = clocked(columns, vdd)
    ideal = IDEAL_GAIN * (final.vin - final.vda)
    if abs(final.residue) < LEAST_FINAL * abs(ideal):
        raise StartupMiss(f"residue: the final value is {final.residue:.4f} V, where {ideal:.4f} V is ideal")
    time = columns["time"]
    residue = max(judged, key=lambda cycle: abs(cycle.residue - final.residue))
    residue_pct = 100 * abs(residue.residue - final.residue) / abs(final.residue)
    common = max(judged, key=lambda cycle: abs(cycle.common_mode - cycle.vcm))
    cm_mv = 1e3 * abs(common.common_mode - common.vcm)
    held = [(1e3 * (at(time, columns[node], cycle.end) - at(time, columns[reference], cycle.end)), node, cycle)
            for cycle in judged for node, reference in HELD.items()]
    held_mv, held_node, held_cycle = max(held, key=lambda entry: abs(entry[0]))

    misses = []
    if residue_pct > RESIDUE_PCT:
        misses.append(f"residue {residue_pct:.3f} % from its final value at {residue.end * 1e9:.2f} ns "
                      f"(at most {RESIDUE_PCT} %)")
    if cm_mv > CM_MV:
        misses.append(f"output common mode {cm_mv:.1f} mV from vcm at {common.end * 1e9:.2f} ns (at most {CM_MV:.0f} mV)")
    if abs(held_mv) > HELD_MV:
        misses.append(f"booster node {held_node.removeprefix('xdut.')} {held_mv:.1f} mV from its reference at "
                      f"{held_cycle.end * 1e9:.2f} ns (at most {HELD_MV:.0f} mV)")
    if misses:
        raise StartupMiss("; ".join(misses))
    return Figures(startup_residue_pct=residue_pct, startup_cm_error_mv=cm_mv, startup_held_error_mv=abs(held_mv),
                   startup_final_residue_v=final.residue)


def main(argv=None):
    return waveform_command(argv, "gumdrop_cells.stage.startup",
                            "Judge the start-up bench's waveform: figures as name = number when the last cycles "
                            "meet every criterion, else a miss.", "startup.txt", REQUIRED, judge)


if __name__ == "__main__":
    sys.exit(main())
