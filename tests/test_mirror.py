import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from gumdrop_cells.kit import GRID_UM
from gumdrop_cells.layoutcheck import read_intent, run
from gumdrop_cells.primitives.mirror import around_reference, finger_order, matched_sets
from gumdrop_cells.primitives.params import ParameterError, cell_parameters
from conftest import primitives_command

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror"
FAULT = ROOT / "tests" / "faults" / "mirror_finger_to_end.patch"
CELLS = ["mirror_cascode_n", "mirror_cascode_p"]
BRANCHES = ["r", "a", "b"]


def mirror(**changes):
    entry = {"generator": "mirror_cascode", "device": "nmos", "w": 2.0, "l": 1.0, "wc": 2.0, "lc": 0.5,
             "ratios": [1, 2, 2], "unit_fingers": 1}
    entry.update(changes)
    return entry


# parameters

def test_sign_off_sizes_read_with_their_branches():
    checked = cell_parameters("m", mirror())
    assert checked["branches"] == [("r", 1, 1), ("a", 2, 2), ("b", 2, 2)]
    assert cell_parameters("m", mirror(unit_fingers=2))["branches"] == [("r", 1, 2), ("a", 2, 4), ("b", 2, 4)]
    names = [branch for branch, _, _ in cell_parameters("m", mirror(ratios=[1] * 26, unit_fingers=2))["branches"]]
    assert names[:3] == ["r", "a", "b"] and names[-3:] == ["x", "y", "z"] and "r" not in names[1:]


@pytest.mark.parametrize("ratios, message", [
    ([1, 2.5, 2.5], "ratios\\[1\\] must be a whole number"),
    ([1, 2.0, 2.0], "ratios\\[1\\] must be a whole number"),
    ([1, "2", "2"], "ratios\\[1\\] must be a whole number"),
    ([True, 2, 2], "ratios\\[0\\] must be a whole number"),
    ([1, 0, 0], "ratios\\[1\\] must be a whole number"),
    ([1, -2, -2], "ratios\\[1\\] must be a whole number"),
    ([2], "at least two branches"),
    ([], "at least two branches"),
    ("1 2 2", "at least two branches"),
    ([1] * 27, "at most 26"),
])
def test_ratios_that_are_no_whole_numbers_or_too_few_fail(ratios, message):
    with pytest.raises(ParameterError, match=message):
        cell_parameters("m", mirror(ratios=ratios))


@pytest.mark.parametrize("ratios, unit", [([1, 1, 2], 1), ([1, 3, 3], 1), ([2, 1, 1], 1), ([3, 3], 1), ([1, 3, 3], 3)])
def test_more_than_one_odd_count_cannot_be_placed(ratios, unit):
    with pytest.raises(ParameterError, match="cannot be placed in common centroid"):
        cell_parameters("m", mirror(ratios=ratios, unit_fingers=unit))


@pytest.mark.parametrize("ratios, unit", [([1, 3, 3], 2), ([3, 2, 2], 1), ([2, 4, 4], 1), ([1, 1], 2)])
def test_one_odd_count_or_none_is_placed(ratios, unit):
    assert cell_parameters("m", mirror(ratios=ratios, unit_fingers=unit))["ratios"] == ratios


@pytest.mark.parametrize("unit", [0, -1, 1.0, True, "1", None])
def test_unit_fingers_that_are_no_count_fail(unit):
    with pytest.raises(ParameterError, match="unit_fingers must be a whole number"):
        cell_parameters("m", mirror(unit_fingers=unit))


@pytest.mark.parametrize("key", ["w", "wc"])
def test_widths_at_the_kit_least_pass_and_just_below_fail(key):
    assert cell_parameters("m", mirror(**{key: 0.15}))[key] == pytest.approx(0.15)
    with pytest.raises(ParameterError, match=f"{key} = 0.145 um is below the kit's least"):
        cell_parameters("m", mirror(**{key: 0.145}))


@pytest.mark.parametrize("key", ["l", "lc"])
def test_lengths_at_the_least_that_fits_pass_and_just_below_fail(key):
    # gate 0.34 um in, strip edge 0.23 um in, Via1 pad 0.29 um: 0.34 + 0.43 / 2 - 0.145 - 0.23 = 0.18 um
    assert cell_parameters("m", mirror(**{key: 0.43}))[key] == pytest.approx(0.43)
    with pytest.raises(ParameterError, match=f"{key} = 0.425 um does not fit.*0.177 um.*0.43 um or more"):
        cell_parameters("m", mirror(**{key: 0.425}))
    with pytest.raises(ParameterError, match="below the kit's least"):
        cell_parameters("m", mirror(**{key: 0.125}))


