"""The fold-cascode and sink current measurements on drawn waveforms, and the deck copy that probes the cascodes."""

import re
import sys
from pathlib import Path

import pytest

import gumdrop_cells.stage.foldcurrent as foldcurrent
from gumdrop_cells.stage.clocks import WaveformError, read_waveform
from gumdrop_cells.stage.design import read_design
from gumdrop_cells.stage.foldcurrent import main, measure, residue_fold
from gumdrop_cells.stage.schematic import ota_fc

from approx import near
from drawn import wrdata
from test_residue import residue_waveform, standard

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fold_current  # noqa: E402

# amplify phases of standard(): p2 rises 1.1 ns after clk falls and ends where clk rises
WARM_UP_NS = (11.1, 20.0)
ZERO_NS = (31.1, 40.0)
POSITIVE_NS = (51.1, 60.0)
NEGATIVE_NS = (71.1, 80.0)
LONG_NS = (91.1, 120.0)
BIAS_UA = {"fn": 100.0, "fp": 120.0}
# the sink cascodes carry more than the fold cascodes at rest, so the outputs are pulled down by 40 and 30 uA
SINK_UA = {"sn": 140.0, "sp": 150.0}


def dip(center_ns, depth_ua, half_width_ns=0.1):
    """A triangle that takes depth_ua off the current at center_ns"""
    return lambda time_ns: depth_ua * max(0.0, 1 - abs(time_ns - center_ns) / half_width_ns)


def bump(center_ns, height_ua, half_width_ns=0.1):
    """A triangle that adds height_ua to the current at center_ns"""
    return lambda time_ns: -dip(center_ns, height_ua, half_width_ns)(time_ns)


def fold_waveform(path, dips=None, skip=None):
    """The drawn residue waveform with each cascode's current: its rest value less its dips, in A.
    A bump is a negative dip. skip leaves out one current's column."""
    columns = read_waveform(residue_waveform(path, standard()), ())
    names = [name for name in columns if name != "time"]
    dips = dips or {}
    rest = {**BIAS_UA, **SINK_UA}
    rows = []
    for index, time in enumerate(columns["time"]):
        currents = [1e-6 * (rest[node] - sum(cut(time * 1e9) for cut in dips.get(node, ()))) for node in rest]
        rows.append([time, *(columns[name][index] for name in names), *currents])
    written = [name if name.startswith("i(") else f"v({name})" for name in names]
    currents = [f"fold_{node}" for node in BIAS_UA] + [f"sink_{node}" for node in SINK_UA]
    if skip:
        drop = len(names) + 1 + currents.index(skip)
        rows = [row[:drop] + row[drop + 1:] for row in rows]
        currents.remove(skip)
    return wrdata(Path(path), [*written, *currents], rows)


def figures(path):
    return measure(read_waveform(path, foldcurrent.REQUIRED))


def test_a_flat_current_is_its_own_bias(tmp_path):
    result = figures(fold_waveform(tmp_path / "fold_current.txt"))
    assert result.fold_current_min_ua == pytest.approx(100.0, rel=1e-9)
    assert result.fold_current_bias_ua == pytest.approx(100.0, rel=1e-9)
    assert result.fold_current_min_share == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("fn_depth, fp_depth, least, bias", [
    # the fn cascode dips to 30 uA of 100 and fp to 80 of 120, then fn to 60 and fp to 30
    (70.0, 40.0, 30.0, 100.0),
    (40.0, 90.0, 30.0, 120.0),
])
def test_the_lesser_of_two_cascodes_is_taken_against_its_own_bias(tmp_path, fn_depth, fp_depth, least, bias):
    dips = {"fn": [dip(55.0, fn_depth)], "fp": [dip(75.0, fp_depth)]}
    result = figures(fold_waveform(tmp_path / "fold_current.txt", dips))
    assert result.fold_current_min_ua == pytest.approx(least, rel=1e-6)
    assert result.fold_current_bias_ua == pytest.approx(bias, rel=1e-6)
    assert result.fold_current_min_share == pytest.approx(least / bias, rel=1e-6)


@pytest.mark.parametrize("center_ns, counts", [
    (POSITIVE_NS[0] - 0.2, False), (POSITIVE_NS[0] + 0.1, True),
    (POSITIVE_NS[1] + 0.15, False), (POSITIVE_NS[1] - 0.1, True),
    (NEGATIVE_NS[0] + 2.0, True), (ZERO_NS[0] + 2.0, True), (LONG_NS[1] - 1.0, True),
    # the warm-up cycle before the zero-residue one, and a sample phase
    (WARM_UP_NS[0] + 2.0, False), (LONG_NS[0] - 5.0, False),
])
def test_a_dip_counts_only_inside_a_measured_amplify_phase(tmp_path, center_ns, counts):
    dips = {"fp": [dip(center_ns, 60.0)]}
    result = figures(fold_waveform(tmp_path / "fold_current.txt", dips))
    if counts:
        assert result.fold_current_min_ua == pytest.approx(60.0, rel=1e-6)
        assert result.fold_current_bias_ua == pytest.approx(120.0, rel=1e-6)
    else:
        assert result.fold_current_min_ua == pytest.approx(100.0, rel=1e-9)


