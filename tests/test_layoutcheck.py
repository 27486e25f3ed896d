import importlib
import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from gumdrop_cells.kit import LAYERS
from gumdrop_cells.layoutcheck import LayoutCheckError, check, read_intent, run
from gumdrop_cells.layoutcheck import __main__ as command
from gumdrop_cells.layoutcheck.check import Nets, compare_centroids, inner_point, largest_piece, load_layout

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"
CASES = REPO / "tests" / "cases" / "layoutcheck"
check_module = importlib.import_module("gumdrop_cells.layoutcheck.check")
CELL = "pair_cc_n"

# left edge of each poly finger of the pair (um), 0.4 um long by default
FINGERS = [4.0, 5.0, 6.0, 7.0]
NODES = ["da", "s", "db", "s", "da"]
NODE_X = [3.75, 4.7, 5.7, 6.7, 7.7]
GATE_NETS = {"A": "ga", "B": "gb"}

RING_SEGMENTS = {
    "bottom": (0.0, 0.0, 12.0, 0.8),
    "top": (0.0, 9.2, 12.0, 10.0),
    "left": (0.0, 0.8, 0.8, 9.2),
    "right": (11.2, 0.8, 12.0, 9.2),
}
RING_INNER = (0.8, 0.8, 11.2, 9.2)
DUMMY_BOXES = {"left": (1.5, 2.5, 2.9, 5.5), "right": (8.5, 2.5, 9.9, 5.5)}

# ring contacts on the centre line of each side, at the tap PCell's pitch
CONTACT = 0.16
PITCH = 0.34


def contact_row(low, high, first=0.2, pitch=PITCH):
    """Starts of contacts along a side from low to high, the first one first um in."""
    starts = []
    start = low + first
    while start + CONTACT <= high + 1e-9:
        starts.append(round(start, 4))
        start += pitch
    return starts


def side_row(name, **options):
    x1, y1, x2, y2 = RING_SEGMENTS[name]
    return contact_row(y1, y2, **options) if name in ("left", "right") else contact_row(x1, x2, **options)


def gapped_left_row(gaps):
    """Left side contacts at the pitch, broken by one bare run of each length in gaps, bottom to top."""
    starts = contact_row(0.8, 2.5)
    for gap in gaps:
        begin = starts[-1] + CONTACT + gap
        starts += contact_row(begin, begin + 1.5, first=0)
    return starts + contact_row(starts[-1] + PITCH, 9.2, first=0)


def flipped_left_row(starts):
    return [round(0.8 + 9.2 - CONTACT - start, 4) for start in reversed(starts)]


# drawing

