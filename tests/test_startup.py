"""The start-up judge on drawn waveforms: the last two cycles against the long phase, vcm and the references."""

import math
from pathlib import Path

import pytest

from gumdrop_cells.stage.clocks import WaveformError, read_waveform
from gumdrop_cells.stage.startup import REQUIRED, StartupMiss, judge, main

from test_residue import AMPLIFY_NS, DAC, TAU_NS, VCM, cycle, residue_waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "residue"
VREFP, VREFN = 1.0, 0.2
HELD = {"fn": VREFP, "fp": VREFP, "sn": VREFN, "sp": VREFN}
# the long phase's residue at its end
LONG_FINAL = 0.3965
LONG_END = LONG_FINAL * (1 - math.exp(-(AMPLIFY_NS + 20) / TAU_NS))
# cycle 0 ends at the first clk rise and is not judged; cycles 2 and 3 are judged against cycle 4, the long one
CYCLES = 5


def final_for(error_pct):
    """The final residue of a drawn ordinary cycle whose residue at its end is error_pct off the long phase's"""
    return LONG_END * (1 + error_pct / 100) / (1 - math.exp(-AMPLIFY_NS / TAU_NS))


def startup_waveform(path, residue_pct=(0.1, 0.1), cm_mv=(2.0, 2.0), held_mv=None, end_ns=None):
    """wrdata of the start-up bench with one input throughout: the judged cycles' residue errors in %, their
    output common-mode errors in mV and their held-node errors in mV ({node: (first, second)}), 5 mV
    elsewhere"""
    held_mv = {node: (5.0, 5.0) for node in HELD} | (held_mv or {})
    cycles = [cycle(DAC + 0.1, final_for(0.1)) for _ in range(CYCLES)]
    for index, (error_pct, common_mv) in zip((2, 3), zip(residue_pct, cm_mv)):
        cycles[index] = cycle(DAC + 0.1, final_for(error_pct), common_mode=VCM + common_mv / 1e3)
    cycles[-1] = cycle(DAC + 0.1, LONG_FINAL)

    def held(node):
        def value(time_ns):
            # cycle n's amplify phase ends at the clk rise at 20 (n + 1) ns
            index = min(max(int((time_ns - 10.0) // 20.0), 0), CYCLES - 1)
            error = held_mv[node][index - 2] if index in (2, 3) else 5.0
            return HELD[node] + error / 1e3
        return value

    extra = {f"xdut.xota.{node}": held(node) for node in HELD}
    extra |= {"xdut.vrefp": lambda time_ns: VREFP, "xdut.vrefn": lambda time_ns: VREFN}
    return residue_waveform(path, cycles, extra=extra, end_ns=end_ns)


def judged(path):
    return judge(read_waveform(path, REQUIRED))


def test_the_columns_are_those_that_the_bench_writes():
    bench = (ROOT / "benches" / "startup.sp").read_text()
    written = next(line for line in bench.splitlines() if line.startswith("wrdata")).split()[2:]
    names = [name[2:-1] if name.startswith("v(") else name for name in written]
    assert sorted(["time", *names]) == sorted(REQUIRED)


def test_figures_of_a_drawn_start_up(tmp_path):
    result = judged(startup_waveform(tmp_path / "startup.txt", residue_pct=(0.2, -0.3), cm_mv=(-12.0, 7.0),
                                     held_mv={"sp": (5.0, -9.0)}))
    assert result.startup_residue_pct == pytest.approx(0.3, abs=1e-3)
    assert result.startup_cm_error_mv == pytest.approx(12.0, abs=1e-3)
    assert result.startup_held_error_mv == pytest.approx(9.0, abs=1e-6)
    assert result.startup_final_residue_v == pytest.approx(LONG_END, abs=1e-6)


@pytest.mark.parametrize("residue_pct, missed", [
    ((0.1, 0.51), True), ((0.51, 0.1), True), ((0.1, -0.51), True),
    ((0.1, 0.49), False), ((0.49, 0.1), False), ((-0.49, 0.1), False)])
def test_a_residue_just_past_half_a_percent_in_either_cycle_is_a_miss(tmp_path, residue_pct, missed):
    path = startup_waveform(tmp_path / "startup.txt", residue_pct=residue_pct)
    if missed:
        with pytest.raises(StartupMiss, match=r"^residue 0\.51\d %"):
            judged(path)
    else:
        assert judged(path).startup_residue_pct == pytest.approx(0.49, abs=1e-3)


@pytest.mark.parametrize("cm_mv, missed", [
    ((2.0, 31.0), True), ((31.0, 2.0), True), ((2.0, -31.0), True),
    ((2.0, 29.0), False), ((29.0, 2.0), False), ((-29.0, 2.0), False)])
def test_a_common_mode_31_mv_off_in_either_cycle_is_a_miss(tmp_path, cm_mv, missed):
    path = startup_waveform(tmp_path / "startup.txt", cm_mv=cm_mv)
    if missed:
        with pytest.raises(StartupMiss, match=r"^output common mode 31\.0 mV"):
            judged(path)
    else:
        assert judged(path).startup_cm_error_mv == pytest.approx(29.0, abs=1e-3)


@pytest.mark.parametrize("node, held_mv, missed", [
    ("fn", (5.0, 21.0), True), ("fn", (21.0, 5.0), True), ("sp", (-21.0, 5.0), True), ("sn", (5.0, 21.0), True),
    ("fp", (5.0, 19.0), False), ("sn", (-19.0, 5.0), False)])
def test_a_booster_node_21_mv_off_its_reference_is_a_miss_that_names_it(tmp_path, node, held_mv, missed):
    path = startup_waveform(tmp_path / "startup.txt", held_mv={node: held_mv})
    if missed:
        with pytest.raises(StartupMiss, match=rf"^booster node xota\.{node} -?21\.0 mV"):
            judged(path)
    else:
        assert judged(path).startup_held_error_mv == pytest.approx(19.0, abs=1e-6)


def test_every_criterion_missed_is_named(tmp_path):
    path = startup_waveform(tmp_path / "startup.txt", residue_pct=(0.1, 0.6), cm_mv=(40.0, 2.0),
                            held_mv={"sn": (5.0, 30.0)})
    with pytest.raises(StartupMiss) as caught:
        judged(path)
    assert [part.split()[0] for part in str(caught.value).split("; ")] == ["residue", "output", "booster"]


def test_a_final_value_near_zero_is_a_miss(tmp_path):
    path = startup_waveform(tmp_path / "startup.txt")
    columns = read_waveform(path, REQUIRED)
    columns["voutp"] = [VCM + 0.001 for _ in columns["voutp"]]
    columns["voutn"] = [VCM - 0.001 for _ in columns["voutn"]]
    with pytest.raises(StartupMiss, match="^residue: the final value is 0.0020 V"):
        judge(columns)


def test_a_miss_prints_no_figure(tmp_path, capsys):
    path = startup_waveform(tmp_path / "startup.txt", cm_mv=(2.0, 31.0))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("startup miss: output common mode 31.0 mV")
    assert captured.out == ""


def test_a_met_start_up_prints_every_figure(tmp_path, capsys):
    path = startup_waveform(tmp_path / "startup.txt")
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"startup_residue_pct", "startup_cm_error_mv", "startup_held_error_mv",
                            "startup_final_residue_v"}


@pytest.mark.parametrize("end_ns, says", [
    # in the long phase: the last phase that ends is an ordinary one
    (95.0, "must be long"),
    # before the judged cycles end
    (65.0, "2 amplify phases after clk starts"),
])
def test_a_truncated_waveform_fails(tmp_path, capsys, end_ns, says):
    path = startup_waveform(tmp_path / "startup.txt", end_ns=end_ns)
    with pytest.raises(WaveformError, match=says):
        judged(path)
    assert main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_a_judged_cycle_with_another_input_fails(tmp_path):
    path = startup_waveform(tmp_path / "startup.txt")
    columns = read_waveform(path, REQUIRED)
    # the DAC level moves 0.1 V from 70 ns on, in the judged cycle that ends at 80 ns
    time = columns["time"]
    columns["dap"] = [value + (0.05 if 70e-9 < instant < 85e-9 else 0.0) for instant, value in zip(time, columns["dap"])]
    with pytest.raises(WaveformError, match="where the long phase has"):
        judge(columns)


@pytest.mark.parametrize("case, says", [("empty.txt", "empty"), ("not_a_number.txt", "no column xdut.xota.fn")])
def test_a_missing_or_garbled_waveform_fails(capsys, case, says):
    assert main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert says in captured.err and captured.out == ""


def test_a_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "startup.txt")]) == 1
    assert "startup.txt" in capsys.readouterr().err
