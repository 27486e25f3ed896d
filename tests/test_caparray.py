import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from gumdrop_cells.kitlvs import MATCH, run_deck
from gumdrop_cells.layoutcheck import read_intent, run
from gumdrop_cells.primitives.caparray import array_rows, side_pattern
from gumdrop_cells.primitives.params import ParameterError, cell_parameters
from conftest import primitives_command

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "caparray"
FAULTS = ROOT / "tests" / "faults"
GROUPS = ["csp", "cap", "csn", "can"]
# a cell of a few units takes the kit's deck seconds
DECK_LIMIT_S = 120

SIGNOFF_CAPS = [{"name": "crp", "top": "crpt", "bottom": "crpb"}, {"name": "ccp", "top": "cmfb", "bottom": "ccp"},
                {"name": "ccn", "top": "cmfb", "bottom": "ccn"}, {"name": "crn", "top": "crnt", "bottom": "crnb"}]


def array(**changes):
    entry = {"generator": "cap_array", "unit": 5.75, "cs": 8, "ca": 2, "columns": 5}
    entry.update(changes)
    return entry


def cap_row(caps=None, **changes):
    entry = {"generator": "cap_row", "unit": 4.0, "caps": caps if caps is not None else SIGNOFF_CAPS}
    entry.update(changes)
    return entry


# parameter limits

def test_signoff_entries_pass():
    assert cell_parameters("x", array()) == {"name": "x", "generator": "cap_array", "unit": 5.75, "cs": 8, "ca": 2,
                                             "columns": 5}
    assert cell_parameters("y", cap_row())["caps"] == SIGNOFF_CAPS


@pytest.mark.parametrize("unit", [2.4, 75.0])
def test_units_at_the_limits_pass(unit):
    assert cell_parameters("x", array(unit=unit))["unit"] == pytest.approx(unit)


@pytest.mark.parametrize("unit, message", [
    (1.135, "below the kit's least 1.14 um"),
    # MIM.a holds from 1.14 um, but the kit's cmim draws too narrow a TopMetal1 up to 2.395 um
    (1.14, "TopMetal1"),
    (2.395, "TopMetal1"),
    (75.005, "above the kit's most 5625 um2"),
    (5.752, "grid"),
    ("wide", "length"),
])
def test_units_past_the_limits_fail(unit, message):
    for entry in (array(unit=unit), cap_row(unit=unit)):
        with pytest.raises(ParameterError, match=message):
            cell_parameters("x", entry)


@pytest.mark.parametrize("changes, message", [
    ({"ca": 3}, "cannot be placed in common centroid: ca = 3 is odd"),
    ({"cs": 7}, "cannot be placed in common centroid: cs = 7 is odd"),
    ({"columns": 4}, "cannot be placed in common centroid: cs \\+ ca = 10 units a side do not fill whole rows"),
    ({"columns": 10}, "cannot be placed in common centroid: 1 rows a side is odd"),
    ({"cs": 0}, "whole number"),
    ({"ca": 2.0}, "whole number"),
    ({"columns": True}, "whole number"),
    ({"pitch": 8.0}, "unknown keys pitch"),
])
def test_array_entries_that_fail(changes, message):
    with pytest.raises(ParameterError, match=message):
        cell_parameters("x", array(**changes))


def test_array_entry_without_a_key_fails():
    entry = array()
    del entry["columns"]
    with pytest.raises(ParameterError, match="missing key 'columns'"):
        cell_parameters("x", entry)


def caps(*nets):
    return [{"name": f"c{index}", "top": top, "bottom": bottom} for index, (top, bottom) in enumerate(nets)]


@pytest.mark.parametrize("value, message", [
    (caps(("a", "b"), ("a", "b")), "bottom net 'b' is on two caps"),
    (caps(("a", "a")), "top and bottom are both 'a'"),
    (caps(("a", "b"), ("b", "c")), "net 'b' is a top plate and a bottom plate"),
    (caps(("a", "b"), ("c", "d"), ("a", "e")), "top net 'a' must be neighbours"),
    (caps(("vss", "b")), "vss is the ring's net"),
    (caps(("a b", "c")), "letters, digits and _"),
    ([{"name": "c", "top": "a", "bottom": "b", "m": 2}], "exactly name, top and bottom"),
    ([{"name": "c", "top": "a"}], "exactly name, top and bottom"),
    ([], "non-empty array"),
    ("c0", "non-empty array"),
])
def test_row_entries_that_fail(value, message):
    with pytest.raises(ParameterError, match=message):
        cell_parameters("x", cap_row(value))


