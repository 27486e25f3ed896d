"""The residue measurement on drawn waveforms."""

import math
from pathlib import Path

import pytest

from gumdrop_cells.stage.clocks import WaveformError, read_waveform
from gumdrop_cells.stage.residue import REQUIRED, OperatingPointError, main, measure

from drawn import level, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "residue"

RAMP_NS = 0.02
STEP_NS = 0.01
# clock edges in ns after the clk edge that starts each change of phase, as in tests/test_clocks.py
AFTER_RISE = {"p2": 0.5, "p2b": 0.55, "p1e": 0.9, "p1eb": 0.95, "p1": 1.1, "p1b": 1.15}
AFTER_FALL = {"p1e": 0.5, "p1eb": 0.55, "p1": 0.7, "p1b": 0.75, "p2": 1.1, "p2b": 1.05}
HIGH_IN_P1 = ("p1", "p1e", "p2b")
VCM, DAC = 0.6, 0.3
TAU_NS = 1.5
# amplify phase of a regular cycle: from p2's rise to the next clk rise
AMPLIFY_NS = 10 - AFTER_FALL["p2"]


def cycle(vin, final, common_mode=VCM, vda=DAC):
    return {"vin": vin, "final": final, "common_mode": common_mode, "vda": vda}


def standard(**changes):
    """zero, zero, positive, negative, then the long phase with the positive input"""
    cycles = {"first": cycle(DAC, 0.004), "zero": cycle(DAC, 0.004), "positive": cycle(DAC + 0.1, 0.3965),
              "negative": cycle(DAC - 0.1, -0.3905), "long": cycle(DAC + 0.1, 0.3965)}
    for name, change in changes.items():
        cycles[name] = {**cycles[name], **change}
    return list(cycles.values())


def residue_waveform(path, cycles, long_extra_ns=20.0, p2_after_fall=None, tail=None, extra=None, end_ns=None):
    """wrdata of the residue bench: clk high for 10 ns then low for 10, the last cycle low for long_extra_ns
    more; each amplify phase settles exponentially to its final residue and resets in p1. tail(ns after
    p2 rises) adds to the long phase's residue. extra maps more column names to functions of the time in
    ns; end_ns cuts the waveform short."""
    extra = extra or {}
    after_fall = {**AFTER_FALL, **({"p2": p2_after_fall, "p2b": p2_after_fall - 0.05} if p2_after_fall else {})}
    starts = [0.0]
    for index in range(len(cycles)):
        starts.append(starts[-1] + 20.0 + (long_extra_ns if index == len(cycles) - 1 else 0.0))
    rises, falls = starts[1:], [start + 10.0 for start in starts[:-1]]
    edges = {"clk": sorted(rises + falls)}
    for name in AFTER_RISE:
        edges[name] = sorted([rise + AFTER_RISE[name] for rise in rises] + [fall + after_fall[name] for fall in falls])
    amplify = [(fall + after_fall["p2"], rise) for fall, rise in zip(falls, rises)]

    def state(time):
        """the cycle whose input is being sampled, the residue and the output common mode"""
        residue, common_mode = 0.0, VCM
        index = sum(1 for start, _ in amplify if time >= start + 3.0)
        sampled = cycles[min(index, len(cycles) - 1)]
        for number, (start, rise) in enumerate(amplify):
            reset = rise + AFTER_RISE["p2"]
            if start <= time < reset + 0.2:
                final = cycles[number]["final"]
                settled = final * (1 - math.exp(-(min(time, reset) - start) / TAU_NS))
                if tail and number == len(amplify) - 1:
                    settled += tail(min(time, reset) - start)
                residue = settled * (1 - max(0.0, time - reset) / 0.2)
                common_mode = cycles[number]["common_mode"]
        return sampled, residue, common_mode

    rows = []
    for index in range(int(min(starts[-1] + 4.0, end_ns or math.inf) / STEP_NS) + 1):
        time = index * STEP_NS
        sampled, residue, common_mode = state(time)
        clk = level(time, edges["clk"], True, RAMP_NS)
        clocks = [level(time, edges[name], name in HIGH_IN_P1, RAMP_NS) for name in AFTER_RISE]
        current = -1e-3 if clk > 0.6 else -2e-3
        vda = sampled["vda"]
        rows.append([time * 1e-9, clk, 1.2, *clocks, common_mode + residue / 2, common_mode - residue / 2,
                     VCM + sampled["vin"] / 2, VCM - sampled["vin"] / 2, VCM + vda / 2, VCM - vda / 2, VCM, current,
                     *(column(time) for column in extra.values())])
    names = [f"v({name})" for name in ("clk", "vdd", *(f"xdut.{name}" for name in AFTER_RISE), "voutp", "voutn",
                                       "vinp", "vinn", "dap", "dan", "vcm")] + ["i(vdd)"]
    names += [f"v({name})" for name in extra]
    return wrdata(Path(path), names, rows)


