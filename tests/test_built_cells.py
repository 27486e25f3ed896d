import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gumdrop_cells.layoutcheck import read_intent, run
from gumdrop_cells.layoutcheck.check import CONTACT_END_UM

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["pair_cc_n", "pair_cc_p", "ring_ptap", "ring_ntap"]

pytestmark = pytest.mark.slow


def files(built, cell):
    return built / "gds" / f"{cell}.gds", built / "cells" / f"{cell}.intent.toml"


@pytest.mark.parametrize("cell", CELLS)
def test_every_built_cell_passes_the_layout_check(built, cell):
    report = run(*files(built, cell))
    assert report.findings == []


def test_pair_centroid_against_hand_calculation(built):
    # The kit's nmos finger at L = 0.5 um is 1.18 um of Activ (0.34 + 0.5 + 0.34), so the
    # pitch is 1.18 + 0.42 = 1.6 um and each gate sits 0.59 um into its finger. Slots are
    # dummy, A B B A B A A B, dummy: A at slots 1, 4, 6 and 7 and B at 2, 3, 5 and 8, both
    # averaging slot 4.5, so 4.5 * 1.6 + 0.59 = 7.79 um. The gate is 1 um tall from y = 0.
    report = run(*files(built, "pair_cc_n"))
    for group in ("a", "b"):
        x, y = report.groups[group].centroid
        assert report.um(x) == pytest.approx(7.79, abs=1e-9)
        assert report.um(y) == pytest.approx(0.5, abs=1e-9)


def planted(built, tmp_path, cell, *names):
    gds, intent = files(built, cell)
    (tmp_path / "gds").mkdir(exist_ok=True)
    shutil.copy(gds, tmp_path / "gds" / gds.name)
    shutil.copy(intent, tmp_path / intent.name)
    script = ROOT / "tests" / "faults" / "erase_from_gds.py"
    subprocess.run([sys.executable, str(script), f"gds/{gds.name}", intent.name, *names], cwd=tmp_path, check=True)
    return run(tmp_path / "gds" / gds.name, tmp_path / intent.name).findings


def ring_of(built, cell, name):
    intent = read_intent(files(built, cell)[1])
    return next(ring for ring in intent.rings if ring.name == name)


def segment_box(built, cell, ring, segment):
    return next(item.box for item in ring_of(built, cell, ring).segments if item.name == segment)


def um(value):
    return f"{value:.3f}"


@pytest.mark.parametrize("ring, segment", [("ntap", "top"), ("ptap", "left")])
def test_pmos_pair_has_four_fingers_a_device_and_both_rings(built, tmp_path, ring, segment):
    report = run(*files(built, "pair_cc_p"))
    assert [len(report.groups[name].units) for name in ("a", "b")] == [4, 4]
    assert {unit.device for unit in report.units} == {"pmos"}
    assert sum(unit.dummy for unit in report.units) == 2
    assert list(report.rings) == ["ntap", "ptap"]

    findings = planted(built, tmp_path, "pair_cc_p", "ring", ring, segment)
    assert f"ring {ring}: segment {segment} missing" in findings
    assert f"ring {ring}: not closed" in findings
    other = {"ntap": "ptap", "ptap": "ntap"}[ring]
    assert not any(finding.startswith(f"ring {other}:") for finding in findings)


# ring metal and contacts, every place taken from the intent file's segment boxes

def test_ring_metal_cut_where_the_left_side_meets_the_bottom(built, tmp_path):
    x1, y1, x2, y2 = segment_box(built, "ring_ptap", "ptap", "left")
    middle = (x1 + x2) / 2
    findings = planted(built, tmp_path, "ring_ptap", "cut", "ptap", "left", str(middle), str(y1))
    assert findings == [f"ring ptap: Metal1 open near {um(middle)}, {um(y1 + 0.05)}"]


def test_well_ring_metal_cut_where_the_right_side_meets_the_top(built, tmp_path):
    x1, y1, x2, y2 = segment_box(built, "pair_cc_p", "ntap", "right")
    middle = (x1 + x2) / 2
    findings = planted(built, tmp_path, "pair_cc_p", "cut", "ntap", "right", str(middle), str(y2))
    assert findings == [f"ring ntap: Metal1 open near {um(middle)}, {um(y2 - 0.05)}"]