def test_a_dip_across_the_start_of_p2_is_read_where_p2_rises(tmp_path):
    # 60 uA deep 0.15 ns before p2 rises, so the interpolated start sees 15 uA of it and every later sample less
    dips = {"fn": [dip(POSITIVE_NS[0] - 0.15, 60.0, half_width_ns=0.2)]}
    result = figures(fold_waveform(tmp_path / "fold_current.txt", dips))
    assert result.fold_current_min_ua == pytest.approx(100.0 - 15.0, rel=1e-3)


def test_a_cascode_without_current_at_zero_residue_fails(tmp_path):
    dips = {"fn": [dip(ZERO_NS[1], 110.0, half_width_ns=0.5)]}
    with pytest.raises(WaveformError, match="fold_fn carries -10 uA at the end of the zero-residue cycle"):
        figures(fold_waveform(tmp_path / "fold_current.txt", dips))


def test_printed_figures(tmp_path, capsys):
    path = fold_waveform(tmp_path / "fold_current.txt", {"fp": [dip(100.0, 96.0)]})
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # voutp: 150 - (120 - 96) uA at 100 ns
    assert printed == {"fold_current_min_ua": "24", "fold_current_bias_ua": "120", "fold_current_min_share": "0.2",
                       "pull_down_peak_ua": "126", "sink_current_ua": "150", "sink_over_peak": "1.19048"}


def test_a_waveform_without_the_fold_currents_fails(tmp_path, capsys):
    path = residue_waveform(tmp_path / "residue.txt", standard())
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "no column fold_fn" in captured.err and captured.out == ""


def test_a_garbled_fold_current_fails(tmp_path, capsys):
    path = fold_waveform(tmp_path / "fold_current.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " 1.2e-4uA"
    path.write_text("\n".join(lines) + "\n")
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "line 501: not a number" in captured.err and captured.out == ""


def test_a_missing_waveform_fails(tmp_path, capsys, monkeypatch):
    assert main([str(tmp_path / "fold_current.txt")]) == 1
    assert "No such file" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert "fold_current.txt: No such file" in capsys.readouterr().err


# the deck copy

def probed_devices(deck):
    return set(re.findall(r"@n\.xdut\.xota\.x(\w+)\.n(\w+)\[ids\]", deck))


def test_the_deck_probes_exactly_the_fold_and_sink_cascodes_of_the_design():
    design = read_design(ROOT / "design" / "residue_stage.toml")
    # fold cascodes: PMOS from a fold node to an output; sink cascodes: NMOS from an output to a sink
    expected = set()
    for line in ota_fc(design).splitlines():
        fields = line.split()
        if line.startswith("M") and fields[1] in ("voutp", "voutn") and \
                (fields[5], fields[3]) in {("sg13_lv_pmos", "fn"), ("sg13_lv_pmos", "fp"),
                                           ("sg13_lv_nmos", "sn"), ("sg13_lv_nmos", "sp")}:
            expected.add((fields[0].lower(), fields[5]))
    assert len(expected) == 4

    deck = residue_fold(design)
    assert probed_devices(deck) == expected
    lines = deck.splitlines()
    assert lines[0].startswith("residue_fold: generated by gumdrop_cells.stage.foldcurrent")
    save = [line for line in lines if line.startswith("save ")]
    assert len(save) == 1 and save[0].startswith("save all ") and probed_devices(save[0]) == expected
    assert lines.index(save[0]) < lines.index("run") < min(index for index, line in enumerate(lines)
                                                          if line.startswith(("let fold_", "let sink_")))
    written = next(line for line in lines if line.startswith("wrdata")).split()
    assert written[1] == "fold_current.txt" and written[-4:] == ["fold_fn", "fold_fp", "sink_sn", "sink_sp"]

    # each output's two cascodes
    lets = dict(re.findall(r"^let (\w+) = @n\.xdut\.xota\.x(\w+)\.", deck, flags=re.M))
    drains = {fields[0].lower(): fields[1] for fields in map(str.split, ota_fc(design).splitlines())
              if fields and fields[0].startswith("M")}
    assert {name: drains[instance] for name, instance in lets.items()} == \
        {"fold_fn": "voutn", "sink_sn": "voutn", "fold_fp": "voutp", "sink_sp": "voutp"}

    # every other line as the bench has it
    bench = (ROOT / "benches" / "residue.sp").read_text().splitlines()
    assert [line for line in lines[1:] if not line.startswith(("save ", "let fold_", "let sink_", "wrdata"))] == \
        [line for line in bench[1:] if not line.startswith("wrdata")]


def test_a_design_without_a_fold_cascode_on_fn_fails(monkeypatch):
    design = read_design(ROOT / "design" / "residue_stage.toml")

    def without_fn_cascode(design):
        return re.sub(r"^(M\d+ voutn \S+) fn ", r"\1 fx ", ota_fc(design), flags=re.M)

    monkeypatch.setattr(foldcurrent, "ota_fc", without_fn_cascode)
    with pytest.raises(ValueError, match="ota_fc has no fold cascode .sg13_lv_pmos. with its source on fn"):
        residue_fold(design)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^(M\d+ voutp \S+) sp ", r"\1 sx ", "ota_fc has no sink cascode .sg13_lv_nmos. with its source on sp"),
    (r"^(M\d+ voutn \S+) sn (.*)$", r"\1 sn \2\n\1 sn \2",
     "ota_fc has 2 instead of one sink cascode .sg13_lv_nmos. with its source on sn"),
    (r"^(M\d+) voutn (\S+ sn )", r"\1 vouty \2",
     "ota_fc's cascodes on fn and sn drain to voutn and vouty, where both must drain to voutn"),
])
def test_a_design_without_one_sink_cascode_on_each_output_fails(monkeypatch, pattern, replacement, message):
    design = read_design(ROOT / "design" / "residue_stage.toml")

    def changed(design):
        text, count = re.subn(pattern, replacement, ota_fc(design), flags=re.M)
        assert count == 1
        return text

    monkeypatch.setattr(foldcurrent, "ota_fc", changed)
    with pytest.raises(ValueError, match=message):
        residue_fold(design)


