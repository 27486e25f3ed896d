import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import corner_table  # noqa: E402
import pair_choice  # noqa: E402
import quartered_pair  # noqa: E402
import sizing_steps  # noqa: E402
from gumdrop_cells.stage.design import read_design, surrounding_tables  # noqa: E402
from gumdrop_cells.stage.schematic import ota_fc  # noqa: E402


def test_a_figure_just_past_a_least_value_is_missed_and_at_it_met():
    row = {"min": 55}
    assert corner_table.judged(row, 55.0) == "met"
    assert corner_table.judged(row, 54.999) == "missed"


def test_a_figure_just_past_a_greatest_value_is_missed_and_at_it_met():
    row = {"max": 2.5}
    assert corner_table.judged(row, 2.5) == "met"
    assert corner_table.judged(row, 2.501) == "missed"


def test_a_shortened_summary_is_read_from_the_run_logs(tmp_path):
    output = "booster tt temp=0.0: output_cm_v=0.6, booster_fn_unity_hz=1.5e8, booster_sn_m6_sat_margin_mv=325.68 and 33 more\n"
    runs = corner_table.printed(output, "booster")
    assert corner_table.SHORTENED.search(runs["tt temp=0.0"]["booster_sn_m6_sat_margin_mv"])
    folder = tmp_path / "build" / "signoff" / "stage.sim.booster" / "spec" / "booster" / "tt_temp_0.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("output_cm_v = 0.6\nbooster_sn_m6_sat_margin_mv = 325.68\nbooster_sp_m6_sat_margin_mv = 12\n")
    found = corner_table.logged("signoff/stage.toml", "booster", "tt temp=0.0", root=tmp_path)
    assert found == {"output_cm_v": "0.6", "booster_sn_m6_sat_margin_mv": "325.68", "booster_sp_m6_sat_margin_mv": "12"}


def test_a_shortened_summary_without_its_run_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no run.log"):
        corner_table.logged("signoff/stage.toml", "booster", "ff temp=85.0", root=tmp_path)


def test_a_whole_summary_is_not_taken_for_a_shortened_one():
    runs = corner_table.printed("clocks ff temp=0.0: clock_gap_ns=0.25, p1_duty=0.45\n", "clocks")
    assert not any(corner_table.SHORTENED.search(value) for value in runs["ff temp=0.0"].values())


def test_a_row_without_bounds_is_measured_and_a_stretch_row_says_so():
    assert corner_table.status({"stretch": True}, 3.93) == "measured"
    assert corner_table.status({"max": 0.5, "stretch": True}, 0.6) == "missed (stretch)"
    assert corner_table.status({"max": 0.5}, 0.4) == "met"


def test_the_limits_are_the_locked_rows_and_corners():
    rows, corner_names = corner_table.limits("signoff/residue_stage.toml")
    assert corner_names == ["tt", "ss", "ff"]
    assert rows["dc_gain"]["min"] == 55 and rows["offset_sigma"]["max"] == 2.5


def test_printed_figures_of_runs_without_mismatch_are_read_and_mismatch_runs_left_out():
    output = ("ota_ac tt temp=0: output_cm_v=0.60035, dc_gain_db=60.224\n"
              "offset tt temp=0 mismatch: offset_mv=-2.0..2.2(sigma 1.1)\n"
              "row dc_gain, met on the schematic\n")
    assert corner_table.printed(output, "ota_ac") == {"tt temp=0": {"output_cm_v": "0.60035", "dc_gain_db": "60.224"}}
    assert corner_table.printed(output, "offset") == {}


def test_a_run_that_writes_no_values_table_fails(tmp_path):
    with pytest.raises(RuntimeError, match="failed"):
        corner_table.simulate("signoff/residue_stage.toml", "no_such_bench", "tt", root=tmp_path)


def test_every_row_of_a_bench_is_expected_at_each_temperature_and_mismatch_rows_by_their_statistic():
    rows, _ = corner_table.limits("signoff/residue_stage.toml")
    residue = corner_table.expected_values(rows, "residue", "ss")
    assert ("gain_error", "ss temp=0") in residue and ("clock_gap", "ss temp=85") in residue
    assert len(residue) == 8 * 2
    assert corner_table.expected_values(rows, "offset", "tt") == [("offset_sigma", "tt temp=0, sigma of 40 samples"),
                                                                 ("offset_sigma", "tt temp=85, sigma of 40 samples")]