def test_row_names_given_twice_and_unknown_keys_fail():
    twice = [dict(cap, name="crp") for cap in SIGNOFF_CAPS[:2]]
    with pytest.raises(ParameterError, match="cap name 'crp' is given twice"):
        cell_parameters("x", cap_row(twice))
    with pytest.raises(ParameterError, match="unknown keys rows"):
        cell_parameters("x", cap_row(rows=2))


# the command writes nothing when a parameter is wrong

@pytest.mark.parametrize("case, message", [
    ("odd_ca", "cannot be placed in common centroid: ca = 3 is odd"),
    ("odd_cs", "cannot be placed in common centroid: cs = 7 is odd"),
    ("rows_not_whole", "cannot be placed in common centroid: cs + ca = 10 units a side do not fill whole rows"),
    ("odd_rows", "cannot be placed in common centroid: 1 rows a side is odd"),
    ("unit_small", "unit = 1.1 um is below the kit's least 1.14 um"),
    ("unit_off_grid", "unit = 5.752 um is not on the 0.005 um grid"),
    ("unknown_key", "unknown keys pitch"),
    ("row_unit_small", "unit = 1.1 um is below the kit's least 1.14 um"),
    ("row_duplicate_name", "cap name 'crp' is given twice"),
    ("row_top_is_bottom", "top and bottom are both 'ccp'"),
])
def test_command_refuses_the_case_and_writes_nothing(case, message, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    result = primitives_command(CASES / f"{case}.toml", out)
    assert result.returncode == 2
    assert result.stderr.startswith("error: ")
    assert message in result.stderr
    assert list(out.iterdir()) == []


# placement

def test_signoff_side_pattern_puts_ca_in_the_middle_column():
    assert side_pattern(8, 2, 5) == [list("ssass"), list("ssass")]
    assert [side for side, _ in array_rows(8, 2, 5)] == ["p", "n", "n", "p"]


@pytest.mark.parametrize("cs, ca, columns", [(8, 2, 5), (12, 4, 4), (6, 2, 2), (16, 4, 5), (2, 6, 2)])
def test_every_group_shares_the_array_centre(cs, ca, columns):
    rows = array_rows(cs, ca, columns)
    centre = (Fraction(len(rows) - 1, 2), Fraction(columns - 1, 2))
    for group, wanted in zip(GROUPS, (cs, ca, cs, ca)):
        places = [(row, column) for row, (_, groups) in enumerate(rows) for column, name in enumerate(groups)
                  if name == group]
        assert len(places) == wanted
        assert (Fraction(sum(row for row, _ in places), wanted),
                Fraction(sum(column for _, column in places), wanted)) == centre


def test_ca_takes_the_centre_most_columns():
    # four columns have two middle columns, 1 and 2; two Ca pairs fill them in the rows nearest the middle
    pattern = side_pattern(12, 4, 4)
    places = {(row, column) for row, line in enumerate(pattern) for column, role in enumerate(line) if role == "a"}
    assert places == {(1, 1), (2, 2), (1, 2), (2, 1)}


# built cells

def files(built, cell):
    return built / "gds" / f"{cell}.gds", built / "cells" / f"{cell}.intent.toml"


def layout_check(gds, intent):
    return subprocess.run([sys.executable, "-m", "gumdrop_cells.layoutcheck", str(gds), str(intent)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["cap_array", "cap_cmfb"])
def test_built_cell_passes_the_layout_check(built, cell):
    result = layout_check(*files(built, cell))
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == f"layout check {cell}: PASS"


@pytest.mark.slow
def test_array_units_groups_and_dummies_from_the_gds(built):
    report = run(*files(built, "cap_array"))
    assert report.findings == []
    assert [len(report.groups[name].units) for name in GROUPS] == [8, 2, 8, 2]
    assert len({report.groups[name].centroid for name in GROUPS}) == 1
    rows, columns = 2 * (8 + 2) // 5, 5
    assert sum(unit.dummy for unit in report.units) == (rows + 2) * (columns + 2) - 20
    assert {(unit.top, unit.bottom) for unit in report.units if unit.dummy} == {("vss", "vss")}


@pytest.mark.slow
def test_cmfb_row_has_one_unit_a_cap(built):
    report = run(*files(built, "cap_cmfb"))
    assert {name: len(result.units) for name, result in report.groups.items()} == {
        "crp": 1, "ccp": 1, "ccn": 1, "crn": 1}
    assert [(unit.top, unit.bottom) for unit in sorted(report.units, key=lambda unit: unit.x)] == [
        ("crpt", "crpb"), ("cmfb", "ccp"), ("cmfb", "ccn"), ("crnt", "crnb")]


@pytest.mark.slow
def test_schematics_put_the_top_plate_first(built):
    lines = (built / "cells" / "cap_array.cdl").read_text().splitlines()
    assert lines[1] == ".SUBCKT cap_array sp sn bsp bap bsn ban vss"
    devices = [line.split() for line in lines if line.startswith("C")]
    assert all(device[3:] == ["cap_cmim", "w=5.75u", "l=5.75u", "m=1"] for device in devices)
    pairs = [tuple(device[1:3]) for device in devices]
    assert [pairs.count(pair) for pair in [("sp", "bsp"), ("sp", "bap"), ("sn", "bsn"), ("sn", "ban"),
                                           ("vss", "vss")]] == [8, 2, 8, 2, 22]
    lines = (built / "cells" / "cap_cmfb.cdl").read_text().splitlines()
    assert lines[1] == ".SUBCKT cap_cmfb crpt crpb cmfb ccp ccn crnt crnb vss"
    assert lines[3] == "C2 cmfb ccp cap_cmim w=4u l=4u m=1"


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["cap_array", "cap_cmfb"])
def test_kit_lvs_matches_the_built_cell(built, tmp_path, cell):
    verdict = run_deck(built / "gds" / f"{cell}.gds", built / "cells" / f"{cell}.cdl", cell, tmp_path,
                       timeout=DECK_LIMIT_S)
    assert verdict.state == MATCH, verdict.line(cell)


# planted faults

@pytest.mark.slow
def test_exchanged_units_move_the_centroids(tmp_path):
    project = tmp_path / "project"
    for folder in ("gumdrop_cells", "scripts", "design"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", project)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "cap_units_exchanged.patch")], cwd=project,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    out = tmp_path / "out"
    subprocess.run([sys.executable, "-m", "gumdrop_cells.primitives", "--out", str(out), "cap_array"],
                   cwd=project, check=True)

    report = run(*files(out, "cap_array"))
    assert [len(report.groups[name].units) for name in GROUPS] == [8, 2, 8, 2]
    assert any(finding.startswith("matched array: centroids differ") for finding in report.findings)
    result = layout_check(*files(out, "cap_array"))
    assert result.returncode == 1
    assert "matched array: centroids differ" in result.stdout


@pytest.mark.slow
def test_erased_dummy_unit_is_named_with_its_place(built, tmp_path):
    gds, intent = files(built, "cap_array")
    (tmp_path / "gds").mkdir()
    shutil.copy(gds, tmp_path / "gds" / gds.name)
    shutil.copy(intent, tmp_path / intent.name)
    subprocess.run([sys.executable, str(FAULTS / "erase_from_gds.py"), f"gds/{gds.name}", intent.name,
                    "dummy", "row0_col3"], cwd=tmp_path, check=True)

    x1, y1, x2, y2 = next(dummy.box for dummy in read_intent(intent).dummies if dummy.name == "row0_col3")
    findings = run(tmp_path / "gds" / gds.name, tmp_path / intent.name).findings
    place = f"{(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}"
    assert findings == [f"dummy row0_col3: missing at {place}", f"dummy ring: no capacitor unit at {place} of the 7 by 6 grid"]


# intent files missing or garbled

@pytest.mark.slow
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('top = "sp"\nbottom = "bsp"', 'top = "sp"\nbottom = "bsp"\ngate = "sp"', 1),
     "gate is no terminal of a cmim group"),
    (lambda text: text.replace("units = 8", "units = 0", 1), "units must be a positive integer"),
    (lambda text: text.replace('device = "cmim"', 'device = "mim"', 1), "device 'mim' is not one of"),
])
def test_garbled_intent_of_the_array_cannot_run(built, tmp_path, edit, message):
    gds, intent = files(built, "cap_array")
    edited = tmp_path / intent.name
    text = intent.read_text()
    assert edit(text) != text
    edited.write_text(edit(text))
    result = layout_check(gds, edited)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.slow
def test_missing_intent_of_the_array_cannot_run(built, tmp_path):
    result = layout_check(files(built, "cap_array")[0], tmp_path / "cap_array.intent.toml")
    assert result.returncode == 2
    assert "no such intent file" in result.stderr