class Sketch:
    def __init__(self, cell=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.DText(text, x, y))

    def contact(self, x, y):
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(self, x, y):
        self.box("Via1", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def stub(self, x, y1, y2):
        self.box("Metal1", x - 0.1, y1, x + 0.1, y2)

    def ring_contacts(self, name, starts):
        x1, y1, x2, y2 = RING_SEGMENTS[name]
        for start in starts:
            if name in ("left", "right"):
                self.box("Cont", (x1 + x2) / 2 - CONTACT / 2, start, (x1 + x2) / 2 + CONTACT / 2, start + CONTACT)
            else:
                self.box("Cont", start, (y1 + y2) / 2 - CONTACT / 2, start + CONTACT, (y1 + y2) / 2 + CONTACT / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_pair(path, order="ABBA", shift=None, length=None, ring_label="vss", psd_over_pair=False, loose_dummy=False,
              contacts=None, extra=None):
    """An nmos pair between two dummies inside a ptap ring, fingers at FINGERS."""
    shift = shift or {}
    length = length or {}
    contacts = {name: side_row(name) for name in RING_SEGMENTS} | (contacts or {})
    sketch = Sketch()

    # pair
    sketch.box("Activ", 3.5, 3.0, 8.0, 5.0)
    gate_stubs = {"ga": [], "gb": []}
    for index, (left, letter) in enumerate(zip(FINGERS, order)):
        x1 = left + shift.get(index, 0.0)
        sketch.box("GatPoly", x1, 2.7, x1 + length.get(index, 0.4), 6.0)
        middle = left + 0.2
        sketch.contact(middle, 5.8)
        gate_stubs[GATE_NETS[letter]].append(middle)
    if psd_over_pair:
        sketch.box("pSD", 3.3, 2.5, 8.2, 5.5)

    # gate straps, ga on Metal2 at 6.5 and gb at 7.1
    for net, top in (("ga", 6.6), ("gb", 7.2)):
        xs = gate_stubs[net]
        for x in xs:
            sketch.stub(x, 5.6, top)
            sketch.via(x, top - 0.1)
        sketch.box("Metal2", min(xs) - 0.1, top - 0.2, max(xs) + 0.1, top)
    sketch.label("Metal1.text", "ga", gate_stubs["ga"][0], 6.0)
    sketch.label("Metal2.text", "gb", gate_stubs["gb"][0], 7.1)

    # diffusion straps, s on Metal2 at 2.1 and da at 1.6
    for net, x in zip(NODES, NODE_X):
        sketch.contact(x, 4.0)
        if net == "s":
            sketch.stub(x, 2.0, 4.2)
            sketch.via(x, 2.1)
        elif net == "da":
            sketch.stub(x, 1.5, 4.2)
            sketch.via(x, 1.6)
        else:
            sketch.stub(x, 3.5, 4.5)
    sketch.box("Metal2", 4.5, 2.0, 6.9, 2.2)
    sketch.box("Metal2", 3.55, 1.5, 7.9, 1.7)
    sketch.label("Metal1.text", "da", NODE_X[0], 4.0)
    sketch.label("Metal1.text", "s", NODE_X[1], 4.0)
    sketch.label("Metal1.pin", "db", NODE_X[2], 4.0)

    # dummies, every terminal strapped to the ring unless loose_dummy leaves one diffusion open
    for activ_left, bar in ((1.5, (0.4, 2.75)), (8.5, (8.65, 11.6))):
        sketch.box("Activ", activ_left, 3.0, activ_left + 1.4, 5.0)
        sketch.box("GatPoly", activ_left + 0.5, 2.7, activ_left + 0.9, 6.0)
        for x, bottom in ((activ_left + 0.25, 4.0), (activ_left + 1.15, 4.0), (activ_left + 0.7, 5.8)):
            sketch.contact(x, bottom)
            open_end = loose_dummy and x == activ_left + 1.15 and activ_left < 5
            sketch.stub(x, bottom - 0.1, bottom + 0.2 if open_end else 7.8)
        sketch.box("Metal1", bar[0], 7.6, bar[1], 7.8)

    # ring
    for name, box in RING_SEGMENTS.items():
        for layer in ("Activ", "pSD", "Metal1"):
            sketch.box(layer, *box)
        sketch.ring_contacts(name, contacts[name])
    sketch.label("Metal1.text", ring_label, 0.4, 5.0)

    if extra:
        extra(sketch)
    return sketch.write(path)


def ring_lines(inner, segments):
    lines = ["[[ring]]", 'name = "ptap"', 'tap = "ptap"', 'net = "vss"', f"inner = {list(inner)}"]
    for name, box in segments.items():
        lines += ["[[ring.segment]]", f'name = "{name}"', f"box = {list(box)}"]
    return lines


def intent_text(matched=("a", "b"), device="nmos", units=(2, 2), segments=None, inner=RING_INNER, kit="ihp-sg13g2"):
    segments = RING_SEGMENTS if segments is None else segments
    lines = [
        "# Generated by tests/test_layoutcheck.py",
        f'cell = "{CELL}"',
        'generator = "pair"',
        f'kit = "{kit}"',
        "grid_um = 0.005",
    ]
    for name, gate, drain, count in (("a", "ga", "da", units[0]), ("b", "gb", "db", units[1])):
        lines += [
            "[[group]]",
            f'name = "{name}"',
            f'device = "{device}"',
            f'gate = "{gate}"',
            f'drain = "{drain}"',
            'source = "s"',
            f"units = {count}",
        ]
    lines += ["[[matched]]", 'name = "pair"', "groups = [" + ", ".join(f'"{name}"' for name in matched) + "]",
              "wiring = true"]
    for name, box in DUMMY_BOXES.items():
        lines += ["[[dummy]]", f'name = "{name}"', 'device = "nmos"', 'net = "vss"', f"box = {list(box)}"]
    return "\n".join(lines + ring_lines(inner, segments)) + "\n"


def write_intent(path, **options):
    path.write_text(intent_text(**options))
    return path


def environment():
    env = dict(os.environ)
    env["PYTHONPATH"] = str(REPO)
    return env


def layout_check(*arguments, cwd=REPO):
    return subprocess.run(
        [sys.executable, "-m", "gumdrop_cells.layoutcheck", *map(str, arguments)],
        cwd=cwd,
        env=environment(),
        capture_output=True,
        text=True,
    )


def fault(*arguments, cwd):
    return subprocess.run(
        [sys.executable, str(FAULTS / "erase_from_gds.py"), *arguments],
        cwd=cwd,
        env=environment(),
        capture_output=True,
        text=True,
    )


def erase_box(path, layer, box, add=()):
    """Take box out of one layer of the GDS, then draw the (layer, box) pairs of add."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    shapes = cell.shapes(layout.layer(*LAYERS[layer]))
    kept = db.Region(shapes) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    shapes.clear()
    shapes.insert(kept)
    for text in texts:
        shapes.insert(text)
    for other, shape in add:
        cell.shapes(layout.layer(*other)).insert(db.DBox(*shape))
    layout.write(str(path))
    return path


@pytest.fixture
def clean(tmp_path):
    return draw_pair(tmp_path / "pair.gds"), write_intent(tmp_path / "pair.toml")


# clean pair

def test_clean_pair_passes(clean):
    report = run(*clean)
    assert report.findings == []
    assert [len(group.units) for group in report.groups.values()] == [2, 2]
    assert sum(unit.dummy for unit in report.units) == 2


def test_command_line_pass(clean):
    result = layout_check(*clean)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == f"layout check {CELL}: PASS"
    assert any(line.startswith("a ") and "5.7000" in line for line in lines)


def test_hierarchical_layout(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean[0]))
    core = layout.cell(CELL)
    core.name = "pair_core"
    top = layout.create_cell(CELL)
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    gds = tmp_path / "nested.gds"
    layout.write(str(gds))
    assert check(gds, clean[1]) == []


# centroids

def test_centroid_worked_example(tmp_path):
    # finger 3 (second A) drawn 0.5 um long, so A is weighted towards it
    gds = draw_pair(tmp_path / "pair.gds", length={3: 0.5})
    report = run(gds, write_intent(tmp_path / "pair.toml"))
    dbu = Fraction(1, 1000)

    # gates 2 um wide: (4.2 * 0.8 + 7.25 * 1.0) / (0.8 + 1.0) = 10.61 / 1.8 = 1061/180 um
    x, y = report.groups["a"].centroid
    assert x * dbu == Fraction(1061, 180)
    assert y * dbu == 4
    assert report.groups["b"].centroid[0] * dbu == Fraction("5.7")
    assert any(finding.startswith("matched pair:") for finding in report.findings)


@pytest.mark.parametrize("matched", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("shift_um, passes", [(0.0, True), (0.01, True), (0.02, False)])
def test_centroid_step(tmp_path, matched, shift_um, passes):
    # moving one of two A fingers by 2 steps moves A's centroid by 1 step
    gds = draw_pair(tmp_path / "pair.gds", shift={3: shift_um})
    findings = check(gds, write_intent(tmp_path / "pair.toml", matched=matched))
    if passes:
        assert findings == []
    else:
        assert len(findings) == 1
        assert findings[0].startswith("matched pair: centroids differ by 0.0100 um in x")


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("offset, passes", [(Fraction(5), True), (Fraction(5) + Fraction(1, 2), False), (Fraction(10), False)])
def test_compare_centroids_limit(axis, offset, passes):
    moved = [Fraction(100), Fraction(200)]
    moved[axis] += offset
    for centroids in (
        {"a": (Fraction(100), Fraction(200)), "b": tuple(moved)},
        {"b": tuple(moved), "a": (Fraction(100), Fraction(200))},
    ):
        spread, finding = compare_centroids("pair", centroids, Fraction(5), Fraction(1, 1000))
        assert spread[axis] == offset
        assert spread[1 - axis] == 0
        assert (finding is None) == passes


def test_compare_centroids_three_groups_any_order():
    centroids = {"a": (Fraction(0), Fraction(0)), "b": (Fraction(6), Fraction(0)), "c": (Fraction(3), Fraction(0))}
    for names in (("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")):
        spread, finding = compare_centroids("set", {name: centroids[name] for name in names}, Fraction(5), Fraction(1, 1000))
        assert spread == (6, 0)
        assert finding is not None


# membership

def test_swapped_fingers_fail(tmp_path):
    # first two fingers swap gates, diffusion wiring left as for ABBA
    gds = draw_pair(tmp_path / "pair.gds", order="BABA")
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    assert "unit at 4.200, 4.000: nmos gate gb, diffusion da s belongs to no group" in findings
    assert "unit at 5.200, 4.000: nmos gate ga, diffusion db s belongs to no group" in findings
    assert "group a: 1 unit, intent gives 2" in findings
    assert "group b: 1 unit, intent gives 2" in findings


def test_unit_count(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    findings = check(gds, write_intent(tmp_path / "pair.toml", units=(3, 2)))
    assert findings == ["group a: 2 units, intent gives 3"]


def test_pmos_from_psd(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds", psd_over_pair=True)
    assert check(gds, write_intent(tmp_path / "pmos.toml", device="pmos")) == []
    findings = check(gds, write_intent(tmp_path / "nmos.toml", device="nmos"))
    assert "group a: 0 units, intent gives 2" in findings
    assert "unit at 4.200, 4.000: pmos gate ga, diffusion da s belongs to no group" in findings


@pytest.mark.parametrize("psd_right, partly", [(4.0, False), (4.005, True), (4.2, True)])
def test_gate_partly_covered_by_psd(tmp_path, psd_right, partly):
    # first finger's gate runs from x = 4.0 to 4.4
    def half_cover(sketch):
        sketch.box("pSD", 3.3, 2.5, psd_right, 5.5)

    gds = draw_pair(tmp_path / "pair.gds", extra=half_cover)
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    if partly:
        assert findings[:2] == ["unit at 4.200, 4.000: gate partly covered by pSD", "group a: 1 unit, intent gives 2"]
        assert findings[2].startswith("matched pair: centroids differ by 1.5000 um in x")
        assert len(findings) == 3
    else:
        assert findings == []


def test_pin_shapes_and_boundary_are_not_conductors(tmp_path):
    # pin boxes bridging ga to gb on Metal1 and Metal2, and a prBoundary around the whole cell
    def pins(sketch):
        sketch.box("Metal1.pin", 4.1, 6.0, 5.3, 6.2)
        sketch.box("Metal2.pin", 4.0, 6.4, 7.4, 7.2)
        sketch.cell.shapes(sketch.layout.layer(189, 0)).insert(db.DBox(-0.5, -0.5, 12.5, 10.5))

    gds = draw_pair(tmp_path / "pair.gds", extra=pins)
    assert check(gds, write_intent(tmp_path / "pair.toml")) == []


def test_label_on_two_nets(tmp_path):
    def island(sketch):
        sketch.box("Metal1", 3.0, 8.2, 4.0, 8.4)
        sketch.label("Metal1.text", "s", 3.5, 8.3)

    gds = draw_pair(tmp_path / "pair.gds", extra=island)
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    assert findings == ["net s: label on 2 unconnected nets"]


def test_dummy_with_open_diffusion(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds", loose_dummy=True)
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    assert len(findings) == 2
    assert re.fullmatch(r"unit at 2\.200, 4\.000: nmos gate vss, diffusion \$\d+ vss belongs to no group", findings[0])
    assert re.fullmatch(r"dummy left: missing at 2\.200, 4\.000 \(box holds nmos gate vss, diffusion \$\d+ vss\)", findings[1])


# rings

def test_ring_metal_on_wrong_net(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds", ring_label="vdd")
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    for name in RING_SEGMENTS:
        assert f"ring ptap: segment {name} Metal1 is on net vdd, not vss" in findings
    assert any(finding.startswith("dummy left: missing at ") and finding.endswith("(box holds nmos gate vdd, diffusion vdd)")
               for finding in findings)


def test_ring_open_in_intent(tmp_path):
    segments = {name: box for name, box in RING_SEGMENTS.items() if name != "right"}
    gds = draw_pair(tmp_path / "pair.gds")
    findings = check(gds, write_intent(tmp_path / "pair.toml", segments=segments))
    assert findings == ["ring ptap: not closed"]


def test_ring_inner_box_outside_hole(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    findings = check(gds, write_intent(tmp_path / "pair.toml", inner=(0.7, 0.8, 11.2, 9.2)))
    assert findings == ["ring ptap: not closed"]


def test_ring_without_psd_is_missing(tmp_path):
    def ntap_corner(sketch):
        sketch.box("NWell", 11.0, 0.0, 12.0, 10.0)

    gds = draw_pair(tmp_path / "pair.gds", extra=ntap_corner)
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    assert "ring ptap: segment right missing" in findings
    assert "ring ptap: not closed" in findings


@pytest.mark.parametrize("notch, finding", [
    ((0.0, 0.8, 0.8, 0.9), "ring ptap: Metal1 open near 0.400, 0.850"),
    ((0.5, 4.0, 0.8, 4.1), "ring ptap: Metal1 narrowed near 0.580, 4.050"),
    ((11.2, 4.0, 11.5, 4.1), "ring ptap: Metal1 narrowed near 11.420, 4.050"),
    ((11.0, 9.1, 12.0, 9.2), "ring ptap: Metal1 open near 11.600, 9.150"),
])
def test_ring_metal_open_or_narrowed(clean, notch, finding):
    gds, intent = clean
    erase_box(gds, "Metal1", notch)
    assert check(gds, intent) == [finding]


def test_ring_metal_notch_inside_the_inset_passes(clean):
    gds, intent = clean
    erase_box(gds, "Metal1", (0.0, 4.0, 0.14, 4.1))
    assert check(gds, intent) == []


def test_ring_metal_two_cuts(clean):
    gds, intent = clean
    erase_box(gds, "Metal1", (0.0, 0.8, 0.8, 0.9))
    erase_box(gds, "Metal1", (6.0, 0.0, 6.1, 0.8))
    assert check(gds, intent) == [
        "ring ptap: Metal1 open near 6.050, 0.400",
        "ring ptap: Metal1 open near 0.400, 0.850",
    ]


def test_ring_without_metal(clean):
    gds, intent = clean
    erase_box(gds, "Metal1", (-1.0, -1.0, 13.0, 11.0))
    findings = check(gds, intent)
    assert findings[0] == "ring ptap: Metal1 missing"
    assert not any(finding.startswith("ring ptap: Metal1 open") for finding in findings)


def test_pin_shape_over_a_ring_cut_is_still_open(clean):
    gds, intent = clean
    pin = (LAYERS["Metal1.pin"], (0.0, 0.6, 0.8, 1.1))
    erase_box(gds, "Metal1", (0.0, 0.8, 0.8, 0.9), add=[pin])
    assert check(gds, intent) == ["ring ptap: Metal1 open near 0.400, 0.850"]


def test_ring_side_without_contacts(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds", contacts={"left": []})
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    assert findings == ["ring ptap: segment left has no contact to its tap"]


@pytest.mark.parametrize("gap, passes", [(0.18, True), (0.34, True), (0.345, False)])
def test_ring_contact_gap_limit(tmp_path, gap, passes):
    gds = draw_pair(tmp_path / "pair.gds", contacts={"left": gapped_left_row([gap])})
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    if passes:
        assert findings == []
    else:
        assert findings == ["ring ptap: segment left has no contact over 0.345 um near 0.400, 2.352 (limit 0.340 um)"]


@pytest.mark.parametrize("end, passes", [(0.22, True), (0.34, True), (0.345, False)])
@pytest.mark.parametrize("at_top", [False, True])
def test_ring_contact_end_limit(tmp_path, end, passes, at_top):
    starts = contact_row(0.8, 9.2, first=end)
    if at_top:
        starts = flipped_left_row(starts)
    gds = draw_pair(tmp_path / "pair.gds", contacts={"left": starts})
    report = run(gds, write_intent(tmp_path / "pair.toml"))
    if passes:
        assert report.findings == []
        assert report.um(report.rings["ptap"].end) == pytest.approx(end)
    else:
        y = "9.027" if at_top else "0.972"
        assert report.findings == [f"ring ptap: segment left has no contact over 0.345 um near 0.400, {y} (limit 0.340 um)"]


@pytest.mark.parametrize("gaps", [[0.25, 0.3], [0.3, 0.25]])
def test_ring_largest_contact_gap_either_order(tmp_path, gaps):
    gds = draw_pair(tmp_path / "pair.gds", contacts={"left": gapped_left_row(gaps)})
    report = run(gds, write_intent(tmp_path / "pair.toml"))
    assert report.findings == []
    assert report.um(report.rings["ptap"].gap) == pytest.approx(0.3)
    assert "ring ptap: contacts at most 0.300 um apart, 0.220 um from a side's end" in report.table()


@pytest.mark.parametrize("starts", [contact_row(0.8, 9.2, first=0.3), flipped_left_row(contact_row(0.8, 9.2, first=0.3))])
def test_ring_largest_end_either_end(tmp_path, starts):
    gds = draw_pair(tmp_path / "pair.gds", contacts={"left": starts})
    report = run(gds, write_intent(tmp_path / "pair.toml"))
    assert report.findings == []
    assert report.um(report.rings["ptap"].end) == pytest.approx(0.3)


# planted faults on a copy

def copy_case(clean, folder):
    folder.mkdir()
    for path in clean:
        shutil.copy(path, folder / path.name)
    return folder


def test_deleted_dummy_reported(clean, tmp_path):
    folder = copy_case(clean, tmp_path / "fault")
    result = fault("pair.gds", "pair.toml", "dummy", "left", cwd=folder)
    assert result.returncode == 0, result.stderr
    findings = check(folder / "pair.gds", folder / "pair.toml")
    assert findings == ["dummy left: missing at 2.200, 4.000"]

    result = layout_check("pair.gds", "pair.toml", cwd=folder)
    assert result.returncode == 1
    assert "dummy left: missing at 2.200, 4.000" in result.stdout.splitlines()
    assert result.stdout.splitlines()[-1] == f"layout check {CELL}: FAIL (1 findings)"


def test_deleted_ring_segment_reported(clean, tmp_path):
    folder = copy_case(clean, tmp_path / "fault")
    result = fault("pair.gds", "pair.toml", "ring", "ptap", "top", cwd=folder)
    assert result.returncode == 0, result.stderr
    findings = check(folder / "pair.gds", folder / "pair.toml")
    assert findings == ["ring ptap: segment top missing", "ring ptap: not closed"]


def test_cut_ring_metal_reported(clean, tmp_path):
    folder = copy_case(clean, tmp_path / "fault")
    result = fault("pair.gds", "pair.toml", "cut", "ptap", "left", "0.4", "0.8", cwd=folder)
    assert result.returncode == 0, result.stderr
    assert check(folder / "pair.gds", folder / "pair.toml") == ["ring ptap: Metal1 open near 0.400, 0.850"]


def test_erased_ring_contacts_reported(clean, tmp_path):
    folder = copy_case(clean, tmp_path / "fault")
    result = fault("pair.gds", "pair.toml", "contacts", "ptap", "bottom", cwd=folder)
    assert result.returncode == 0, result.stderr
    assert check(folder / "pair.gds", folder / "pair.toml") == ["ring ptap: segment bottom has no contact to its tap"]


def test_ring_findings_come_first(clean, tmp_path):
    # the ring's label sits on its left side, so every unit tied to the ring loses its net name
    folder = copy_case(clean, tmp_path / "fault")
    result = fault("pair.gds", "pair.toml", "metal", "ptap", "left", cwd=folder)
    assert result.returncode == 0, result.stderr
    findings = check(folder / "pair.gds", folder / "pair.toml")
    assert findings[0] == "ring ptap: Metal1 open near 0.400, 5.000"
    ring = [index for index, finding in enumerate(findings) if finding.startswith("ring ")]
    assert ring == list(range(len(ring)))
    assert any(finding.startswith("dummy left: missing") for finding in findings[len(ring):])


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["pair.gds", "pair.toml", "cut", "ptap", "left", "x", "1"], "'x' is not a number"),
        (["pair.gds", "pair.toml", "cut", "ptap", "left", "5", "5"], "outside the segment's box"),
        (["pair.gds", "pair.toml", "cut", "ptap", "left"], "usage"),
        (["pair.gds", "pair.toml", "metal", "ntap", "top"], "no ring 'ntap'"),
        (["pair.gds", "pair.toml", "contacts", "ptap", "middle"], "no segment of ring ptap 'middle'"),
        (["pair.gds", "pair.toml", "contacts", "ptap"], "usage"),
        (["gone.gds", "pair.toml", "dummy", "left"], "gone.gds: no such file"),
        (["pair.gds", "gone.toml", "dummy", "left"], "gone.toml: no such file"),
        (["pair.gds", "pair.toml", "dummy", "middle"], "no dummy 'middle'"),
        (["pair.gds", "pair.toml", "ring", "ntap", "top"], "no ring 'ntap'"),
        (["pair.gds", "pair.toml", "ring", "ptap", "middle"], "no segment of ring ptap 'middle'"),
        (["pair.gds", "pair.toml", "ring", "ptap"], "usage"),
        (["pair.gds", "pair.toml", "spiral", "ptap"], "usage"),
    ],
)
def test_fault_script_refuses(clean, tmp_path, arguments, message):
    folder = copy_case(clean, tmp_path / "fault")
    before = (folder / "pair.gds").read_bytes()
    result = fault(*arguments, cwd=folder)
    assert result.returncode == 2
    assert message in result.stderr
    assert (folder / "pair.gds").read_bytes() == before


def test_fault_scripts_take_relative_paths_only(clean, tmp_path):
    gds, intent = clean
    for tail in (["dummy", "left"], ["ring", "ptap", "top"], ["metal", "ptap", "top"], ["contacts", "ptap", "top"],
                 ["cut", "ptap", "top", "5", "9.6"]):
        result = fault(str(gds), str(intent), *tail, cwd=tmp_path)
        assert result.returncode == 2
        assert "only paths inside the working folder" in result.stderr


# net probes

def l_shape(wide_at_bottom):
    """Two unequal bars, the 4 um one below the 1 um one or above it."""
    wide, narrow = (0, 0, 4000, 1000), (0, 1000, 1000, 2000)
    if not wide_at_bottom:
        wide, narrow = (0, 1000, 4000, 2000), (0, 0, 1000, 1000)
    region = db.Region([db.Box(*wide), db.Box(*narrow)]).merged()
    return next(region.each()), db.Box(*wide)


@pytest.mark.parametrize("wide_at_bottom", [True, False])
def test_inner_point_in_the_larger_piece(wide_at_bottom):
    polygon, wide = l_shape(wide_at_bottom)
    areas = [piece.area() for piece in polygon.decompose_trapezoids()]
    assert areas == ([4000000, 1000000] if wide_at_bottom else [1000000, 4000000])
    point = inner_point(polygon)
    assert wide.contains(point)
    assert point.x > 1000


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_piece_either_order(reverse):
    small, large = db.Polygon(db.Box(0, 0, 10, 10)), db.Polygon(db.Box(0, 20, 30, 30))
    pieces = [large, small][::-1] if reverse else [large, small]
    assert largest_piece(pieces) == large


def test_no_net_found(clean):
    layout, top = load_layout(clean[0], CELL)
    nets = Nets(layout, top)
    assert nets.name_at(nets.poly, db.Polygon(db.Box(4000, 3000, 4400, 5000))) == "ga"
    with pytest.raises(LayoutCheckError, match="no net found under polygon"):
        nets.name_at(nets.poly, db.Polygon(db.Box(20000, 20000, 20100, 20100)))


def test_no_net_found_cannot_run(clean, monkeypatch, capsys):
    monkeypatch.setattr(check_module, "inner_point", lambda polygon: db.Point(50000, 50000))
    assert command.main([str(path) for path in clean]) == 2
    captured = capsys.readouterr()
    assert "no net found under polygon" in captured.err
    assert "PASS" not in captured.out


# inputs that stop the check

def test_missing_gds(tmp_path, clean):
    result = layout_check(tmp_path / "gone.gds", clean[1])
    assert result.returncode == 2
    assert "gone.gds: no such GDS file" in result.stderr
    assert "PASS" not in result.stdout


def test_missing_intent(tmp_path, clean):
    result = layout_check(clean[0], tmp_path / "gone.toml")
    assert result.returncode == 2
    assert "gone.toml: no such intent file" in result.stderr


def test_garbled_intent(tmp_path, clean):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(intent_text()[:-40] + "[[ring.segment\n")
    result = layout_check(clean[0], garbled)
    assert result.returncode == 2
    assert "garbled.toml: not a valid TOML intent file" in result.stderr


def test_unreadable_gds(tmp_path, clean):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a stream file\n")
    result = layout_check(broken, clean[1])
    assert result.returncode == 2
    assert "broken.gds: cannot read GDS" in result.stderr


def test_missing_top_cell(tmp_path, clean):
    other = tmp_path / "other.toml"
    other.write_text(intent_text().replace(f'cell = "{CELL}"', 'cell = "pair_cc_p"'))
    result = layout_check(clean[0], other)
    assert result.returncode == 2
    assert "pair.gds: no cell 'pair_cc_p' (top cells: pair_cc_n)" in result.stderr


def without(text, start, stop):
    """The text with the lines from the one holding start up to the one holding stop taken out."""
    lines = text.splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if start in line)
    last = next(index for index, line in enumerate(lines) if index >= first and stop in line)
    return "".join(lines[:first] + lines[last + 1:])


RING_TEXT = '[[ring]]\nname = "ptap"\ntap = "ptap"\nnet = "vss"\ninner = [0.8, 0.8, 11.2, 9.2]\n'
SEGMENT_TEXT = '[[ring.segment]]\nname = "bottom"\nbox = [0.0, 0.0, 12.0, 0.8]\n'


@pytest.mark.parametrize(
    "edit, message",
    [
        # sections of the pair generator
        (lambda text: text[: text.index("[[ring]]")], "top level: no [[ring]] section, which generator 'pair' writes"),
        (lambda text: without(text, "[[matched]]", "groups ="), "no [[matched]] section, which generator 'pair' writes"),
        (lambda text: without(without(text, "[[dummy]]", "box ="), "[[dummy]]", "box ="), "no [[dummy]] section"),
        (lambda text: text.replace("[[group]]", "[[groups]]"), "unknown table [[groups]]; no [[group]] section"),
        (lambda text: text.replace("[[ring]]", "[[rings]]"),
         "top level: unknown table [[rings]]; no [[ring]] section, which generator 'pair' writes"),
        (lambda text: text.replace('generator = "pair"\n', ""), "top level: missing key 'generator'"),
        (lambda text: text.replace('generator = "pair"', 'generator = "spiral"'),
         "generator 'spiral' is not one of pair, ringed_device"),
        (lambda text: text.replace('generator = "pair"', "generator = 3"), "generator 3 is not one of"),
        (lambda text: text.replace('generator = "pair"', 'generator = ["pair"]'), "generator ['pair'] is not one of"),
        (lambda text: text.replace('generator = "pair"', 'generator = "ringed_device"'),
         "[[matched]] is not a section of generator 'ringed_device'; [[dummy]] is not a section"),
        # unknown keys and tables at every level
        (lambda text: text.replace("grid_um = 0.005", 'grid_um = 0.005\ncolour = "red"'), "top level: unknown key 'colour'"),
        (lambda text: text.replace("units = 2", "units = 2\nweight = 1", 1), "group[0]: unknown key 'weight'"),
        (lambda text: text.replace('groups = ["a", "b"]', 'groups = ["a", "b"]\nspread = 0'), "matched[0]: unknown key 'spread'"),
        (lambda text: text.replace('net = "vss"\nbox', 'net = "vss"\nwidth = 1\nbox', 1), "dummy[0]: unknown key 'width'"),
        (lambda text: text.replace('tap = "ptap"', 'tap = "ptap"\nwidth = 0.8'), "ring[0]: unknown key 'width'"),
        (lambda text: text.replace('name = "bottom"', 'name = "bottom"\nlayer = 1'),
         "ring[0].segment[0]: unknown key 'layer'"),
        (lambda text: text.replace("[[ring.segment]]", '[[ring.via]]\nname = "v"\n[[ring.segment]]', 1),
         "ring[0]: unknown table [[ring.via]]"),
        (lambda text: text.replace("units = 2", "units = 2\n[group.size]\nw = 1", 1), "group[0]: unknown table [group.size]"),
        (lambda text: text.replace('[[matched]]', '[extra]\nw = 1\n[[matched]]'), "top level: unknown table [extra]"),
        (lambda text: text.replace("inner = [0.8, 0.8, 11.2, 9.2]", "inner = [0.8, 0.8, 11.2, 9.2]\nmetal_inset = 0.4"),
         "ring[0]: metal_inset 0.4 leaves no Metal1 on segment bottom"),
        # names
        (lambda text: text.replace('name = "b"', 'name = "a"'), "group 'a' is given twice"),
        (lambda text: text.replace("[[dummy]]", '[[matched]]\nname = "pair"\ngroups = ["b", "a"]\nwiring = true\n[[dummy]]', 1),
         "matched set 'pair' is given twice"),
        (lambda text: text.replace('name = "right"', 'name = "left"'), "dummy 'left' is given twice"),
        (lambda text: text + RING_TEXT + SEGMENT_TEXT, "ring 'ptap' is given twice"),
        (lambda text: text.replace('name = "top"', 'name = "bottom"'), "ring[0]: segment 'bottom' is given twice"),
        (lambda text: text.replace('gate = "gb"', 'gate = "ga"').replace('drain = "db"', 'drain = "da"'),
         "groups 'a' and 'b' have the same device and nets"),
        # matched sets
        (lambda text: text.replace('groups = ["a", "b"]', 'groups = ["a"]'), "groups must name at least two different groups"),
        (lambda text: text.replace('groups = ["a", "b"]', 'groups = ["a", "a"]'), "groups must name at least two different groups"),
        # boxes
        (lambda text: text.replace("box = [1.5, 2.5, 2.9, 5.5]", "box = [2.9, 2.5, 1.5, 5.5]"),
         "dummy[0]: box [2.9, 2.5, 1.5, 5.5] is empty or reversed"),
        (lambda text: text.replace("inner = [0.8, 0.8, 11.2, 9.2]", "inner = [0.8, 9.2, 11.2, 0.8]"),
         "ring[0]: inner [0.8, 9.2, 11.2, 0.8] is empty or reversed"),
        (lambda text: text.replace("box = [0.0, 0.0, 12.0, 0.8]", "box = [0.0, 0.8, 12.0, 0.8]"),
         "ring[0].segment[0]: box [0.0, 0.8, 12.0, 0.8] is empty or reversed"),
        (lambda text: text.replace("box = [1.5, 2.5, 2.9, 5.5]", 'box = ["1.5", 2.5, 2.9, 5.5]'),
         "dummy[0]: box must be four numbers"),
        (lambda text: text.replace("box = [1.5, 2.5, 2.9, 5.5]", "box = [true, 2.5, 2.9, 5.5]"), "box must be four numbers"),
        (lambda text: text.replace("box = [1.5, 2.5, 2.9, 5.5]", "box = [1.5, 2.5, 2.9]"), "box must be four numbers"),
        (lambda text: text.replace("box = [0.0, 0.0, 12.0, 0.8]", "box = 12.0"), "ring[0].segment[0]: box must be four numbers"),
        (lambda text: text.replace(f'cell = "{CELL}"\n', ""), "missing key 'cell'"),
        (lambda text: text.replace('gate = "gb"\n', ""), "group[1]: missing key 'gate'"),
        (lambda text: text.replace('tap = "ptap"', 'tap = "nwell"'), "tap 'nwell' is not one of"),
        (lambda text: text.replace('groups = ["a", "b"]', 'groups = ["a", "c"]'), "group 'c' is not defined"),
        (lambda text: text.replace("units = 2", "units = 0", 1), "units must be a positive integer"),
        (lambda text: text.replace("grid_um = 0.005", "grid_um = 0.01"), "differs from the kit grid"),
        (lambda text: text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit 'nokit' is not supported"),
        ],
)
def test_intent_refused(tmp_path, clean, edit, message):
    bad = tmp_path / "bad.toml"
    bad.write_text(edit(intent_text()))
    with pytest.raises(LayoutCheckError, match="bad.toml") as error:
        read_intent(bad)
    assert message in str(error.value)
    result = layout_check(clean[0], bad)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_ringed_device_intent_read():
    intent = read_intent(CASES / "ringed_device.intent.toml")
    assert intent.generator == "ringed_device"
    assert [len(intent.groups), len(intent.matched), len(intent.dummies), len(intent.rings)] == [1, 0, 0, 1]
    assert [segment.name for segment in intent.rings[0].segments] == ["bottom", "top", "left", "right"]


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text[: text.index("[[ring]]")], "no [[ring]] section, which generator 'ringed_device' writes"),
        (lambda text: without(text, "[[group]]", "units ="), "no [[group]] section, which generator 'ringed_device' writes"),
        (lambda text: text + '[[dummy]]\nname = "left"\ndevice = "nmos"\nnet = "vss"\nbox = [0, 0, 1, 1]\n',
         "[[dummy]] is not a section of generator 'ringed_device'"),
        (lambda text: text + '[[matched]]\nname = "pair"\ngroups = ["a", "b"]\nwiring = true\n',
         "[[matched]] is not a section of generator 'ringed_device'"),
        (lambda text: text.replace("[[ring.segment]]", "[[ring.segments]]", 1), "ring[0]: unknown table [[ring.segments]]"),
    ],
)
def test_ringed_device_intent_refused(tmp_path, edit, message):
    bad = tmp_path / "bad.toml"
    bad.write_text(edit((CASES / "ringed_device.intent.toml").read_text()))
    with pytest.raises(LayoutCheckError, match="bad.toml") as error:
        read_intent(bad)
    assert message in str(error.value)


# capacitor units

# MIM units 2 um square at a 3.2 um pitch, four by four with a ring of dummies ("D") around four units
CAP_ORDER = [["D", "D", "D", "D"], ["D", "c1", "c2", "D"], ["D", "c2", "c1", "D"], ["D", "D", "D", "D"]]
CAP_NETS = {"c1": ("t", "b1"), "c2": ("t", "b2")}
CAP_PLACES = [1.6, 4.8, 8.0, 11.2]
MIM_UM = 2.0
PLATE_UM = 0.3
CAP_RING = {
    "bottom": (0.0, 0.0, 14.8, 0.8),
    "top": (0.0, 14.0, 14.8, 14.8),
    "left": (0.0, 0.8, 0.8, 14.0),
    "right": (14.0, 0.8, 14.8, 14.0),
}
CAP_RING_INNER = (0.8, 0.8, 14.0, 14.0)
INNER_HOLE = (4.4, 4.4, 10.4, 10.4)


def stack(sketch, x, y):
    """Vias from Metal1 up to Metal5 at x, y."""
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        sketch.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        sketch.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def frame(sketch, layer, outer):
    hole = db.Region(db.DBox(*INNER_HOLE).to_itype(0.001))
    region = db.Region(db.DBox(*outer).to_itype(0.001)) - hole
    sketch.shapes(layer).insert(region)


def draw_caps(path, order=CAP_ORDER, no_plate=(), dummy_top=None):
    """Capacitor units in a ptap ring as order gives, each group's plates joined, the dummies'
    plates joined into frames on vss."""
    sketch = Sketch("caps")
    tops = []
    for row, names in enumerate(order):
        for column, name in enumerate(names):
            x, y = CAP_PLACES[column], CAP_PLACES[row]
            if name is None:
                continue
            sketch.box("MIM", x, y, x + MIM_UM, y + MIM_UM)
            sketch.box("Vmim", x + 0.8, y + 0.8, x + 1.2, y + 1.2)
            sketch.box("TopMetal1", x + 0.2, y + 0.2, x + MIM_UM - 0.2, y + MIM_UM - 0.2)
            if name != "D" and (row, column) not in no_plate:
                sketch.box("Metal5", x - PLATE_UM, y - PLATE_UM, x + MIM_UM + PLATE_UM, y + MIM_UM + PLATE_UM)
            if name != "D":
                tops.append((x, y))

    # dummies: both plates on frames, tied by TopVia1 between two dummies and stacked down to the ring
    frame(sketch, "Metal5", (1.3, 1.3, 13.5, 13.5))
    frame(sketch, "TopMetal1", (1.8, 1.8, 13.0, 13.0))
    if dummy_top is None:
        sketch.box("TopVia1", 4.15, 2.55, 4.25, 2.65)
    else:
        sketch.label("TopMetal1.text", dummy_top, 2.6, 2.6)
    sketch.box("Metal5", 0.2, 6.0, 1.4, 6.8)
    stack(sketch, 0.4, 6.4)

    # active top plates joined over TopMetal2, bottoms by Metal4 up to a Metal3 bar a group
    for x, y in tops:
        sketch.box("TopVia2", x + 0.8, y + 0.8, x + 1.2, y + 1.2)
        sketch.box("TopMetal2", x + 0.7, y + 0.7, x + 1.3, 16.6)
    sketch.box("TopMetal2", min(x for x, _ in tops) + 0.7, 16.2, max(x for x, _ in tops) + 1.3, 16.6)
    sketch.label("TopMetal1.text", "t", tops[0][0] + 1.0, tops[0][1] + 1.0)
    for group, level, offset in (("c1", 15.4, 0.1), ("c2", 16.0, 1.6)):
        places = [(CAP_PLACES[c] + offset, CAP_PLACES[r]) for r, names in enumerate(order)
                  for c, name in enumerate(names) if name == group]
        for x, y in places:
            sketch.box("Metal4", x, y, x + 0.2, level)
            sketch.box("Via4", x + 0.05, y + 0.05, x + 0.15, y + 0.15)
            sketch.box("Via3", x + 0.05, level - 0.15, x + 0.15, level - 0.05)
        if places:
            xs = [x for x, _ in places]
            sketch.box("Metal3", min(xs), level - 0.2, max(xs) + 0.2, level)
            sketch.label("Metal3.text", CAP_NETS[group][1], min(xs) + 0.1, level - 0.1)

    for name, box in CAP_RING.items():
        for layer in ("Activ", "pSD", "Metal1"):
            sketch.box(layer, *box)
        x1, y1, x2, y2 = box
        starts = contact_row(y1, y2) if name in ("left", "right") else contact_row(x1, x2)
        for start in starts:
            if name in ("left", "right"):
                sketch.box("Cont", (x1 + x2) / 2 - CONTACT / 2, start, (x1 + x2) / 2 + CONTACT / 2, start + CONTACT)
            else:
                sketch.box("Cont", start, (y1 + y2) / 2 - CONTACT / 2, start + CONTACT, (y1 + y2) / 2 + CONTACT / 2)
    sketch.label("Metal1.text", "vss", 0.4, 5.0)
    return sketch.write(path)


def cap_intent_text(matched=("c1", "c2"), units=(2, 2)):
    lines = ['cell = "caps"', 'generator = "cap_array"', 'kit = "ihp-sg13g2"', "grid_um = 0.005"]
    for (name, (top, bottom)), count in zip(CAP_NETS.items(), units):
        lines += ["[[group]]", f'name = "{name}"', 'device = "cmim"', f'top = "{top}"', f'bottom = "{bottom}"',
                  f"units = {count}"]
    lines += ["[[matched]]", 'name = "array"', "groups = [" + ", ".join(f'"{name}"' for name in matched) + "]",
              "wiring = false"]
    for row, names in enumerate(CAP_ORDER):
        for column, name in enumerate(names):
            if name == "D":
                x, y = CAP_PLACES[column], CAP_PLACES[row]
                lines += ["[[dummy]]", f'name = "row{row}_col{column}"', 'device = "cmim"', 'net = "vss"',
                          f"box = [{x}, {y}, {x + MIM_UM}, {y + MIM_UM}]"]
    return "\n".join(lines + ring_lines(CAP_RING_INNER, CAP_RING)) + "\n"


def write_cap_intent(path, **options):
    path.write_text(cap_intent_text(**options))
    return path


def replaced(order, row, column, name):
    return [[name if (r, c) == (row, column) else item for c, item in enumerate(names)]
            for r, names in enumerate(order)]


def test_clean_capacitors_pass(tmp_path):
    report = run(draw_caps(tmp_path / "caps.gds"), write_cap_intent(tmp_path / "caps.toml"))
    assert report.findings == []
    assert [len(group.units) for group in report.groups.values()] == [2, 2]
    assert sum(unit.dummy for unit in report.units) == 12
    for group in report.groups.values():
        assert group.centroid == (Fraction(7400), Fraction(7400))


def test_capacitor_plates_traced(tmp_path):
    report = run(draw_caps(tmp_path / "caps.gds"), write_cap_intent(tmp_path / "caps.toml"))
    units = {(unit.top, unit.bottom) for unit in report.units if not unit.dummy}
    assert units == {("t", "b1"), ("t", "b2")}


@pytest.mark.parametrize("matched", [("c1", "c2"), ("c2", "c1")])
def test_exchanged_capacitors_fail_either_order(tmp_path, matched):
    # c1 and c2 exchanged in the upper row, so c1 fills one column and c2 the other
    order = replaced(replaced(CAP_ORDER, 2, 1, "c1"), 2, 2, "c2")
    findings = check(draw_caps(tmp_path / "caps.gds", order=order), write_cap_intent(tmp_path / "caps.toml",
                                                                                     matched=matched))
    assert findings == ["matched array: centroids differ by 3.2000 um in x and 0.0000 um in y, more than one grid "
                        "step (c1 (5.8000, 7.4000), c2 (9.0000, 7.4000))"]


def test_capacitor_count_against_intent(tmp_path):
    findings = check(draw_caps(tmp_path / "caps.gds"), write_cap_intent(tmp_path / "caps.toml", units=(2, 3)))
    assert findings == ["group c2: 2 units, intent gives 3"]


def test_removed_capacitor_dummy_reported_by_position(tmp_path):
    order = replaced(CAP_ORDER, 0, 3, None)
    findings = check(draw_caps(tmp_path / "caps.gds", order=order), write_cap_intent(tmp_path / "caps.toml"))
    assert findings == ["dummy row0_col3: missing at 12.200, 2.600",
                        "dummy ring: no capacitor unit at 12.200, 2.600 of the 4 by 4 grid"]


def grid_findings(places, active=()):
    """Findings of the dummy ring check on capacitor units at the given (x, y) places in nm."""
    checker = check_module.Checker.__new__(check_module.Checker)
    checker.findings, checker.dbu = [], Fraction(1, 1000)
    units = [check_module.Unit(x=Fraction(x), y=Fraction(y), area=Fraction(1), device="cmim",
                               top="t" if (x, y) in active else "vss", bottom="b" if (x, y) in active else "vss",
                               dummy=(x, y) not in active) for x, y in places]
    checker.check_dummy_ring(units)
    return checker.findings


GRID = [(x, y) for x in (0, 3200, 6400) for y in (0, 3200, 6400)]


def test_dummy_ring_around_one_unit():
    assert grid_findings(GRID, active={(3200, 3200)}) == []


@pytest.mark.parametrize("place", [(0, 3200), (6400, 3200), (3200, 0), (3200, 6400), (6400, 6400)])
def test_active_capacitor_on_the_edge(place):
    assert grid_findings(GRID, active={(3200, 3200), place}) == [
        f"dummy ring: cmim top t, bottom b at {place[0] / 1000:.3f}, {place[1] / 1000:.3f} stands on the array's edge"]


def test_hole_in_the_unit_grid():
    assert grid_findings([place for place in GRID if place != (6400, 0)], active={(3200, 3200)}) == [
        "dummy ring: no capacitor unit at 6.400, 0.000 of the 3 by 3 grid"]


def test_dummy_ring_of_units_too_small():
    assert grid_findings([(0, 0), (0, 3200), (3200, 0), (3200, 3200)]) == [
        "dummy ring: 2 by 2 units leave no active unit inside"]


def test_capacitor_dummy_off_its_rail(tmp_path):
    # the dummies' top plates left on a net of their own
    findings = check(draw_caps(tmp_path / "caps.gds", dummy_top="loose"), write_cap_intent(tmp_path / "caps.toml"))
    assert "unit at 2.600, 2.600: cmim top loose, bottom vss belongs to no group" in findings
    assert "dummy row0_col0: missing at 2.600, 2.600 (box holds cmim top loose, bottom vss)" in findings
    assert sum(finding.startswith("dummy row") for finding in findings) == 12


def test_capacitor_without_bottom_plate(tmp_path):
    findings = check(draw_caps(tmp_path / "caps.gds", no_plate=[(1, 1)]), write_cap_intent(tmp_path / "caps.toml"))
    assert findings[0] == "capacitor at 5.800, 5.800: no Metal5 bottom plate"
    assert "group c1: 1 unit, intent gives 2" in findings


CAP_INTENT_EDITS = [
    (lambda text: text.replace('top = "t"\nbottom = "b1"', 'gate = "t"\nbottom = "b1"', 1),
     "group[0]: gate is no terminal of a cmim group"),
    (lambda text: text.replace('bottom = "b1"\n', '', 1), "group[0]: missing key 'bottom'"),
    (lambda text: text.replace("units = 2", "units = 0", 1), "group[0]: units must be a positive integer"),
    (lambda text: text.replace('device = "cmim"', 'device = "mim"', 1), "group[0]: device 'mim' is not one of"),
    (lambda text: text.replace("wiring = false", 'wiring = "no"'), "matched[0]: wiring must be true or false"),
    (lambda text: text.replace("wiring = false\n", ""), "matched[0]: missing key 'wiring'"),
    (lambda text: text.replace('bottom = "b2"', 'bottom = "b1"'), "groups 'c1' and 'c2' have the same device and nets"),
]


@pytest.mark.parametrize("edit, message", CAP_INTENT_EDITS)
def test_capacitor_intent_refused(tmp_path, edit, message):
    intent = tmp_path / "caps.toml"
    intent.write_text(edit(cap_intent_text()))
    result = layout_check(draw_caps(tmp_path / "caps.gds"), intent)
    assert result.returncode == 2, result.stdout
    assert message in result.stderr


def test_mos_group_with_a_plate_refused(tmp_path, clean):
    intent = tmp_path / "pair.toml"
    intent.write_text(intent_text().replace('source = "s"', 'source = "s"\ntop = "t"', 1))
    result = layout_check(clean[0], intent)
    assert result.returncode == 2
    assert "group[0]: top is no terminal of a nmos group" in result.stderr
