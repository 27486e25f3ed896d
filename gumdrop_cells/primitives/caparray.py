"""Capacitor unit array of the residue stage, and a row of single capacitors, from cap_cmim units."""

import klayout.db as db

from gumdrop_cells.primitives.cells import RING_GAP_UM, Description, Device, DummySpec, GroupSpec, Matched, add_ring
from gumdrop_cells.primitives.draw import Canvas, box, snap

# SG13G2 layout rules (um)
METAL5_OVER_MIM = 0.6       # MIM.c, as the kit's cmim draws it
TOPMETAL1_TO_MIM = 0.6      # MIM.e
TOPMETAL1_SPACE = 1.64      # TM1.a, TM1.b
TOPMETAL2_WIDTH = 2.0       # TM2.a
TOPVIA1 = 0.42              # TV1.a
TOPVIA2 = 0.9               # TV2.a
TOPVIA2_ENCLOSURE = 0.5     # TV2.c, TV2.d
VIA = 0.19                  # Vn.a
# the wide-line space of Mn.f, so no plate or shield width needs looking at
METAL5_SPACE = 0.6
# Metal2 to Metal4 around a via: 0.4 um keeps the area rule Mn.d of 0.144 um2
PAD = 0.4
LINE = 0.4

# bottom-plate lines under each row, from the MIM's lower edge: the Cs net's, then the Ca net's
LINE_OFFSETS = (-0.3, 0.6)
# bus of each line under the dummy column, from the column's centre (mirrored on side n)
BUS_OFFSETS = (-0.5, 0.5)
VIA4_OFFSET = -0.3

ARRAY_GROUPS = {"csp": ("sp", "bsp"), "cap": ("sp", "bap"), "csn": ("sn", "bsn"), "can": ("sn", "ban")}
SIDES = {"p": ("csp", "cap"), "n": ("csn", "can")}
ARRAY_PORTS = ["sp", "sn", "bsp", "bap", "bsn", "ban", "vss"]
RAIL = "vss"