@pytest.mark.parametrize("values, kept", [(2, True), (1, False)])
def test_a_run_that_misses_a_row_is_kept_only_with_every_value(tmp_path, monkeypatch, values, kept):
    # signoff sim exits 1 when a row is missed, and a voided run leaves its line out of values.csv
    folder = tmp_path / "build" / "signoff" / "residue_stage.sim.residue" / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", "gain_error,tt temp=0,1.8,%,schematic",
             "gain_error,tt temp=85,5.3,%,schematic"]
    (folder / "values.csv").write_text("\n".join(lines[:1 + values]) + "\n")
    finished = subprocess.CompletedProcess([], 1, stdout="row gain_error, missed on the schematic\n", stderr="")
    monkeypatch.setattr(corner_table.subprocess, "run", lambda *args, **kwargs: finished)
    expected = [("gain_error", "tt temp=0"), ("gain_error", "tt temp=85")]
    if kept:
        _, rows, _ = corner_table.simulate("signoff/residue_stage.toml", "residue", "tt", tmp_path, expected=expected)
        assert len(rows) == 2
    else:
        with pytest.raises(RuntimeError, match="failed"):
            corner_table.simulate("signoff/residue_stage.toml", "residue", "tt", tmp_path, expected=expected)


@pytest.mark.parametrize("note", [None, "The load switches are ideal."])
def test_a_note_stands_under_the_generated_header_and_only_when_given(tmp_path, monkeypatch, note):
    runs = {"tt temp=85": {"settling_error_pct": "0.16623"}}
    monkeypatch.setattr(corner_table, "row_figures",
                        lambda *args: iter([("signoff sim ...", "settling_error", "tt temp=85", 0.16623, runs)]))
    out = tmp_path / "table.md"
    arguments = ["--out", str(out), "residue"] + (["--note", note] if note else [])
    assert corner_table.main(arguments) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by scripts/corner_table.py")
    if note:
        assert lines[1:4] == ["", note, ""]
    else:
        assert lines[1] == "" and lines[2].startswith("| Row |")
    assert "| settling_error | at most 0.5 | tt temp=85 | 0.1662 | % | met |" in out.read_text()


def test_the_quartered_design_divides_only_the_input_width():
    text = (ROOT / "design" / "residue_stage.toml").read_text()
    quartered, width = quartered_pair.quartered(text)
    original = read_design(ROOT / "design" / "residue_stage.toml")
    assert width == pytest.approx(original.ota["input"].w / 4)
    changed = [line for line, before in zip(quartered.splitlines(), text.splitlines()) if line != before]
    assert len(changed) == 1 and changed[0].startswith("input = {w = ")


def test_a_design_without_an_input_size_cannot_be_quartered():
    with pytest.raises(ValueError, match="no input size"):
        quartered_pair.quartered('kit = "ihp-sg13g2"\n[ota]\n')


def plain_design(tmp_path, text):
    path = tmp_path / "plain.toml"
    path.write_text(text)
    return read_design(path)


def test_the_sizing_steps_are_the_plain_ota_with_cmfb_on_every_sink_unit(tmp_path):
    design = plain_design(tmp_path, sizing_steps.design_text(sizing_steps.landed()))
    assert not design.boosted and design.cmfb_units == design.sink_units
    text = ota_fc(design)
    assert " booster_" not in text
    gates = {fields[3]: fields[2] for fields in map(str.split, text.splitlines())
             if fields[0].startswith("M") and fields[3] in ("fn", "fp", "sn", "sp")}
    assert gates == {"fn": "vbfoldc", "fp": "vbfoldc", "sn": "vbcasc", "sp": "vbcasc"}
    sinks = [fields[2] for fields in map(str.split, text.splitlines())
             if fields[0].startswith("M") and fields[1] in ("sn", "sp")]
    assert sinks == ["cmfb", "cmfb"]


