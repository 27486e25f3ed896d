import tomllib

import klayout.db as db
import pytest

from gumdrop_cells.kit import CROSS_SPACING_UM, EDGE_SPACING_UM, LAYERS, METALS
from gumdrop_cells.primitives.draw import margin

PRIMITIVES = ["pair_cc_n", "pair_cc_p", "ring_ptap", "ring_ntap", "mirror_cascode_n", "mirror_cascode_p", "cap_array",
              "cap_cmfb"]
ASSEMBLY = "primitives_abutted"


def layout_of(built, cell):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    return layout, layout.cell(cell)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def boxes_um(layout, cell, name):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, cell, name).each()]


# margins

def test_two_margins_cover_each_edge_spacing():
    for layer, spacing in EDGE_SPACING_UM.items():
        assert 2 * margin(layer) >= spacing - 1e-9, layer


def test_margins_cover_the_rules_between_layers():
    for (first, second), spacing in CROSS_SPACING_UM.items():
        assert margin(first) + margin(second) >= spacing - 1e-9


def test_margin_is_rounded_up_to_the_grid():
    assert margin("Activ") == pytest.approx(0.105)
    assert margin("pSD") == pytest.approx(0.155)
    assert margin("nBuLay") == pytest.approx(1.6)



@pytest.mark.slow
@pytest.mark.parametrize("cell", PRIMITIVES)
def test_every_layer_keeps_its_margin_inside_the_boundary(built, cell):
    layout, top = layout_of(built, cell)
    (boundary,) = boxes_um(layout, top, "prBoundary")
    gaps = []
    for layer in EDGE_SPACING_UM:
        shapes = region(layout, top, layer)
        if shapes.is_empty():
            continue
        outline = shapes.bbox().to_dtype(layout.dbu)
        for gap in (outline.left - boundary.left, outline.bottom - boundary.bottom,
                    boundary.right - outline.right, boundary.top - outline.top):
            assert gap >= margin(layer) - 1e-9, (layer, gap)
            gaps.append(gap - margin(layer))
    # the boundary is no wider than the outermost layer needs, to the grid
    assert min(gaps) < 0.005


@pytest.mark.slow
def test_ntap_cell_boundary_against_hand_calculation(built):
    # ring_ntap's widest layers are the ntap1 PCell's NWell and nBuLay, both 0.24 um beyond the
    # tap ring's outer edge; nBuLay keeps 3.2 / 2 = 1.6 um, so the boundary lies 1.84 um outside the ring.
    intent = tomllib.loads((built / "cells" / "ring_ntap.intent.toml").read_text())
    segments = {segment["name"]: segment["box"] for segment in intent["ring"][0]["segment"]}
    ring_left, ring_bottom = segments["bottom"][0], segments["bottom"][1]
    ring_right, ring_top = segments["top"][2], segments["top"][3]
    layout, top = layout_of(built, "ring_ntap")
    (boundary,) = boxes_um(layout, top, "prBoundary")
    assert boundary.left == pytest.approx(ring_left - 1.84, abs=0.003)
    assert boundary.bottom == pytest.approx(ring_bottom - 1.84, abs=0.003)
    assert boundary.right == pytest.approx(ring_right + 1.84, abs=0.003)
    assert boundary.top == pytest.approx(ring_top + 1.84, abs=0.003)


# the abutted row

def outer_tap(built, cell):
    intent = tomllib.loads((built / "cells" / f"{cell}.intent.toml").read_text())
    return intent["ring"][-1]["tap"]


@pytest.mark.slow
def test_abutted_parts_share_their_boundary_edges(built):
    layout, top = layout_of(built, ASSEMBLY)
    parts = []
    for instance in top.each_inst():
        child = instance.cell
        (boundary,) = [box.transformed(instance.dcplx_trans) for box in boxes_um(layout, child, "prBoundary")]
        name = child.name.split("_", 1)[1]
        parts.append((boundary, name))
    parts.sort(key=lambda part: part[0].left)
    assert len(parts) == 6
    assert parts[0][0].left == pytest.approx(0)
    for (left, _), (right, _) in zip(parts, parts[1:]):
        assert left.right == pytest.approx(right.left, abs=1e-6)
        assert left.bottom == pytest.approx(right.bottom, abs=1e-6)
    kinds = {(outer_tap(built, first), outer_tap(built, second)) for (_, first), (_, second) in zip(parts, parts[1:])}
    assert kinds >= {("ptap", "ptap"), ("ptap", "ntap"), ("ntap", "ntap"), ("ntap", "ptap")}


# ports

def labels(layout, cell):
    found = []
    for name in METALS:
        for shape in cell.shapes(layout.layer(*LAYERS[f"{name}.text"])).each():
            found.append((name, shape.dtext))
    return found


def subcircuit_ports(built, cell):
    for line in (built / "cells" / f"{cell}.cdl").read_text().splitlines():
        if line.startswith(".SUBCKT"):
            return line.split()[2:]
    raise AssertionError(f"{cell}.cdl has no .SUBCKT line")


@pytest.mark.slow
@pytest.mark.parametrize("cell", PRIMITIVES + [ASSEMBLY])
def test_every_port_is_a_labelled_pin_shape_on_its_metal(built, cell):
    layout, top = layout_of(built, cell)
    found = labels(layout, top)
    assert sorted({text.string for _, text in found}) == sorted(subcircuit_ports(built, cell))
    for metal, text in found:
        point = text.position()
        pins = region(layout, top, f"{metal}.pin")
        drawn = region(layout, top, metal)
        probe = db.Region(db.Box(db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu)),
                                 db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))).enlarged(1, 1))
        assert not (probe & pins).is_empty(), f"{text.string}: no {metal}.pin under its label"
        assert (pins - drawn).is_empty(), f"{metal}.pin outside {metal}"


@pytest.mark.slow
def test_gaps_between_abutted_parts_are_the_readme_table(built):
    layout, top = layout_of(built, ASSEMBLY)
    parts = []
    for instance in top.each_inst():
        outline = db.DBox()
        for layer in EDGE_SPACING_UM:
            shapes = region(layout, instance.cell, layer)
            if not shapes.is_empty():
                outline += shapes.bbox().to_dtype(layout.dbu)
        parts.append((outline.transformed(instance.dcplx_trans), outer_tap(built, instance.cell.name.split("_", 1)[1])))
    parts.sort(key=lambda part: part[0].left)
    gaps = {}
    for (left, left_tap), (right, right_tap) in zip(parts, parts[1:]):
        gaps.setdefault(tuple(sorted((left_tap, right_tap))), set()).add(round(right.left - left.right, 3))
    assert gaps == {("ptap", "ptap"): {0.31}, ("ntap", "ptap"): {1.755}, ("ntap", "ntap"): {3.2}}