def settled(final, after_ns):
    return final * (1 - math.exp(-after_ns / TAU_NS))


def figures(path):
    return measure(read_waveform(path, REQUIRED))


def measured_unless(path, fails, says):
    """path gives figures, or when fails the WaveformError that says so"""
    if fails:
        with pytest.raises(WaveformError, match=says):
            figures(path)
    else:
        assert figures(path).settling_error_pct > 0


def test_the_columns_are_those_that_the_bench_writes():
    bench = (ROOT / "benches" / "residue.sp").read_text()
    written = next(line for line in bench.splitlines() if line.startswith("wrdata")).split()[2:]
    names = [name[2:-1] if name.startswith("v(") else name for name in written]
    assert sorted(["time", *names]) == sorted(REQUIRED)


def test_figures_of_a_drawn_waveform(tmp_path):
    cycles = standard()
    result = figures(residue_waveform(tmp_path / "residue.txt", cycles))
    zero, positive, negative = (settled(cycles[index]["final"], AMPLIFY_NS) for index in (1, 2, 3))
    slopes = ((positive - zero) / 0.1, (zero - negative) / 0.1)
    long = settled(0.3965, AMPLIFY_NS + 20)
    assert result.settling_error_pct == pytest.approx(100 * abs(settled(0.3965, 8) - long) / long, abs=2e-3)
    assert result.gain_error_pct == pytest.approx(100 * max(abs(slope / 4 - 1) for slope in slopes), abs=2e-3)
    assert result.stage_gain == pytest.approx((positive - negative) / 0.2, abs=1e-4)
    assert result.stage_offset_mv == pytest.approx(1e3 * zero / 4, abs=1e-3)
    # 1 mA while clk is high and 2 mA while it is low, and the bias current
    assert result.supply_current_ma == pytest.approx(1.52, abs=2e-3)
    assert result.output_cm_error_mv == pytest.approx(0.0, abs=1e-6)
    # p1 to p2: p1b rises 0.75 ns after clk falls and p2b falls 1.05 ns after
    assert result.clock_gap_ns == pytest.approx(0.30, abs=1e-3)


@pytest.mark.parametrize("positive, negative, worse", [
    # zero residue settles to 4 mV: the positive slope is the worse, then the negative one
    (0.390, -0.396, 0.390), (0.402, -0.386, -0.386),
    # a slope above 4 counts by its magnitude
    (0.414, -0.396, 0.414), (0.404, -0.406, -0.406),
])
def test_the_worse_slope_is_picked_from_unequal_slopes_in_both_orders(tmp_path, positive, negative, worse):
    cycles = standard(positive={"final": positive}, long={"final": positive}, negative={"final": negative})
    result = figures(residue_waveform(tmp_path / "residue.txt", cycles))
    zero = settled(0.004, AMPLIFY_NS)
    slope = (settled(worse, AMPLIFY_NS) - zero) / (0.1 if worse > 0 else -0.1)
    assert result.gain_error_pct == pytest.approx(100 * abs(slope / 4 - 1), abs=2e-3)


def test_the_stage_gain_and_offset_keep_their_signs(tmp_path):
    cycles = standard(first={"final": -0.008}, zero={"final": -0.008}, positive={"final": -0.3965},
                      long={"final": -0.3965}, negative={"final": 0.3905})
    result = figures(residue_waveform(tmp_path / "residue.txt", cycles))
    assert result.stage_gain < -3.8
    assert result.stage_offset_mv == pytest.approx(1e3 * settled(-0.008, AMPLIFY_NS) / 4, abs=1e-3)


def test_the_common_mode_error_is_read_on_the_positive_cycle(tmp_path):
    cycles = standard(positive={"common_mode": 0.612}, negative={"common_mode": 0.58})
    result = figures(residue_waveform(tmp_path / "residue.txt", cycles))
    assert result.output_cm_error_mv == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize("common_mode, wrong", [(0.39, True), (0.41, False), (0.79, False), (0.81, True)])