def test_the_pair_choice_measures_the_pair_that_the_sizing_steps_landed_on(tmp_path):
    nmos = plain_design(tmp_path, pair_choice.plain(pair_choice.CASES["nmos"]["design"]()))
    assert nmos == plain_design(tmp_path, sizing_steps.design_text(sizing_steps.landed()))
    # the boosted design kept that pair
    assert nmos.ota["input"] == read_design(ROOT / "design" / "residue_stage.toml").ota["input"]


def test_the_pmos_alternative_is_made_plain_with_cmfb_on_every_sink_unit(tmp_path):
    text = pair_choice.plain(pair_choice.CASES["pmos"]["design"]())
    design = plain_design(tmp_path, text + surrounding_tables(ROOT / "design" / "residue_stage.toml"))
    assert design.pair == "pmos" and not design.boosted
    assert design.cmfb_units == design.sink_units == 4


def test_the_pair_choice_refuses_a_boosted_design():
    with pytest.raises(ValueError, match="boosted is true"):
        pair_choice.plain('kit = "ihp-sg13g2"\n\n[ota]\npair = "nmos"\nboosted = true\nsink_units = 4\n')


def test_limits_follow_every_include_and_keep_the_added_corners(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "stage.limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 55\n')
    (tmp_path / "signoff" / "stage.toml").write_text('include = "signoff/stage.limits.toml"\n')
    (tmp_path / "signoff" / "crossings.toml").write_text(
        'include = "signoff/stage.toml"\n[[corner]]\nname = "ss_low"\n')
    rows, corners = corner_table.limits("signoff/crossings.toml", root=tmp_path)
    assert set(rows) == {"gain"}
    assert corners == ["tt", "ss", "ss_low"]
    assert corner_table.limits("signoff/stage.toml", root=tmp_path)[1] == ["tt", "ss"]


def test_limits_without_a_row_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "empty.toml").write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(ValueError, match="no \\[\\[spec\\]\\] row"):
        corner_table.limits("signoff/empty.toml", root=tmp_path)


def test_an_unknown_corner_is_refused(capsys):
    assert corner_table.main(["--out", "unused.md", "--corners", "nokit_low", "residue"]) == 1
    assert "has no corner nokit_low" in capsys.readouterr().err


def test_headroom_of_an_nmos_pair_by_hand():
    values = {"vds_fold": -0.25, "vds_sink": 0.2, "vdss_cascode": 0.15, "vdss_fold_cascode": -0.1,
              "vds_tail_cascode": 0.3, "vdss_tail_cascode": 0.12}
    margins = pair_choice.headroom(values, "nmos")
    # fold node at 0.95 V, sink node at 0.2 V
    assert margins["output cascode at 0.4 V"] == pytest.approx(0.05)
    assert margins["fold cascode at 0.8 V"] == pytest.approx(0.05)
    assert margins["tail cascode"] == pytest.approx(0.18)


def test_headroom_of_a_pmos_pair_turns_the_rails_over():
    values = {"vds_fold": 0.2, "vds_sink": -0.25, "vdss_cascode": -0.1, "vdss_fold_cascode": 0.15,
              "vds_tail_cascode": -0.3, "vdss_tail_cascode": -0.12}
    margins = pair_choice.headroom(values, "pmos")
    assert margins["fold cascode at 0.4 V"] == pytest.approx(0.05)
    assert margins["output cascode at 0.8 V"] == pytest.approx(0.05)


def test_an_information_table_keeps_only_the_corner_of_each_run(monkeypatch):
    def simulate(config, bench, corner, root, temps):
        runs = {"tt temp=0.0": {"clock_gap_ns": "0.3"}, "ff temp=0.0": {"clock_gap_ns": "0.24"}}
        return f"signoff sim {bench} --corner {corner} --at temp={temps}", [], runs
    monkeypatch.setattr(corner_table, "simulate", simulate)
    lines = corner_table.information_table("signoff/residue_stage.toml", ["clocks"], ["ff", "tt"], "0")
    assert lines[2:] == ["| clocks | ff temp=0.0 | clock_gap_ns = 0.24 | `signoff sim clocks --corner ff --at temp=0` |",
                         "| clocks | tt temp=0.0 | clock_gap_ns = 0.3 | `signoff sim clocks --corner tt --at temp=0` |"]