def test_unknown_and_missing_keys_and_devices_fail():
    with pytest.raises(ParameterError, match="unknown keys fingers, pitch"):
        cell_parameters("m", mirror(pitch=1.6, fingers=4))
    entry = mirror()
    del entry["lc"]
    with pytest.raises(ParameterError, match="missing key 'lc'"):
        cell_parameters("m", entry)
    with pytest.raises(ParameterError, match="device 'nfet' is unknown"):
        cell_parameters("m", mirror(device="nfet"))
    with pytest.raises(ParameterError, match="wc must be a length"):
        cell_parameters("m", mirror(wc="wide"))


@pytest.mark.parametrize("case, message", [
    ("ratio_fraction", "ratios[1] must be a whole number of 1 or more, not 2.5"),
    ("ratio_text", "ratios[1] must be a whole number of 1 or more, not '2'"),
    ("ratio_true", "ratios[0] must be a whole number of 1 or more, not True"),
    ("ratio_zero", "ratios[1] must be a whole number of 1 or more, not 0"),
    ("ratio_negative", "ratios[1] must be a whole number of 1 or more, not -2"),
    ("one_branch", "ratios must list at least two branches"),
    ("odd_counts", "cannot be placed in common centroid: branches r (1), a (1)"),
    ("odd_threes", "cannot be placed in common centroid: branches r (1), a (3), b (3)"),
    ("narrow_w", "w = 0.145 um is below the kit's least 0.15 um"),
    ("short_lc", "lc = 0.425 um does not fit"),
    ("unknown_key", "unknown keys pitch"),
])
def test_command_rejects_bad_mirrors_and_writes_nothing(case, message, tmp_path):
    out = tmp_path / "out"
    result = primitives_command(CASES / f"{case}.toml", out)
    assert result.returncode == 2
    assert result.stderr.startswith("error: bad_mirror: ")
    assert message in result.stderr
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


# finger order

def centroids(order):
    return {name: Fraction(sum(index for index, slot in enumerate(order) if slot == name), order.count(name))
            for name in set(order)}


@pytest.mark.parametrize("counts", [
    {"r": 1, "a": 2, "b": 2},
    {"r": 2, "a": 4, "b": 4},
    {"r": 4, "a": 2, "b": 2},
    {"r": 3, "a": 2, "b": 2},
    {"r": 2, "a": 2, "b": 2, "c": 6},
    {"r": 1, "a": 8},
])
def test_every_branch_centroid_is_the_row_middle(counts):
    order = finger_order(counts)
    assert {name: order.count(name) for name in counts} == counts
    middle = Fraction(len(order) - 1, 2)
    assert centroids(order) == dict.fromkeys(counts, middle)
    assert order == order[::-1]


def test_order_of_one_to_two_to_two():
    assert finger_order({"r": 1, "a": 2, "b": 2}) == list("barab")
    assert finger_order({"r": 2, "a": 4, "b": 4}) == list("barbaabrab")


def test_order_spreads_a_long_reference_between_the_outputs():
    assert finger_order({"r": 3, "a": 2, "b": 2}) == list("brararb")


@pytest.mark.parametrize("counts", [{"r": 1, "a": 1, "b": 2}, {"r": 1, "a": 3, "b": 3}, {"r": 2, "a": 3, "b": 1}])
def test_order_refuses_two_odd_counts(counts):
    with pytest.raises(ValueError, match="odd finger counts"):
        finger_order(counts)


def test_per_branch_lines_put_the_reference_between_the_outputs():
    assert around_reference(["r", "a", "b"]) == ["a", "r", "b"]
    assert around_reference(["r", "a"]) == ["a", "r"]
    assert around_reference(["r", "a", "b", "c"]) == ["a", "b", "r", "c"]


def test_matched_sets_of_equal_ratios():
    def sets(ratios):
        branches = cell_parameters("m", mirror(ratios=ratios, unit_fingers=2))["branches"]
        return [(matched.name, matched.groups, matched.wiring) for matched in matched_sets(branches)]

    assert sets([1, 2, 2]) == [("mirror", ["mr", "ma", "mb"], False), ("cascode", ["cr", "ca", "cb"], False),
                               ("mirror_outputs", ["ma", "mb"], True), ("cascode_outputs", ["ca", "cb"], True)]
    assert sets([1, 2])[2:] == []
    assert sets([2, 2])[2:] == [("mirror_outputs", ["mr", "ma"], True), ("cascode_outputs", ["cr", "ca"], True)]
    assert [name for name, _, _ in sets([4, 2, 4, 2])[2:]] == [
        "mirror_outputs_4", "cascode_outputs_4", "mirror_outputs_2", "cascode_outputs_2"]
    assert sets([4, 2, 4, 2])[4][1] == ["ma", "mc"]