def square(x, y, side):
    return box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def side_pattern(cs, ca, columns):
    """Role of each place of one side ("s" for Cs, "a" for Ca), its rows bottom to top.

    Places pair up about the side's centre, (row, column) with (rows-1-row, columns-1-column), and Ca
    takes the pairs nearest the middle column."""
    rows = (cs + ca) // columns
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    firsts = [(row, column) for row in range(rows // 2) for column in range(columns)]
    firsts.sort(key=lambda place: (abs(place[1] - middle_column), abs(place[0] - middle_row), place))
    pattern = [["s"] * columns for _ in range(rows)]
    for row, column in firsts[: ca // 2]:
        pattern[row][column] = pattern[rows - 1 - row][columns - 1 - column] = "a"
    return pattern


def array_rows(cs, ca, columns):
    """(side, groups) of every active row, bottom to top: side p's rows half below and half above side n's."""
    pattern = side_pattern(cs, ca, columns)
    rows = len(pattern)
    order = [("p", row) for row in range(rows // 2)] + [("n", row) for row in range(rows)]
    order += [("p", row) for row in range(rows // 2, rows)]
    return [(side, [SIDES[side][0 if role == "s" else 1] for role in pattern[row]]) for side, row in order]


class Grid:
    """Places of the unit grid, dummies included; place (row, column) has its MIM's lower left corner
    at (column * pitch_x, row * pitch_y)."""

    def __init__(self, unit, inset, rows, columns):
        self.unit = unit
        self.inset = inset
        # the space between rows holds a TopMetal1 and a Metal5 shield, each 1.64 um wide
        self.reach = snap(max(TOPMETAL1_TO_MIM, TOPMETAL1_SPACE - inset, METAL5_OVER_MIM + METAL5_SPACE))
        self.pitch_x = snap(unit + max(2 * METAL5_OVER_MIM + METAL5_SPACE, TOPMETAL1_SPACE - 2 * inset))
        self.pitch_y = snap(unit + 2 * self.reach + TOPMETAL1_SPACE)
        self.rows = rows
        self.columns = columns

    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        return row * self.pitch_y

    def mim(self, row, column):
        return box(self.x(column), self.y(row), self.x(column) + self.unit, self.y(row) + self.unit)

    def top_plate(self, row, column):
        """TopMetal1 of the kit's cmim at a place."""
        return self.mim(row, column).enlarged(-self.inset, -self.inset)

    def plate(self, row, column):
        """Metal5 bottom plate of the kit's cmim at a place."""
        return self.mim(row, column).enlarged(METAL5_OVER_MIM, METAL5_OVER_MIM)

    def centre(self, row, column):
        return self.x(column) + self.unit / 2, self.y(row) + self.unit / 2


def place_units(canvas, grid, places):
    cell = canvas.pcell("cmim", {"w": f"{grid.unit:g}u", "l": f"{grid.unit:g}u"})
    for row, column in places:
        canvas.place(cell, grid.x(column), grid.y(row))


def top_inset(canvas, unit):
    """How far the kit's cmim keeps its TopMetal1 inside the MIM."""
    cell = canvas.pcell("cmim", {"w": f"{unit:g}u", "l": f"{unit:g}u"})
    return snap(canvas.shapes_of(cell, "TopMetal1")[0].left)


def bridge(first, second, horizontal):
    """The box between two plates' facing sides, as wide across as the narrower plate."""
    if horizontal:
        return box(first.right, max(first.bottom, second.bottom), second.left, min(first.top, second.top))
    return box(max(first.left, second.left), first.top, min(first.right, second.right), second.bottom)


def via_stack(canvas, x, y):
    """Via4 down to Via1 at x, y with Metal4 to Metal2 pads; the Metal5 and Metal1 above and below are the caller's."""
    for via, metal in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", None)):
        canvas.rect(via, square(x, y, VIA))
        if metal:
            canvas.rect(metal, square(x, y, PAD))


def extent(canvas):
    outline = db.DBox()
    for index in canvas.layout.layer_indexes():
        region = db.Region(canvas.top.begin_shapes_rec(index))
        if not region.is_empty():
            outline += region.bbox().to_dtype(canvas.layout.dbu)
    return outline


def tie_to_ring(canvas, plates, inner, ring_width):
    """Metal5 tabs from the outer side of each edge plate to a via stack on the tap ring's Metal1."""
    middle = ring_width / 2
    left, right = snap(inner.left - middle), snap(inner.right + middle)
    bottom, top = snap(inner.bottom - middle), snap(inner.top + middle)
    for plate, sides in plates:
        x, y = plate.center().x, plate.center().y
        for side in sides:
            if side == "left":
                tab, at = box(left - PAD / 2, y - PAD, plate.left, y + PAD), (left, y)
            elif side == "right":
                tab, at = box(plate.right, y - PAD, right + PAD / 2, y + PAD), (right, y)
            elif side == "bottom":
                tab, at = box(x - PAD, bottom - PAD / 2, x + PAD, plate.bottom), (x, bottom)
            else:
                tab, at = box(x - PAD, plate.top, x + PAD, top + PAD / 2), (x, top)
            canvas.rect("Metal5", tab)
            via_stack(canvas, *at)


def build_cap_array(parameters):
    """Draw the Cs and Ca unit array in a ring of dummy units; returns its Canvas and Description."""
    name, unit, columns = parameters["name"], parameters["unit"], parameters["columns"]
    active = array_rows(parameters["cs"], parameters["ca"], columns)
    canvas = Canvas(name)
    grid = Grid(unit, top_inset(canvas, unit), len(active) + 2, columns + 2)
    last_row, last_column = grid.rows - 1, grid.columns - 1

    # groups of every place, None for a dummy
    slots = [[None] * grid.columns for _ in range(grid.rows)]
    for row, (side, groups) in enumerate(active, start=1):
        slots[row][1 : columns + 1] = groups
    places = [(row, column) for row in range(grid.rows) for column in range(grid.columns)]
    place_units(canvas, grid, places)

    description = Description(name, "cap_array", list(ARRAY_PORTS))
    for row, column in places:
        group = slots[row][column]
        top, bottom = ARRAY_GROUPS[group] if group else (RAIL, RAIL)
        description.devices.append(Device("cmim", {"top": top, "bottom": bottom}, unit, unit))
    for group, (top, bottom) in ARRAY_GROUPS.items():
        units = sum(row.count(group) for row in slots)
        description.groups[group] = GroupSpec("cmim", {"top": top, "bottom": bottom}, units)
    description.matched = [Matched("array", list(ARRAY_GROUPS), False),
                           Matched("sampling", ["csp", "csn"], True),
                           Matched("feedback", ["cap", "can"], True)]
    dummies = [(row, column) for row, column in places if slots[row][column] is None]
    description.dummies = {f"row{row}_col{column}": DummySpec("cmim", RAIL, grid.mim(row, column))
                           for row, column in dummies}

    # top plates: one TopMetal1 stripe over each active row
    for row in range(1, last_row):
        canvas.rect("TopMetal1", grid.top_plate(row, 1) + grid.top_plate(row, columns))

    # dummy ring on TopMetal1 and Metal5, tied together by TopVia1 outside the MIMs
    neighbours = [((row, column), (row, column + 1)) for row in (0, last_row) for column in range(last_column)]
    neighbours += [((row, column), (row + 1, column)) for column in (0, last_column) for row in range(last_row)]
    for first, second in neighbours:
        horizontal = first[0] == second[0]
        canvas.rect("TopMetal1", bridge(grid.top_plate(*first), grid.top_plate(*second), horizontal))
        link = bridge(grid.plate(*first), grid.plate(*second), horizontal)
        canvas.rect("Metal5", link)
        canvas.rect("TopVia1", square(link.center().x, link.center().y, TOPVIA1))

    # vss shields on TopMetal1 and Metal5 between every two rows, so each row sees the same on both sides
    left_centre, right_centre = grid.centre(0, 0)[0], grid.centre(0, last_column)[0]
    for row in range(last_row):
        low = grid.y(row) + unit + grid.reach
        shield = box(left_centre, low, right_centre, low + TOPMETAL1_SPACE)
        canvas.rect("TopMetal1", shield)
        canvas.rect("Metal5", shield)

    # bottom plates: Via4 on each plate below its MIM, Metal4 to the row's line of its net on Metal3
    lines = {}
    for row in range(1, last_row):
        side = active[row - 1][0]
        for column in range(1, columns + 1):
            role = SIDES[side].index(slots[row][column])
            x = grid.centre(row, column)[0]
            via_y, line_y = grid.y(row) + VIA4_OFFSET, grid.y(row) + LINE_OFFSETS[role]
            canvas.rect("Via4", square(x, via_y, VIA))
            canvas.rect("Metal4", box(x - PAD / 2, min(via_y, line_y) - PAD / 2, x + PAD / 2,
                                      max(via_y, line_y) + PAD / 2))
            canvas.rect("Via3", square(x, line_y, VIA))
            lines.setdefault((side, role), {}).setdefault(row, []).append(x)

    # Metal2 buses under the dummy columns, side p's on the left and side n's mirrored on the right;
    # every bus spans every active row, so the two sides' buses are alike
    for (side, role), rows in sorted(lines.items()):
        if side == "p":
            bus_x = snap(left_centre + BUS_OFFSETS[role])
        else:
            bus_x = snap(right_centre - BUS_OFFSETS[role])
        for row, xs in rows.items():
            line_y = grid.y(row) + LINE_OFFSETS[role]
            low, high = min(xs + [bus_x]), max(xs + [bus_x])
            canvas.rect("Metal3", box(low - PAD / 2, line_y - LINE / 2, high + PAD / 2, line_y + LINE / 2))
            canvas.rect("Via2", square(bus_x, line_y, VIA))
        span_low = grid.y(1) + LINE_OFFSETS[role] - PAD / 2
        span_high = grid.y(last_row - 1) + LINE_OFFSETS[role] + PAD / 2
        bus = box(bus_x - LINE / 2, span_low, bus_x + LINE / 2, span_high)
        canvas.rect("Metal2", bus)
        canvas.port("Metal2", ARRAY_GROUPS[SIDES[side][role]][1], bus)

    # summing nodes: TopVia2 on each row's stripe over its outer unit, TopMetal2 to a strap over the dummy column
    half, reach = TOPMETAL2_WIDTH / 2, TOPVIA2 / 2 + TOPVIA2_ENCLOSURE
    strap_low, strap_high = grid.centre(1, 0)[1] - half, grid.centre(last_row - 1, 0)[1] + half
    for side, strap_x in (("p", left_centre), ("n", right_centre)):
        strap = box(strap_x - half, strap_low, strap_x + half, strap_high)
        canvas.rect("TopMetal2", strap)
        canvas.port("TopMetal2", ARRAY_GROUPS[SIDES[side][0]][0], strap)
        for row in range(1, last_row):
            if active[row - 1][0] != side:
                continue
            y = grid.centre(row, 0)[1]
            if side == "p":
                via_x = grid.top_plate(row, 1).left + reach
                stub = box(strap_x, y - half, via_x + half, y + half)
            else:
                via_x = grid.top_plate(row, columns).right - reach
                stub = box(via_x - half, y - half, strap_x, y + half)
            canvas.rect("TopVia2", square(via_x, y, TOPVIA2))
            canvas.rect("TopMetal2", stub)

    # substrate ring around it all, the dummy Metal5 stacked down to its Metal1 from every outer side
    inner = extent(canvas).enlarged(RING_GAP_UM, RING_GAP_UM)
    edges = []
    for row, column in dummies:
        sides = [side for side, on in (("left", column == 0), ("right", column == last_column),
                                       ("bottom", row == 0), ("top", row == last_row)) if on]
        edges.append((grid.plate(row, column), sides))
    ring = add_ring(canvas, description, "ptap", "ptap", RAIL, inner, "sub")
    tie_to_ring(canvas, edges, ring.inner, ring.width)
    description.boundary = canvas.draw_boundary()
    return canvas, description


def build_cap_row(parameters):
    """Draw a row of single capacitors in a substrate ring; returns its Canvas and Description."""
    name, unit, caps = parameters["name"], parameters["unit"], parameters["caps"]
    canvas = Canvas(name)
    grid = Grid(unit, top_inset(canvas, unit), 1, len(caps))
    place_units(canvas, grid, [(0, column) for column in range(len(caps))])

    ports = []
    for cap in caps:
        ports += [net for net in (cap["top"], cap["bottom"]) if net not in ports]
    description = Description(name, "cap_row", ports + [RAIL])
    for cap in caps:
        nets = {"top": cap["top"], "bottom": cap["bottom"]}
        description.devices.append(Device("cmim", nets, unit, unit))
        description.groups[cap["name"]] = GroupSpec("cmim", dict(nets), 1)

    # neighbours on one top net share a TopMetal1 stripe; each net's pin is on its first unit
    labelled = set()
    for column, cap in enumerate(caps):
        top_plate = grid.top_plate(0, column)
        if column and caps[column - 1]["top"] == cap["top"]:
            canvas.rect("TopMetal1", bridge(grid.top_plate(0, column - 1), top_plate, True))
        if cap["top"] not in labelled:
            canvas.port("TopMetal1", cap["top"], top_plate)
            labelled.add(cap["top"])

        # bottom plate pin on a Metal5 tab below the plate, clear of the MIM
        plate = grid.plate(0, column)
        x = plate.center().x
        tab = box(x - 0.5, plate.bottom - 1.0, x + 0.5, plate.bottom)
        canvas.rect("Metal5", tab)
        canvas.port("Metal5", cap["bottom"], tab)

    inner = extent(canvas).enlarged(RING_GAP_UM, RING_GAP_UM)
    add_ring(canvas, description, "ptap", "ptap", RAIL, inner, "sub")
    description.boundary = canvas.draw_boundary()
    return canvas, description