# the pull-down of each output and the sink on its side

def test_pull_down_peak_and_sink_by_hand(tmp_path):
    # at 55 ns the fn cascode has lost 60 uA and the sn cascode gained 25
    dips = {"fn": [dip(55.0, 60.0)], "sn": [bump(55.0, 25.0)]}
    result = figures(fold_waveform(tmp_path / "fold_current.txt", dips))
    peak = (140.0 + 25.0) - (100.0 - 60.0)
    assert peak == 125.0
    assert result.pull_down_peak_ua == near(peak, 1e-6)
    assert result.sink_current_ua == near(140.0, 1e-9)
    assert result.sink_over_peak == near(140.0 / 125.0, 1e-6)
    # the existing figures as they were
    assert result.fold_current_min_ua == near(40.0, 1e-6)
    assert result.fold_current_bias_ua == near(100.0, 1e-9)


@pytest.mark.parametrize("changes, peak, sink", [
    # voutn is pulled down by 40 + fn's dip or sn's rise, and voutp by 30 + fp's dip or sp's rise
    ({"fn": [dip(55.0, 70.0)], "fp": [dip(75.0, 90.0)]}, 120.0, 150.0),
    ({"fn": [dip(55.0, 90.0)], "fp": [dip(75.0, 70.0)]}, 130.0, 140.0),
    ({"sn": [bump(75.0, 50.0)], "sp": [bump(95.0, 80.0)]}, 110.0, 150.0),
    ({"sn": [bump(75.0, 80.0)], "sp": [bump(95.0, 50.0)]}, 120.0, 140.0),
], ids=["fold_dips", "fold_dips_swapped", "sink_rises", "sink_rises_swapped"])
def test_the_greater_pull_down_is_taken_with_the_sink_on_its_side(tmp_path, changes, peak, sink):
    result = figures(fold_waveform(tmp_path / "fold_current.txt", changes))
    assert result.pull_down_peak_ua == near(peak, 1e-6)
    assert result.sink_current_ua == near(sink, 1e-9)
    assert result.sink_over_peak == near(sink / peak, 1e-6)


@pytest.mark.parametrize("center_ns, counts", [
    (POSITIVE_NS[0] - 0.2, False), (POSITIVE_NS[0] + 0.1, True),
    (NEGATIVE_NS[1] + 0.15, False), (NEGATIVE_NS[1] - 0.1, True),
    (WARM_UP_NS[0] + 2.0, False), (LONG_NS[0] - 5.0, False), (LONG_NS[1] - 1.0, True),
])
def test_a_pull_down_counts_only_inside_a_measured_amplify_phase(tmp_path, center_ns, counts):
    dips = {"sp": [bump(center_ns, 100.0)]}
    result = figures(fold_waveform(tmp_path / "fold_current.txt", dips))
    if counts:
        assert result.pull_down_peak_ua == near(130.0, 1e-6)
        assert result.sink_current_ua == near(150.0, 1e-9)
    else:
        # the rest difference on voutn
        assert result.pull_down_peak_ua == near(40.0, 1e-9)
        assert result.sink_current_ua == near(140.0, 1e-9)