# the built cells

def files(folder, cell):
    return folder / "gds" / f"{cell}.gds", folder / "cells" / f"{cell}.intent.toml"


@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_built_mirror_passes_the_layout_check_with_its_units(built, cell):
    report = run(*files(built, cell))
    assert report.findings == []
    for row in ("m", "c"):
        assert [len(report.groups[f"{row}{branch}"].units) for branch in BRANCHES] == [1, 2, 2]
    assert sum(unit.dummy for unit in report.units) == 4
    assert list(report.rings) == (["ptap"] if cell.endswith("_n") else ["ntap", "ptap"])


@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_built_mirror_centroids_coincide(built, cell):
    report = run(*files(built, cell))
    step = round(Fraction(repr(GRID_UM)) / report.dbu)
    for row in ("m", "c"):
        places = [report.groups[f"{row}{branch}"].centroid for branch in BRANCHES]
        for x, y in places:
            assert abs(x - places[0][0]) <= step and abs(y - places[0][1]) <= step
    for branch in BRANCHES:
        assert abs(report.groups[f"m{branch}"].centroid[0] - report.groups[f"c{branch}"].centroid[0]) <= step
        assert report.groups[f"c{branch}"].centroid[1] > report.groups[f"m{branch}"].centroid[1]


@pytest.mark.slow
@pytest.mark.parametrize("cell, rails, bulk", [("mirror_cascode_n", "vss", "sub"), ("mirror_cascode_p", "vdd vss", "nw")])
def test_schematic_and_intent_of_the_mirror(built, cell, rails, bulk):
    lines = (built / "cells" / f"{cell}.cdl").read_text().splitlines()
    assert lines[1] == f".SUBCKT {cell} g gc s xr xa xb dr da db {rails}"
    devices = [line.split() for line in lines if line.startswith("M")]
    rail = rails.split()[0]
    dummy = [rail] * 3
    mirror = {"r": ["xr", "g", "s"], "a": ["xa", "g", "s"], "b": ["xb", "g", "s"]}
    cascode = {"r": ["dr", "gc", "xr"], "a": ["da", "gc", "xa"], "b": ["db", "gc", "xb"]}
    assert [device[1:4] for device in devices] == (
        [dummy] + [mirror[branch] for branch in "barab"] + [dummy]
        + [dummy] + [cascode[branch] for branch in "barab"] + [dummy])
    assert {device[4] for device in devices} == {bulk}

    intent = read_intent(built / "cells" / f"{cell}.intent.toml")
    assert [(matched.name, matched.groups, matched.wiring) for matched in intent.matched] == [
        ("mirror", ("mr", "ma", "mb"), False), ("cascode", ("cr", "ca", "cb"), False),
        ("mirror_outputs", ("ma", "mb"), True), ("cascode_outputs", ("ca", "cb"), True)]
    assert [dummy.name for dummy in intent.dummies] == ["mirror_left", "mirror_right", "cascode_left", "cascode_right"]


# the planted fault

@pytest.mark.slow
def test_output_finger_moved_to_the_row_end_is_found(tmp_path):
    copy = tmp_path / "project"
    for folder in ("gumdrop_cells", "scripts", "design"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy / "pyproject.toml")
    # the patch must still fit mirror.py exactly, not at an offset or with fuzz
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout
    subprocess.run([sys.executable, "-m", "gumdrop_cells.primitives", "--out", str(copy / "build"), "mirror_cascode_n"],
                   cwd=copy, check=True)

    gds, intent = files(copy / "build", "mirror_cascode_n")
    result = subprocess.run([sys.executable, "-m", "gumdrop_cells.layoutcheck", str(gds), str(intent)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-1].startswith("layout check mirror_cascode_n: FAIL")
    for matched in ("mirror", "cascode", "mirror_outputs", "cascode_outputs"):
        assert any(line.startswith(f"matched {matched}: centroids differ") for line in lines), matched

    report = run(gds, intent)
    # the moved finger stands next to the right dummy in both rows
    for row in ("m", "c"):
        rightmost = max(unit.x for unit in report.groups[f"{row}a"].units)
        assert rightmost == max(unit.x for unit in report.units if not unit.dummy)
        assert [len(report.groups[f"{row}{branch}"].units) for branch in BRANCHES] == [1, 2, 2]
