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
from gumdrop_cells.layoutcheck.intent import Dummy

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
# dummies one finger pitch beyond the end fingers, each on Activ of its own: left edge of the poly, and box
DUMMY_FINGERS = {"left": 3.0, "right": 8.0}
DUMMY_BOXES = {"left": (2.45, 2.5, 3.55, 5.5), "right": (7.85, 2.5, 8.95, 5.5)}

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
              contacts=None, extra=None, dummy_shift=None):
    """An nmos pair between two dummies inside a ptap ring, fingers at FINGERS; dummy_shift moves a dummy by
    (dx, dy) um."""
    shift = shift or {}
    length = length or {}
    dummy_shift = dummy_shift or {}
    contacts = {name: side_row(name) for name in RING_SEGMENTS} | (contacts or {})
    sketch = Sketch()

    # pair
    sketch.box("Activ", 3.6, 3.0, 7.8, 5.0)
    gate_stubs = {"ga": [], "gb": []}
    for index, (left, letter) in enumerate(zip(FINGERS, order)):
        x1 = left + shift.get(index, 0.0)
        sketch.box("GatPoly", x1, 2.7, x1 + length.get(index, 0.4), 6.0)
        middle = left + 0.2
        sketch.contact(middle, 5.8)
        gate_stubs[GATE_NETS[letter]].append(middle)
    if psd_over_pair:
        sketch.box("pSD", 2.3, 2.5, 9.1, 5.5)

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

    # dummies, every terminal strapped to the ring unless loose_dummy leaves the left one's inner diffusion
    # open; that diffusion is too narrow for a whole contact, so it takes one 0.1 um wide
    for side, bar in (("left", (0.4, 3.575)), ("right", (7.825, 11.6))):
        dx, dy = dummy_shift.get(side, (0.0, 0.0))
        x1, _, x2, _ = (value + dx for value in DUMMY_BOXES[side])
        poly = DUMMY_FINGERS[side] + dx
        outer, inner = (x1 + 0.25, x2 - 0.075) if side == "left" else (x2 - 0.25, x1 + 0.075)
        sketch.box("Activ", x1, 3.0 + dy, x2, 5.0 + dy)
        sketch.box("GatPoly", poly, 2.7 + dy, poly + 0.4, 6.0 + dy)
        sketch.contact(outer, 4.0 + dy)
        sketch.box("Cont", inner - 0.05, 3.95 + dy, inner + 0.05, 4.05 + dy)
        sketch.contact(poly + 0.2, 5.8 + dy)
        for x, bottom in ((outer, 4.0 + dy), (inner, 4.0 + dy), (poly + 0.2, 5.8 + dy)):
            open_end = loose_dummy and side == "left" and x == inner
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
        lines += ["[[dummy]]", f'name = "{name}"', f'device = "{device}"', 'net = "vss"', f"box = {list(box)}"]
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


def planting(script, *arguments, cwd):
    """A run of one of the planted-fault scripts."""
    return subprocess.run(
        [sys.executable, str(FAULTS / script), *map(str, arguments)],
        cwd=cwd,
        env=environment(),
        capture_output=True,
        text=True,
    )


def fault(*arguments, cwd):
    return planting("erase_from_gds.py", *arguments, cwd=cwd)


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
    # moving one of two A fingers by 2 steps moves A's centroid by 1 step; that finger is the right dummy's
    # neighbour, so the dummy stands twice the shift short of one pitch from it
    gds = draw_pair(tmp_path / "pair.gds", shift={3: shift_um})
    findings = check(gds, write_intent(tmp_path / "pair.toml", matched=matched))
    centroids = [finding for finding in findings if finding.startswith("matched pair:")]
    if passes:
        assert centroids == []
    else:
        assert len(centroids) == 1
        assert centroids[0].startswith("matched pair: centroids differ by 0.0100 um in x")
    dummies = [finding for finding in findings if finding.startswith("dummy")]
    if shift_um:
        assert dummies == [f"dummy right: off its place by {-2 * shift_um:.4f}, 0.0000 um at 8.200, 4.000; the "
                           f"place is one finger pitch ({1 + shift_um:.3f} um) in x from its neighbour, the group a "
                           f"unit at {7.2 + shift_um:.3f}, 4.000"]
    else:
        assert findings == []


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
        sketch.box("pSD", 3.45, 2.5, psd_right, 5.5)

    gds = draw_pair(tmp_path / "pair.gds", extra=half_cover)
    findings = check(gds, write_intent(tmp_path / "pair.toml"))
    if partly:
        assert findings[:2] == ["unit at 4.200, 4.000: gate partly covered by pSD", "group a: 1 unit, intent gives 2"]
        assert findings[2].startswith("matched pair: centroids differ by 1.5000 um in x")
        # the left dummy's nearest unit is now the second finger
        assert findings[3:] == ["dummy left: off its place by -1.0000, 0.0000 um at 3.200, 4.000; the place is one "
                                "finger pitch (1.000 um) in x from its neighbour, the group b unit at 5.200, 4.000"]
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
    assert re.fullmatch(r"unit at 3\.200, 4\.000: nmos gate vss, diffusion \$\d+ vss belongs to no group", findings[0])
    assert re.fullmatch(r"dummy left: missing at 3\.000, 4\.000 \(box holds nmos gate vss, diffusion \$\d+ vss\)", findings[1])


