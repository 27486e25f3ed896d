# Deliberate test bug for the layout check: moves or resizes one MOS finger or capacitor unit of a built GDS
# in the copy that a test or signoff makes.
#   alter_gds.py GDS INTENT unit X Y move DX DY       the finger or capacitor instance drawn over X, Y (um)
#   alter_gds.py GDS INTENT dummy NAME move DX DY     the instance drawn over the middle of the dummy's box
#   alter_gds.py GDS INTENT ... size DX DY            grow by DX along x and DY along y (um, negative shrinks)
# The instance is found by the box of its Activ and GatPoly, or of its MIM and Metal5. move shifts it together
# with the top cell's wiring shapes within 0.3 um of that box, so that in the built cells a moved dummy keeps
# its terminals on its rail. size redraws the unit in a copy of its cell: a finger's GatPoly by DX and Activ
# by DY (GatPoly along with it when DY grows), a capacitor's MIM by DX and DY. Half goes to each side, the
# right or upper one taking an odd nm.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from gumdrop_cells.kit import LAYERS  # noqa: E402
from gds_arguments import fail, intent_of, layout_of, number, relative  # noqa: E402

USAGE = "usage: alter_gds.py GDS INTENT (unit X Y | dummy NAME) (move DX DY | size DX DY)"
CORE_LAYERS = {"mos": ("Activ", "GatPoly"), "cmim": ("MIM", "Metal5")}
WIRING_LAYERS = ("GatPoly", "Cont", "Metal1", "Metal5", "TopMetal1", "TopVia1")
WIRING_REACH_UM = 0.3


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def kind_of(layout, cell):
    if not region(layout, cell, "MIM").is_empty():
        return "cmim"
    if not (region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).is_empty():
        return "mos"
    return None


def core(layout, instance, kind):
    """Box of the instance's device layers, in the top cell."""
    shapes = db.Region()
    for name in CORE_LAYERS[kind]:
        shapes += region(layout, instance.cell, name)
    return shapes.bbox().transformed(instance.cplx_trans)


def unit_at(layout, top, point):
    """The one instance of a finger or capacitor whose device layers hold point."""
    found = []
    for instance in top.each_inst():
        kind = kind_of(layout, instance.cell)
        if kind and core(layout, instance, kind).contains(point):
            found.append((instance, kind))
    if len(found) != 1:
        fail(f"{len(found)} unit instances at {point.to_dtype(layout.dbu)}, not one")
    instance, kind = found[0]
    if instance.is_regular_array():
        fail(f"the unit at {point.to_dtype(layout.dbu)} is an array instance")
    return instance, kind


def move(layout, top, instance, kind, shift):
    margin = round(WIRING_REACH_UM / layout.dbu)
    reach = db.Region(core(layout, instance, kind).enlarged(margin, margin))
    for name in WIRING_LAYERS:
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        wiring = [shape for shape in shapes.each()
                  if not shape.is_text() and not db.Region(shape.polygon).interacting(reach).is_empty()]
        for shape in wiring:
            shape.transform(shift)
    instance.transform(shift)


def redraw(layout, cell, name, dx, dy):
    """The layer's one rectangle grown by dx and dy (dbu), half on each side and an odd unit on the right or
    upper side."""
    index = layout.layer(*LAYERS[name])
    merged = db.Region(cell.shapes(index)).merged()
    if merged.count() != 1 or not next(merged.each()).is_box():
        fail(f"{name} of cell {cell.name} is not one rectangle")
    box = merged.bbox()
    left, bottom = int(dx / 2), int(dy / 2)
    sides = (box.left - left, box.bottom - bottom, box.right + dx - left, box.top + dy - bottom)
    if sides[0] >= sides[2] or sides[1] >= sides[3]:
        fail(f"size leaves nothing of the {name} of cell {cell.name}")
    cell.shapes(index).clear()
    cell.shapes(index).insert(db.Box(*sides))


def resize(layout, instance, kind, dx, dy):
    source = instance.cell
    copy = layout.cell(layout.add_cell(f"{source.name}_altered"))
    copy.copy_shapes(source)
    if kind == "cmim":
        redraw(layout, copy, "MIM", dx, dy)
    else:
        redraw(layout, copy, "GatPoly", dx, max(dy, 0))
        redraw(layout, copy, "Activ", 0, dy)
    instance.cell_index = copy.cell_index()


def main(argv):
    counts = {"unit": 8, "dummy": 7}
    if len(argv) < 3 or counts.get(argv[2]) != len(argv) or argv[-3] not in ("move", "size"):
        fail(USAGE)
    gds, intent_path = relative(argv[0]), relative(argv[1])
    intent = intent_of(intent_path)
    if argv[2] == "dummy":
        found = [dummy for dummy in intent.dummies if dummy.name == argv[3]]
        if not found:
            fail(f"no dummy {argv[3]!r}")
        x1, y1, x2, y2 = found[0].box
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
    else:
        x, y = number(argv[3]), number(argv[4])
    dx, dy = number(argv[-2]), number(argv[-1])

    layout, top = layout_of(gds, intent.cell)

    instance, kind = unit_at(layout, top, db.DPoint(x, y).to_itype(layout.dbu))
    step = (round(dx / layout.dbu), round(dy / layout.dbu))
    if argv[-3] == "move":
        move(layout, top, instance, kind, db.Trans(*step))
    else:
        resize(layout, instance, kind, *step)
    layout.write(str(gds))


if __name__ == "__main__":
    main(sys.argv[1:])
