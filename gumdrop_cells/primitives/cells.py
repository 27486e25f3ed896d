"""The library's primitive cells: the common-centroid pair and one device in a guard ring."""

from dataclasses import dataclass, field

from gumdrop_cells.primitives.draw import Canvas, box
from gumdrop_cells.primitives.rings import TAPS, draw_ring
from gumdrop_cells.primitives.row import DUMMY, Group, draw_row

RING_GAP_UM = 0.8
NWELL_OVER_NTAP_UM = 0.24
NWELL_TO_PTAP_UM = 1.0
BULK = {"nmos": ("ptap", "vss", "sub"), "pmos": ("ntap", "vdd", "nw")}


@dataclass
class Description:
    """What a generator drew, for the schematic and intent writers."""

    name: str
    generator: str
    device: str
    w: float
    l: float
    ports: list
    slots: list
    groups: dict
    bulk: str
    rail: str
    matched: list = field(default_factory=list)
    dummies: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)
    ties: list = field(default_factory=list)    # (tap, net, bulk net, area um2, perimeter um)
    boundary: object = None


def common_centroid(fingers):
    """ABBA blocks, alternating with BAAB, for an even finger count a device."""
    slots = []
    for block in range(fingers // 2):
        slots += ["a", "b", "b", "a"] if block % 2 == 0 else ["b", "a", "a", "b"]
    return slots


def ring_tie(ring):
    outer, inner = ring.outer, ring.inner
    area = outer.area() - inner.area()
    perimeter = 2 * (outer.width() + outer.height() + inner.width() + inner.height())
    return area, perimeter


def build(parameters):
    """Draw one primitive cell; returns its Canvas and Description."""
    name, device = parameters["name"], parameters["device"]
    tap, rail, bulk = BULK[device]
    if parameters["generator"] == "pair":
        slots = [DUMMY] + common_centroid(parameters["fingers"]) + [DUMMY]
        groups = {"a": Group("a", "ga", "da", "s"), "b": Group("b", "gb", "db", "s")}
        ports = ["da", "db", "ga", "gb", "s"]
        matched = [("pair", ["a", "b"])]
    else:
        slots = ["a"]
        groups = {"a": Group("a", "g", "d", "s")}
        ports = ["d", "g", "s"]
        matched = []
    ports += ["vdd", "vss"] if device == "pmos" and parameters["generator"] == "pair" else [rail]
    description = Description(name, parameters["generator"], device, parameters["w"], parameters["l"], ports,
                              slots, groups, bulk, rail, matched)

    canvas = Canvas(name)
    reach = RING_GAP_UM + TAPS[tap][1] / 2
    row = draw_row(canvas, device, description.w, description.l, slots, groups, reach)
    description.dummies = row.dummies

    inner = row.extent.enlarged(RING_GAP_UM, RING_GAP_UM)
    ring = draw_ring(canvas, tap, tap, rail, inner)
    description.rings.append(ring)
    description.ties.append((tap, rail, bulk) + ring_tie(ring))
    if device == "pmos":
        well = ring.outer.enlarged(NWELL_OVER_NTAP_UM, NWELL_OVER_NTAP_UM)
        canvas.rect("NWell", box(well.left, well.bottom, well.right, well.top))
        if "vss" in ports:
            outer = draw_ring(canvas, "ptap", "ptap", "vss", well.enlarged(NWELL_TO_PTAP_UM, NWELL_TO_PTAP_UM))
            description.rings.append(outer)
            description.ties.append(("ptap", "vss", "sub") + ring_tie(outer))
    description.boundary = canvas.draw_boundary()
    return canvas, description