def test_the_sink_current_is_read_at_the_end_of_the_zero_residue_cycle(tmp_path):
    # the sn cascode is 30 uA high where the zero-residue cycle ends and the positive step pulls voutn down
    dips = {"sn": [bump(ZERO_NS[1], 30.0, half_width_ns=0.5)], "fn": [dip(55.0, 80.0)]}
    result = figures(fold_waveform(tmp_path / "fold_current.txt", dips))
    assert result.sink_current_ua == near(170.0, 1e-6)
    assert result.pull_down_peak_ua == near(120.0, 1e-6)


@pytest.mark.parametrize("margin_ua", [-5.0, 0.0, 1.0])
def test_outputs_that_are_never_pulled_down_fail(tmp_path, margin_ua):
    # each sink cascode carries margin_ua more than its fold cascode throughout
    dips = {"sn": [lambda time_ns: 40.0 - margin_ua], "sp": [lambda time_ns: 30.0 - margin_ua]}
    path = fold_waveform(tmp_path / "fold_current.txt", dips)
    if margin_ua > 0:
        assert figures(path).pull_down_peak_ua == near(margin_ua, 1e-6)
    else:
        with pytest.raises(WaveformError, match=f"neither output is pulled down .* {margin_ua:g} uA"):
            figures(path)


def test_a_sink_cascode_without_current_at_zero_residue_fails(tmp_path):
    dips = {"sp": [dip(ZERO_NS[1], 160.0, half_width_ns=0.5)]}
    with pytest.raises(WaveformError, match="sink_sp carries -10 uA at the end of the zero-residue cycle"):
        figures(fold_waveform(tmp_path / "fold_current.txt", dips))


@pytest.mark.parametrize("column", ["sink_sn", "sink_sp"])
def test_a_waveform_without_a_sink_current_fails(tmp_path, capsys, column):
    path = fold_waveform(tmp_path / "fold_current.txt", skip=column)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert f"no column {column}" in captured.err and captured.out == ""


def test_a_garbled_sink_current_fails(tmp_path, capsys):
    path = fold_waveform(tmp_path / "fold_current.txt")
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    fields[-2] = "1.4e-4.0"
    lines[700] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "line 701: not a number" in captured.err and captured.out == ""


# the corner table

def row(share, ratio=1.5, least=20.0):
    return {"fold_current_min_ua": least, "fold_current_bias_ua": 100.0, "fold_current_min_share": share,
            "pull_down_peak_ua": 100.0, "sink_current_ua": 100.0 * ratio, "sink_over_peak": ratio}


@pytest.mark.parametrize("first, second", [(0.199, 0.2), (0.2, 0.199)])
def test_the_table_names_every_share_below_a_fifth_and_only_those(first, second):
    values = {("tt", 0): row(first, least=19.9), ("ss", 85): row(second)}
    text = fold_current.record(values, "python3 scripts/fold_current.py")
    low = "tt 0 C" if first < 0.2 else "ss 85 C"
    assert text.startswith("<!-- Generated by scripts/fold_current.py")
    assert f"The share is below 0.2 at {low}." in text
    assert "| tt | 0 | 19.9 | 100 | " in text and "Made by `python3 scripts/fold_current.py`." in text


def test_the_table_says_when_every_share_holds():
    values = {("ff", 0): row(0.2)}
    assert "The share is 0.2 or more at every corner and temperature." in fold_current.record(values, "command")


@pytest.mark.parametrize("first, second", [(1.299, 1.301), (1.301, 1.299)])
def test_the_table_names_every_sink_below_1_3_times_the_peak_and_only_those(first, second):
    values = {("ff", 0): row(0.3, first), ("ff", 85): row(0.3, second)}
    text = fold_current.record(values, "command")
    low = "ff 0 C" if first < 1.3 else "ff 85 C"
    assert f"The sink current is below 1.3 times the peak pull-down at {low}." in text
    assert "The share is 0.2 or more at every corner and temperature." in text
    assert "| ff | 0 | 20 | 100 | 0.3 | 100 | " in text and f"| {first:.3g} |" in text


def test_the_table_says_when_every_sink_holds():
    values = {("ff", 0): row(0.3, 1.3), ("tt", 85): row(0.3, 2.0)}
    text = fold_current.record(values, "command")
    assert "The sink current is 1.3 times the peak pull-down or more at every corner and temperature." in text