def test_an_output_common_mode_outside_its_window_is_a_wrong_operating_point(tmp_path, capsys, common_mode,
                                                                              wrong):
    cycles = standard(negative={"common_mode": common_mode})
    path = residue_waveform(tmp_path / "residue.txt", cycles)
    if wrong:
        with pytest.raises(OperatingPointError, match="outside 0.4 to 0.8 V"):
            figures(path)
        assert main([str(path)]) == 1
        captured = capsys.readouterr()
        assert "wrong operating point" in captured.err and "gain_error_pct" not in captured.out
    else:
        assert figures(path).gain_error_pct > 0


@pytest.mark.parametrize("p2_after_fall, short", [(2.05, True), (1.95, False)])
def test_an_amplify_phase_under_8_ns_fails(tmp_path, p2_after_fall, short):
    path = residue_waveform(tmp_path / "residue.txt", standard(), p2_after_fall=p2_after_fall)
    measured_unless(path, short, "under 8 ns")


@pytest.mark.parametrize("extra_ns, long", [(4.0, False), (5.0, True)])
def test_the_long_phase_must_be_half_as_long_again_as_the_shortest(tmp_path, extra_ns, long):
    # regular phases last 8.9 ns, so the last one is long from 13.35 ns on; under 20 ns it then stops
    # at the doublet instead
    path = residue_waveform(tmp_path / "residue.txt", standard(), long_extra_ns=extra_ns)
    with pytest.raises(WaveformError, match="doublet is read to 20 ns" if long else "must be long"):
        figures(path)


# the long phase: 4 to 8 ns table and doublet

LONG_NS = AMPLIFY_NS + 20


def bump(center_ns, half_width_ns, size):
    """A triangle of height size at center_ns after p2 rises"""
    return lambda after: size * max(0.0, 1 - abs(after - center_ns) / half_width_ns)


def departure_pct(final, after_ns, tail=lambda after: 0.0):
    """The drawn long phase's departure from its end value, in % of that value's magnitude"""
    end = settled(final, LONG_NS) + tail(LONG_NS)
    return 100 * (settled(final, after_ns) + tail(after_ns) - end) / abs(end)


@pytest.mark.parametrize("final", [0.3965, -0.3965])
def test_the_table_from_4_to_8_ns_follows_the_drawn_settling_with_the_departure_sign(tmp_path, final):
    path = residue_waveform(tmp_path / "residue.txt", standard(positive={"final": final}, long={"final": final}))
    result = figures(path)
    for after in (4, 5, 6, 7, 8):
        expected = departure_pct(final, after)
        assert getattr(result, f"residue_{after}ns_pct") == pytest.approx(expected, rel=1e-3)
        assert (expected < 0) == (final > 0)
    # the 8 ns entry is the settling error with its sign
    assert abs(result.residue_8ns_pct) == pytest.approx(result.settling_error_pct, rel=1e-6)


@pytest.mark.parametrize("size", [0.004, -0.004])
def test_a_planted_doublet_is_read_at_its_size_and_time(tmp_path, size):
    # a step of size 14.505 ns after p2 rises, between samples, that decays with 3 ns
    def tail(after):
        return size * math.exp(-(after - 14.505) / 3) if after >= 14.505 else 0.0

    result = figures(residue_waveform(tmp_path / "residue.txt", standard(), tail=tail))
    assert result.doublet_at_ns == pytest.approx(14.51, abs=2e-3)
    assert result.doublet_pct == pytest.approx(abs(departure_pct(0.3965, 14.51, tail)), rel=1e-3)
    assert 0.9 < result.doublet_pct < 1.1
    # the table stays the plain settling's
    assert result.residue_8ns_pct == pytest.approx(departure_pct(0.3965, 8, tail), rel=1e-3)


@pytest.mark.parametrize("first, second, greater_ns", [
    (0.003, 0.002, 14.0), (0.002, 0.003, 17.0),
    # by magnitude, whatever the sign
    (-0.003, 0.002, 14.0), (0.002, -0.003, 17.0),
])
def test_the_greater_of_two_departures_is_the_doublet_in_either_order(tmp_path, first, second, greater_ns):
    humps = (bump(14.0, 0.2, first), bump(17.0, 0.2, second))

    def tail(after):
        return sum(hump(after) for hump in humps)

    result = figures(residue_waveform(tmp_path / "residue.txt", standard(), tail=tail))
    assert result.doublet_at_ns == pytest.approx(greater_ns, abs=2e-3)
    assert result.doublet_pct == pytest.approx(abs(departure_pct(0.3965, greater_ns, tail)), rel=1e-3)