# unit sizes

def shown(value_um):
    """A length in um as the check prints a place."""
    return f"{float(Fraction(str(value_um))):.3f}"


def size_findings(findings):
    return [finding for finding in findings if "matched with it" in finding or "no unit size" in finding]


@pytest.mark.parametrize("matched", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("finger, group", [(1, "b"), (3, "a")])
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_unit_one_grid_step_off_the_set_size(tmp_path, matched, finger, group, step):
    intent = write_intent(tmp_path / "pair.toml", matched=matched)
    assert check(draw_pair(tmp_path / "equal.gds"), intent) == []

    findings = check(draw_pair(tmp_path / "step.gds", length={finger: 0.4 + step}), intent)
    x = shown(Fraction(str(FINGERS[finger])) + Fraction(str(0.4 + step)) / 2)
    assert size_findings(findings) == [
        f"matched pair: group {group} unit at {x}, 4.000 has gate length {0.4 + step:.3f} um, width 2.000 um; "
        "3 of the 4 units matched with it have gate length 0.400 um, width 2.000 um"]


@pytest.mark.parametrize("matched", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("longer, group, other", [((0, 3), "a", "b"), ((1, 2), "b", "a")])
def test_no_most_common_unit_size(tmp_path, matched, longer, group, other):
    gds = draw_pair(tmp_path / "pair.gds", length=dict.fromkeys(longer, 0.45))
    findings = check(gds, write_intent(tmp_path / "pair.toml", matched=matched))
    assert size_findings(findings) == [
        f"matched pair: no unit size is the most common (2 of gate length 0.400 um, width 2.000 um ({other}); "
        f"2 of gate length 0.450 um, width 2.000 um ({group}))"]


def test_gate_of_no_rectangle_cannot_be_compared(tmp_path):
    def tab(sketch):
        sketch.box("GatPoly", 4.4, 3.0, 4.5, 3.5)

    findings = check(draw_pair(tmp_path / "pair.gds", extra=tab), write_intent(tmp_path / "pair.toml"))
    assert any(re.fullmatch(r"matched pair: group a unit at [\d.]+, [\d.]+ is a gate of no measurable length, so "
                            r"its size cannot be compared", finding) for finding in findings)


def test_table_gives_each_set_its_unit_size(tmp_path):
    intent = write_intent(tmp_path / "pair.toml")
    assert "matched pair: every unit gate length 0.400 um, width 2.000 um" in run(draw_pair(tmp_path / "pair.gds"),
                                                                                  intent).table()
    longer = run(draw_pair(tmp_path / "longer.gds", length={1: 0.45}), intent)
    assert "matched pair: unit sizes differ" in longer.table()


@pytest.mark.parametrize("across", [False, True])
def test_gate_length_runs_between_its_diffusions(across):
    def boxes(*items):
        return [db.Box(y1, x1, y2, x2) if across else db.Box(x1, y1, x2, y2) for x1, y1, x2, y2 in items]

    gate, = boxes((0, 0, 500, 2000))
    beside = boxes((-300, 0, 0, 2000), (500, 0, 800, 2000))
    assert check_module.gate_size(db.Polygon(gate), beside) == (500, 2000)
    assert check_module.gate_size(db.Polygon(gate), beside + boxes((0, 2000, 500, 2300))) is None
    assert check_module.gate_size(db.Polygon(gate), []) is None


# dummy sizes and places

@pytest.mark.parametrize("side, neighbour", [("left", 4.2), ("right", 7.2)])
def test_dummy_one_grid_step_narrower(clean, side, neighbour):
    gds, intent = clean
    assert check(gds, intent) == []
    x1, _, x2, _ = DUMMY_BOXES[side]
    erase_box(gds, "Activ", (x1, 4.995, x2, 5.0))
    findings = check(gds, intent)
    x = DUMMY_FINGERS[side] + 0.2
    assert (f"dummy {side}: at {shown(x)}, {shown(Fraction('3.9975'))} has gate length 0.400 um, width 1.995 um; "
            f"the units matched with its neighbour, the group a unit at {shown(neighbour)}, 4.000, have gate length "
            "0.400 um, width 2.000 um") in findings


@pytest.mark.parametrize("side, neighbour", [("left", "4.200"), ("right", "7.200")])
@pytest.mark.parametrize("dx, dy", [(0.005, 0.0), (-0.005, 0.0), (0.0, 0.005)])
def test_dummy_one_grid_step_off_the_pitch(tmp_path, side, neighbour, dx, dy):
    intent = write_intent(tmp_path / "pair.toml")
    assert check(draw_pair(tmp_path / "at.gds"), intent) == []

    findings = check(draw_pair(tmp_path / "off.gds", dummy_shift={side: (dx, dy)}), intent)
    x = DUMMY_FINGERS[side] + 0.2 + dx
    assert findings == [f"dummy {side}: off its place by {dx:.4f}, {dy:.4f} um at {shown(round(x, 4))}, "
                        f"{shown(4 + dy)}; the place is one finger pitch (1.000 um) in x from its neighbour, the "
                        f"group a unit at {neighbour}, 4.000"]


def copy_findings(units, name="left"):
    """Findings of the dummy copy check on MOS units given as (x, group) in nm along one row, the dummy named."""
    checker = check_module.Checker.__new__(check_module.Checker)
    checker.findings, checker.dbu, checker.common_size = [], Fraction(1, 1000), {}
    made = [check_module.Unit(x=Fraction(x), y=Fraction(0), area=Fraction(1), device="nmos",
                              box=db.Box(x - 200, -500, x + 200, 500), size=(400, 1000), group=group,
                              dummy=group is None) for x, group in units]
    dummy = Dummy(name=name, device="nmos", net="vss", box=(0.0, 0.0, 1.0, 1.0))
    checker.check_dummy_copies([(dummy, unit) for unit in made if unit.dummy], made)
    return checker.findings


@pytest.mark.parametrize("reverse", [False, True])
def test_dummy_takes_its_nearest_unit_as_neighbour(reverse):
    units = [(0, None), (1000, "a"), (2000, "b"), (3000, "a")]
    assert copy_findings(units[::-1] if reverse else units) == []
    units = [(0, None), (1000, "a"), (2010, "b"), (3000, "a")]
    assert copy_findings(units[::-1] if reverse else units) == [
        "dummy left: off its place by 0.0100, 0.0000 um at 0.000, 0.000; the place is one finger pitch (1.010 um) "
        "in x from its neighbour, the group a unit at 1.000, 0.000"]


def test_dummy_beside_a_lone_unit_has_no_pitch():
    assert copy_findings([(0, None), (1000, "a")]) == [
        "dummy left: off its place by -1.0000, 0.0000 um at 0.000, 0.000; no unit in line with its neighbour, the "
        "group a unit at 1.000, 0.000, gives a finger pitch"]


def test_dummy_without_an_active_unit():
    assert copy_findings([(0, None)]) == ["dummy left: no active nmos unit to copy"]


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
    assert findings == ["dummy left: missing at 3.000, 4.000"]

    result = layout_check("pair.gds", "pair.toml", cwd=folder)
    assert result.returncode == 1
    assert "dummy left: missing at 3.000, 4.000" in result.stdout.splitlines()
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
        (lambda text: text.replace("box = [2.45, 2.5, 3.55, 5.5]", "box = [3.55, 2.5, 2.45, 5.5]"),
         "dummy[0]: box [3.55, 2.5, 2.45, 5.5] is empty or reversed"),
        (lambda text: text.replace("inner = [0.8, 0.8, 11.2, 9.2]", "inner = [0.8, 9.2, 11.2, 0.8]"),
         "ring[0]: inner [0.8, 9.2, 11.2, 0.8] is empty or reversed"),
        (lambda text: text.replace("box = [0.0, 0.0, 12.0, 0.8]", "box = [0.0, 0.8, 12.0, 0.8]"),
         "ring[0].segment[0]: box [0.0, 0.8, 12.0, 0.8] is empty or reversed"),
        (lambda text: text.replace("box = [2.45, 2.5, 3.55, 5.5]", 'box = ["2.45", 2.5, 3.55, 5.5]'),
         "dummy[0]: box must be four numbers"),
        (lambda text: text.replace("box = [2.45, 2.5, 3.55, 5.5]", "box = [true, 2.5, 3.55, 5.5]"), "box must be four numbers"),
        (lambda text: text.replace("box = [2.45, 2.5, 3.55, 5.5]", "box = [2.45, 2.5, 3.55]"), "box must be four numbers"),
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
                               box=db.Box(x - 1000, y - 1000, x + 1000, y + 1000), size=(2000, 2000),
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


def moved(places, place, offset):
    return [(x + offset[0], y + offset[1]) if (x, y) == place else (x, y) for x, y in places]


@pytest.mark.parametrize("place", [(0, 0), (3200, 0), (6400, 6400), (3200, 3200)])
@pytest.mark.parametrize("offset", [(5, 0), (-5, 0), (0, 5), (5, -5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unit_one_grid_step_off_is_one_unit(place, offset, reverse):
    places = moved(GRID, place, offset)
    x, y = place[0] + offset[0], place[1] + offset[1]
    active = {(x, y) if place == (3200, 3200) else (3200, 3200)}
    nets = "t, bottom b" if place == (3200, 3200) else "vss, bottom vss"
    assert grid_findings(places[::-1] if reverse else places, active=active) == [
        f"dummy ring: cmim top {nets} at {x / 1000:.3f}, {y / 1000:.3f} is off the array's grid by "
        f"{offset[0] / 1000:.4f}, {offset[1] / 1000:.4f} um"]


def test_unit_moved_a_whole_pitch_leaves_a_hole():
    assert grid_findings(moved(GRID, (6400, 0), (0, 3200)), active={(3200, 3200)}) == [
        "dummy ring: no capacitor unit at 6.400, 0.000 of the 3 by 3 grid",
        "dummy ring: 2 capacitor units at 6.400, 3.200"]


@pytest.mark.parametrize("places, axis", [
    ([(0, 0), (0, 3200), (0, 6400)], "x"),
    ([(0, 0), (3200, 0)], "y"),
    ([], "x"),
])
def test_units_with_no_pitch_fail(places, axis):
    findings = grid_findings(places)
    assert f"dummy ring: no two capacitor units stand in line along {axis}, so the array has no pitch" in findings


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


# units moved or resized in copies of the built cells

def alter(folder, *arguments):
    return planting("alter_gds.py", f"{folder.name}.gds", f"{folder.name}.intent.toml", *arguments, cwd=folder)


def altered(built, tmp_path, cell, *changes):
    """Report of a copy of the built cell after each change (arguments of alter_gds.py after the files)."""
    folder = tmp_path / cell
    folder.mkdir(exist_ok=True)
    shutil.copy(built / "gds" / f"{cell}.gds", folder)
    shutil.copy(built / "cells" / f"{cell}.intent.toml", folder)
    for change in changes:
        result = alter(folder, *change)
        assert result.returncode == 0, result.stderr
    return run(folder / f"{cell}.gds", folder / f"{cell}.intent.toml")


def places(built, cell, group):
    """Places (x, y) in um of a group's units in the built cell, sorted."""
    report = run(built / "gds" / f"{cell}.gds", built / "cells" / f"{cell}.intent.toml")
    return sorted((float(unit.x * report.dbu), float(unit.y * report.dbu)) for unit in report.groups[group].units)


def dummy_centre(built, cell, name):
    x1, y1, x2, y2 = next(dummy.box for dummy in read_intent(built / "cells" / f"{cell}.intent.toml").dummies
                          if dummy.name == name)
    return Fraction(str(x1 + x2)) / 2, Fraction(str(y1 + y2)) / 2


def spreads_zero(report):
    return all(spread == (0, 0) for spread in report.spreads.values())


@pytest.mark.slow
def test_mirror_reference_finger_five_percent_longer(built, tmp_path):
    (x, y), = places(built, "mirror_cascode_n", "mr")
    report = altered(built, tmp_path, "mirror_cascode_n", ("unit", x, y, "size", 0.05, 0))
    assert spreads_zero(report)
    assert report.findings == [
        f"matched mirror: group mr unit at {x:.3f}, {y:.3f} has gate length 1.050 um, width 2.000 um; 4 of the 5 "
        "units matched with it have gate length 1.000 um, width 2.000 um"]

    result = layout_check("mirror_cascode_n.gds", "mirror_cascode_n.intent.toml", cwd=tmp_path / "mirror_cascode_n")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "layout check mirror_cascode_n: FAIL (1 findings)"


@pytest.mark.slow
def test_mirror_outputs_widened_alike(built, tmp_path):
    outputs = places(built, "mirror_cascode_n", "ma")
    report = altered(built, tmp_path, "mirror_cascode_n", *[("unit", x, y, "size", 0, 0.1) for x, y in outputs])
    assert spreads_zero(report)
    assert report.findings == [
        f"matched mirror: group ma unit at {x:.3f}, {y:.3f} has gate length 1.000 um, width 2.100 um; 3 of the 5 "
        "units matched with it have gate length 1.000 um, width 2.000 um" for x, y in outputs]


@pytest.mark.slow
def test_capacitor_units_of_one_group_smaller_point_symmetric(built, tmp_path):
    units = places(built, "cap_array", "csp")
    first, last = units[0], units[-1]
    clean = run(built / "gds" / "cap_array.gds", built / "cells" / "cap_array.intent.toml")
    assert [round((a + b) / 2, 4) for a, b in zip(first, last)] == [clean.um(value) for value in clean.groups["csp"].centroid]

    report = altered(built, tmp_path, "cap_array", *[("unit", x, y, "size", -0.5, -0.5) for x, y in (first, last)])
    assert spreads_zero(report)
    assert report.findings == [
        f"matched array: group csp unit at {x:.3f}, {y:.3f} has MIM width 5.250 um, length 5.250 um; 18 of the 20 "
        "units matched with it have MIM width 5.750 um, length 5.750 um" for x, y in (first, last)]


@pytest.mark.slow
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_pair_finger_one_grid_step_off_the_set_size(built, tmp_path, step):
    # the second unit of a stands at slot 4, away from the row's ends and their next fingers
    x, y = places(built, "pair_cc_n", "a")[1]
    assert altered(built, tmp_path, "pair_cc_n", ("unit", x, y, "size", 0, 0)).findings == []

    report = altered(built, tmp_path, "pair_cc_n", ("unit", x, y, "size", step, 0))
    # the right side takes the odd nm, so the centre moves by half a nm
    centre = Fraction(str(x)) + Fraction(1 if step > 0 else -1, 2000)
    assert report.findings == [
        f"matched pair: group a unit at {float(centre):.3f}, {y:.3f} has gate length {0.5 + step:.3f} um, width "
        "1.000 um; 7 of the 8 units matched with it have gate length 0.500 um, width 1.000 um"]


@pytest.mark.slow
@pytest.mark.parametrize("cell, name, dx, dy", [
    ("pair_cc_n", "left", -0.4, 0),
    ("pair_cc_p", "right", 0.4, 0),
    ("mirror_cascode_n", "cascode_right", 0, 0.4),
    ("pair_cc_n", "right", -0.005, 0),
    ("mirror_cascode_p", "mirror_left", 0.005, 0),
])
def test_dummy_moved_from_its_place(built, tmp_path, cell, name, dx, dy):
    assert altered(built, tmp_path, cell, ("dummy", name, "move", 0, 0)).findings == []

    findings = altered(built, tmp_path, cell, ("dummy", name, "move", dx, dy)).findings
    assert len(findings) == 1
    assert findings[0].startswith(f"dummy {name}: off its place by {dx:.4f}, {dy:.4f} um at ")
    assert "one finger pitch" in findings[0]


@pytest.mark.slow
@pytest.mark.parametrize("cell, name, dy, width", [
    ("pair_cc_n", "left", -0.5, "0.500"),
    ("mirror_cascode_p", "mirror_left", -2.0, "2.000"),
    ("pair_cc_p", "right", -0.005, "1.995"),
])
def test_dummy_narrower_than_its_neighbour(built, tmp_path, cell, name, dy, width):
    findings = altered(built, tmp_path, cell, ("dummy", name, "size", 0, dy)).findings
    sized = [finding for finding in findings if finding.startswith(f"dummy {name}: at ")]
    assert len(sized) == 1
    assert f"width {width} um; the units matched with its neighbour, the group " in sized[0]


@pytest.mark.slow
def test_capacitor_dummy_shrunk(built, tmp_path):
    x, y = dummy_centre(built, "cap_array", "row0_col3")
    assert altered(built, tmp_path, "cap_array", ("dummy", "row0_col3", "size", 0, 0)).findings == []

    findings = altered(built, tmp_path, "cap_array", ("dummy", "row0_col3", "size", -4.25, -4.25)).findings
    assert len(findings) == 1
    assert findings[0].startswith(f"dummy row0_col3: at {float(x):.3f}, {float(y):.3f} has MIM width 1.500 um, "
                                  "length 1.500 um; the units matched with its neighbour, the group cap unit at ")
    assert findings[0].endswith("have MIM width 5.750 um, length 5.750 um")


@pytest.mark.slow
@pytest.mark.parametrize("dx, dy", [(0, -0.4), (0.4, 0), (0, 0.005)])
def test_capacitor_dummy_moved(built, tmp_path, dx, dy):
    x, y = dummy_centre(built, "cap_array", "row0_col3")
    findings = altered(built, tmp_path, "cap_array", ("dummy", "row0_col3", "move", dx, dy)).findings
    place = f"{float(x + Fraction(str(dx))):.3f}, {float(y + Fraction(str(dy))):.3f}"
    assert findings == [f"dummy ring: dummy row0_col3 at {place} is off the array's grid by {dx:.4f}, {dy:.4f} um"]


@pytest.mark.slow
@pytest.mark.parametrize("index, dx, dy", [(0, 0.005, 0), (3, -0.005, 0), (5, 0, 0.005)])
def test_capacitor_unit_one_grid_step_off_is_no_hole(built, tmp_path, index, dx, dy):
    x, y = places(built, "cap_array", "csn")[index]
    findings = altered(built, tmp_path, "cap_array", ("unit", x, y, "move", dx, dy)).findings
    place = f"{float(Fraction(str(x)) + Fraction(str(dx))):.3f}, {float(Fraction(str(y)) + Fraction(str(dy))):.3f}"
    assert findings == [f"dummy ring: group csn unit at {place} is off the array's grid by {dx:.4f}, {dy:.4f} um"]


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["pair.gds", "pair.toml", "unit", "4.2", "4.0", "move", "0.4", "0"], "0 unit instances at"),
        (["pair.gds", "pair.toml", "unit", "x", "4.0", "move", "0.4", "0"], "'x' is not a number"),
        (["pair.gds", "pair.toml", "dummy", "left", "size", "0.4", "y"], "'y' is not a number"),
        (["pair.gds", "pair.toml", "dummy", "middle", "move", "0.4", "0"], "no dummy 'middle'"),
        (["pair.gds", "pair.toml", "dummy", "left", "spin", "0.4", "0"], "usage"),
        (["pair.gds", "pair.toml", "dummy", "left", "move", "0.4"], "usage"),
        (["pair.gds", "pair.toml"], "usage"),
        (["gone.gds", "pair.toml", "dummy", "left", "move", "0.4", "0"], "gone.gds: no such file"),
        (["pair.gds", "gone.toml", "dummy", "left", "move", "0.4", "0"], "gone.toml: no such file"),
        (["/tmp/pair.gds", "pair.toml", "dummy", "left", "move", "0.4", "0"], "only paths inside the working"),
        (["garbled.gds", "pair.toml", "dummy", "left", "move", "0.4", "0"], "garbled.gds: cannot read GDS"),
        (["pair.gds", "garbled.toml", "dummy", "left", "move", "0.4", "0"], "not a valid TOML intent file"),
    ],
)
def test_alter_script_refuses(clean, tmp_path, arguments, message):
    folder = copy_case(clean, tmp_path / "fault")
    (folder / "garbled.gds").write_bytes(b"not a stream file\n")
    (folder / "garbled.toml").write_text("[[dummy\n")
    before = (folder / "pair.gds").read_bytes()
    result = planting("alter_gds.py", *arguments, cwd=folder)
    assert result.returncode == 2
    assert message in result.stderr
    assert (folder / "pair.gds").read_bytes() == before