@pytest.mark.parametrize("cell, ring, segment", [("ring_ptap", "ptap", "left"), ("pair_cc_p", "ntap", "bottom")])
def test_ring_side_without_contacts(built, tmp_path, cell, ring, segment):
    findings = planted(built, tmp_path, cell, "contacts", ring, segment)
    assert findings == [f"ring {ring}: segment {segment} has no contact to its tap"]


def test_erased_ring_metal_is_named_ahead_of_what_follows(built, tmp_path):
    # The ring's label sits on its bottom metal, so the dummies tied to the ring lose their net name.
    # The opening is the ring metal's band inside the bottom box, which reaches the box's top at the corners.
    x1, y1, x2, y2 = segment_box(built, "pair_cc_n", "ptap", "bottom")
    inset = ring_of(built, "pair_cc_n", "ptap").metal_inset
    findings = planted(built, tmp_path, "pair_cc_n", "metal", "ptap", "bottom")
    assert findings[0] == f"ring ptap: Metal1 open near {um((x1 + x2) / 2)}, {um((y1 + inset + y2) / 2)}"
    ring = [index for index, finding in enumerate(findings) if finding.startswith("ring ")]
    assert ring == list(range(len(ring)))
    assert any(finding.startswith("dummy left: missing") for finding in findings[len(ring):])


def test_ring_contacts_measured_within_the_limits(built):
    # the tap PCells space their contacts 0.18 um apart
    for cell in CELLS:
        report = run(*files(built, cell))
        for result in report.rings.values():
            assert report.um(result.gap) == pytest.approx(0.18, abs=1e-9)
            assert 0 < report.um(result.end) <= CONTACT_END_UM


# intent files cut or renamed

@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text[: text.index("[[ring]]")], "no [[ring]] section, which generator 'pair' writes"),
        (lambda text: re.sub(r"\[\[matched\]\]\n(.+\n)*", "", text), "no [[matched]] section, which generator 'pair' writes"),
        (lambda text: text.replace("[[ring]]", "[[rings]]"), "unknown table [[rings]]; no [[ring]] section"),
    ],
)
def test_edited_intent_of_the_pair_cannot_run(built, tmp_path, edit, message):
    gds, intent = files(built, "pair_cc_n")
    edited = tmp_path / intent.name
    edited.write_text(edit(intent.read_text()))
    result = subprocess.run(
        [sys.executable, "-m", "gumdrop_cells.layoutcheck", str(gds), str(edited)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("segment", ["bottom", "top", "left", "right"])
def test_each_deleted_ring_segment_is_named(built, tmp_path, segment):
    findings = planted(built, tmp_path, "pair_cc_n", "ring", "ptap", segment)
    assert f"ring ptap: segment {segment} missing" in findings
    assert "ring ptap: not closed" in findings


def test_deleted_segment_of_the_well_ring_is_named(built, tmp_path):
    findings = planted(built, tmp_path, "pair_cc_p", "ring", "ntap", "top")
    assert "ring ntap: segment top missing" in findings


@pytest.mark.parametrize("dummy", ["left", "right"])
def test_each_deleted_dummy_is_named(built, tmp_path, dummy):
    findings = planted(built, tmp_path, "pair_cc_n", "dummy", dummy)
    assert any(finding.startswith(f"dummy {dummy}: missing") for finding in findings)


def test_schematic_of_the_pair(built):
    lines = (built / "cells" / "pair_cc_n.cdl").read_text().splitlines()
    assert lines[0].startswith("* Generated by gumdrop_cells.primitives")
    assert lines[1] == ".SUBCKT pair_cc_n da db ga gb s vss"
    devices = [line.split() for line in lines if line.startswith("M")]
    a, b, rail = ["da", "ga", "s"], ["db", "gb", "s"], ["vss", "vss", "vss"]
    assert [device[1:4] for device in devices] == [rail, a, b, b, a, b, a, a, b, rail]
    assert all(device[4:6] == ["sub", "sg13_lv_nmos"] for device in devices)
    assert any(line.startswith("R1 vss sub ptap1 ") for line in lines)