def undisturbed_doublet():
    """The drawn settling alone departs most at the window's start"""
    return abs(departure_pct(0.3965, 12.0)), 12.0


@pytest.mark.parametrize("center_ns, counts", [(11.9, False), (12.05, True), (19.95, True), (20.1, False)])
def test_a_departure_counts_only_inside_12_to_20_ns(tmp_path, center_ns, counts):
    tail = bump(center_ns, 0.04, 0.004)
    result = figures(residue_waveform(tmp_path / "residue.txt", standard(), tail=tail))
    if counts:
        assert result.doublet_at_ns == pytest.approx(center_ns, abs=2e-3)
        assert result.doublet_pct == pytest.approx(abs(departure_pct(0.3965, center_ns, tail)), rel=1e-3)
    else:
        size, after = undisturbed_doublet()
        assert result.doublet_pct == pytest.approx(size, rel=1e-6)
        assert result.doublet_at_ns == pytest.approx(after, abs=1e-6)


@pytest.mark.parametrize("edge_ns, after_edge", [(12.0, False), (20.0, True)])
def test_the_window_ends_are_read_between_samples(tmp_path, edge_ns, after_edge):
    # p2 rises between samples, so they fall 5 ps either side of each end of the window. The step of
    # 4 mV lies outside the window but for the interpolation at its end, which sees half of it.
    def tail(after):
        outside = edge_ns <= after < edge_ns + 1 if after_edge else edge_ns - 1 < after <= edge_ns
        return 0.004 if outside else 0.0

    path = residue_waveform(tmp_path / "residue.txt", standard(), p2_after_fall=1.105, tail=tail)
    result = figures(path)
    end = settled(0.3965, 28.895)
    assert result.doublet_at_ns == pytest.approx(edge_ns, abs=1e-6)
    assert result.doublet_pct == pytest.approx(100 * abs(settled(0.3965, edge_ns) + 0.002 - end) / end, rel=1e-3)


@pytest.mark.parametrize("extra_ns, long_enough", [(11.0, False), (11.2, True)])
def test_a_long_phase_that_ends_by_20_ns_fails(tmp_path, capsys, extra_ns, long_enough):
    # the long phase lasts 8.9 ns plus extra_ns
    path = residue_waveform(tmp_path / "residue.txt", standard(), long_extra_ns=extra_ns)
    if long_enough:
        assert figures(path).doublet_pct > 0
    else:
        with pytest.raises(WaveformError, match="lasts 19.90 ns; the doublet is read to 20 ns"):
            figures(path)
        assert main([str(path)]) == 1
        captured = capsys.readouterr()
        assert "doublet is read to 20 ns" in captured.err and captured.out == ""


@pytest.mark.parametrize("offset_v, found", [(0.9e-4, True), (1.1e-4, False)])
def test_the_zero_cycle_is_one_whose_input_equals_the_dac_level(tmp_path, offset_v, found):
    cycles = standard(first={"vin": DAC + offset_v}, zero={"vin": DAC + offset_v})
    path = residue_waveform(tmp_path / "residue.txt", cycles)
    measured_unless(path, not found, "no zero-residue cycle")


@pytest.mark.parametrize("changes, says", [
    ({"negative": {"vin": DAC + 0.1}}, "no negative cycle"),
    ({"negative": {"vda": 0.2, "vin": 0.1}}, "differs from the zero cycle"),
    ({"long": {"vin": DAC + 0.09}}, "long amplify phase"),
])
def test_a_bench_that_lacks_a_cycle_fails(tmp_path, changes, says):
    with pytest.raises(WaveformError, match=says):
        figures(residue_waveform(tmp_path / "residue.txt", standard(**changes)))


@pytest.mark.parametrize("case, says", [
    ("empty.txt", "empty"),
    ("no_current.txt", "no column i(vdd)"),
    ("not_a_number.txt", "not a number"),
    ("short_row.txt", "fields where the header names"),
    ("not_finite.txt", "not a finite number"),
])
def test_a_garbled_waveform_fails_with_its_reason(capsys, case, says):
    assert main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert says in captured.err and captured.out == ""


def test_a_missing_waveform_fails(tmp_path, capsys):
    assert main([str(tmp_path / "residue.txt")]) == 1
    captured = capsys.readouterr()
    assert "No such file" in captured.err and captured.out == ""


def test_without_a_waveform_or_a_run_folder_nothing_is_measured(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
