"""Primitives placed boundary to boundary in one row, with Metal3 rails joining their rings."""

from dataclasses import dataclass

import klayout.db as db

from gumdrop_cells.primitives.generators import build
from gumdrop_cells.primitives.draw import VIA1_PAD_UM, VIA1_UM, Canvas, box

RAIL_WIDTH_UM = 0.5
RAIL_GAP_UM = 1.0
RAILS = ("vss", "vdd")
STACK_PAD_UM = 0.5
SEARCH_STEP_UM = 0.05
METAL2_SPACE_UM = 0.24
TAP_RAIL = {"ptap": "vss", "ntap": "vdd"}


@dataclass
class Placement:
    prefix: str
    description: object
    mirror: bool
    trans: object          # DTrans of the part into the row

    def net(self, name):
        """Top-level name of one of the part's nets; rails and the substrate are shared."""
        if name in RAILS or name == "sub":
            return name
        return f"{self.prefix}{name}"


@dataclass
class Assembly:
    name: str
    ports: list
    placements: list
    boundary: object


def lift_ports(canvas, wrapper, placement):
    """Move the part's labels and pin shapes into the top cell, its own nets renamed, because
    LVS takes the ports of the assembly from labels of the top cell."""
    layout = canvas.layout
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if info.datatype not in (2, 25):
            continue
        shapes = wrapper.shapes(layer_index)
        for shape in list(shapes.each()):
            if shape.is_text():
                text = shape.dtext
                text.string = placement.net(text.string)
                canvas.top.shapes(layer_index).insert(text.transformed(placement.trans))
            else:
                canvas.top.shapes(layer_index).insert(shape.dpolygon.transformed(placement.trans))
        shapes.clear()


def ring_sides(placement):
    """Centre x and y span of every left and right ring side, in row coordinates, by rail."""
    sides = []
    for ring in placement.description.rings:
        for name in ("left", "right"):
            area = placement.trans * ring.segments[name]
            sides.append((TAP_RAIL[ring.tap], area.center().x, area.bottom, area.top))
    return sides


def stack_via(canvas, x, y):
    """Via1 and Via2 from a ring's Metal1 up to a Metal3 rail; the Metal2 pad is long enough for M2.d."""
    half, pad = VIA1_UM / 2, VIA1_PAD_UM / 2
    canvas.via1(x, y)
    canvas.rect("Metal2", box(x - pad, y - STACK_PAD_UM / 2, x + pad, y + STACK_PAD_UM / 2))
    canvas.rect("Via2", box(x - half, y - half, x + half, y + half))


def free_height(xs, blocked, start, stop):
    """Least height from start at which a stacked via fits at every x, clear of the blocked boxes."""
    y = start
    while y <= stop:
        if not any(abs(x - centre_x) < reach_x and abs(y - centre_y) < reach_y
                   for x in xs for centre_x, centre_y, reach_x, reach_y in blocked):
            return y
        y += SEARCH_STEP_UM
    return None


def build_abutted(parameters):
    name = parameters["name"]
    canvas = Canvas(name)
    placements = []
    cursor = 0.0
    for index, (cell, mirror) in enumerate(parameters["row"], start=1):
        part, description = build(parameters["parts"][cell])
        outline = description.boundary
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(cursor + outline.right, -outline.bottom))
        else:
            trans = db.DTrans(db.DVector(cursor - outline.left, -outline.bottom))
        placement = Placement(f"x{index}_", description, mirror, trans)
        wrapper = canvas.layout.create_cell(f"{placement.prefix}{cell}")
        wrapper.copy_tree(part.top)
        lift_ports(canvas, wrapper, placement)
        canvas.top.insert(db.DCellInstArray(wrapper.cell_index(), trans))
        placements.append(placement)
        cursor += outline.width()

    # rails over the row, each at a height that every ring side of its net spans, clear of the parts' Metal2
    sides = [side for placement in placements for side in ring_sides(placement)]
    low = max(bottom for _, _, bottom, _ in sides) + STACK_PAD_UM
    high = min(top for _, _, _, top in sides) - STACK_PAD_UM
    metal2 = db.Region(canvas.top.begin_shapes_rec(canvas.layer("Metal2"))).merged()
    blocked = []
    for polygon in metal2.each():
        area = polygon.bbox().to_dtype(canvas.layout.dbu)
        blocked.append((area.center().x, area.center().y, area.width() / 2 + VIA1_PAD_UM / 2 + METAL2_SPACE_UM,
                        area.height() / 2 + STACK_PAD_UM / 2 + METAL2_SPACE_UM))
    half = RAIL_WIDTH_UM / 2
    ports = []
    start = low
    for rail in RAILS:
        xs = [x for net, x, _, _ in sides if net == rail]
        if not xs:
            continue
        y = free_height(xs, blocked, start, high)
        if y is None:
            raise ValueError(f"{name}: no height between {low:g} and {high:g} um is free for the {rail} rail")
        for x in xs:
            stack_via(canvas, x, y)
            blocked.append((x, y, VIA1_PAD_UM + METAL2_SPACE_UM, STACK_PAD_UM + METAL2_SPACE_UM))
        rail_box = box(min(xs) - half, y - half, max(xs) + half, y + half)
        canvas.rect("Metal3", rail_box)
        canvas.port("Metal3", rail, rail_box)
        ports.append(rail)
        start = y + RAIL_WIDTH_UM + RAIL_GAP_UM

    boundary = db.DBox(0, 0, cursor, max(placement.description.boundary.height() for placement in placements))
    canvas.rect("prBoundary", box(boundary.left, boundary.bottom, boundary.right, boundary.top))
    signals = [placement.net(port) for placement in placements
               for port in placement.description.ports if port not in RAILS]
    return canvas, Assembly(name, signals + ports, placements, boundary)
