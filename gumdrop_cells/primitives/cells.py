"""The library's primitive cells: what a generator drew, and the common-centroid pair and one device in a guard ring."""

from dataclasses import dataclass, field

from gumdrop_cells.primitives.draw import Canvas, box
from gumdrop_cells.primitives.rings import TAPS, draw_ring
from gumdrop_cells.primitives.row import DUMMY, Group, draw_row

RING_GAP_UM = 0.8
NWELL_OVER_NTAP_UM = 0.24
NWELL_TO_PTAP_UM = 1.0
BULK = {"nmos": ("ptap", "vss", "sub"), "pmos": ("ntap", "vdd", "nw")}

# terminals of each kind of device, in the order of its CDL line
TERMINALS = {"nmos": ("drain", "gate", "source", "bulk"), "pmos": ("drain", "gate", "source", "bulk"),
             "cmim": ("top", "bottom")}


@dataclass
class Device:
    """One device of the schematic; nets maps each terminal of TERMINALS[kind] to a net."""

    kind: str
    nets: dict
    w: float
    l: float


@dataclass
class GroupSpec:
    """A matched group: its kind of device, the nets of its terminals and its unit count."""

    device: str
    nets: dict
    units: int


@dataclass
class Matched:
    """Groups whose centroids must coincide; wiring is true when their own nets are also wired alike."""

    name: str
    groups: list
    wiring: bool


@dataclass
class DummySpec:
    device: str
    net: str
    area: object          # DBox around the dummy's gate or MIM


@dataclass
class Description:
    """What a generator drew, for the schematic and intent writers."""

    name: str
    generator: str
    ports: list
    devices: list = field(default_factory=list)      # Device, in schematic order
    groups: dict = field(default_factory=dict)       # name -> GroupSpec
    matched: list = field(default_factory=list)      # Matched
    dummies: dict = field(default_factory=dict)      # name -> DummySpec
    rings: list = field(default_factory=list)
    ties: list = field(default_factory=list)         # (tap, net, bulk net, area um2, perimeter um)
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


def row_devices(description, device, w, l, slots, groups, bulk, rail):
    """Devices and groups of one drawn row of MOS fingers; dummies have every terminal on rail."""
    for slot in slots:
        if slot == DUMMY:
            nets = {"drain": rail, "gate": rail, "source": rail, "bulk": bulk}
        else:
            group = groups[slot]
            nets = {"drain": group.drain, "gate": group.gate, "source": group.source, "bulk": bulk}
        description.devices.append(Device(device, nets, w, l))
    for name, group in groups.items():
        units = sum(1 for slot in slots if slot == name)
        description.groups[name] = GroupSpec(device, {"gate": group.gate, "drain": group.drain,
                                                      "source": group.source}, units)


def add_ring(canvas, description, name, tap, net, inner, bulk):
    ring = draw_ring(canvas, name, tap, net, inner)
    description.rings.append(ring)
    description.ties.append((tap, net, bulk) + ring_tie(ring))
    return ring


def enclose(canvas, description, device, inner, outer_ring):
    """The guard ring around inner on the device's rail; a PMOS also gets its n-well and, when
    outer_ring, a substrate ring outside the well."""
    tap, rail, bulk = BULK[device]
    ring = add_ring(canvas, description, tap, tap, rail, inner, bulk)
    if device == "pmos":
        well = ring.outer.enlarged(NWELL_OVER_NTAP_UM, NWELL_OVER_NTAP_UM)
        canvas.rect("NWell", box(well.left, well.bottom, well.right, well.top))
        if outer_ring:
            add_ring(canvas, description, "ptap", "ptap", "vss", well.enlarged(NWELL_TO_PTAP_UM, NWELL_TO_PTAP_UM),
                     "sub")
    description.boundary = canvas.draw_boundary()


def build_device_row(parameters):
    """Draw a pair or one ringed device; returns its Canvas and Description."""
    generator = parameters["generator"]
    name, device = parameters["name"], parameters["device"]
    tap, rail, bulk = BULK[device]
    if generator == "pair":
        slots = [DUMMY] + common_centroid(parameters["fingers"]) + [DUMMY]
        groups = {"a": Group("a", "ga", "da", "s"), "b": Group("b", "gb", "db", "s")}
        ports = ["da", "db", "ga", "gb", "s"]
        matched = [Matched("pair", ["a", "b"], True)]
    else:
        slots = ["a"]
        groups = {"a": Group("a", "g", "d", "s")}
        ports = ["d", "g", "s"]
        matched = []
    outer_ring = device == "pmos" and generator == "pair"
    ports += ["vdd", "vss"] if outer_ring else [rail]
    description = Description(name, generator, ports, matched=matched)

    canvas = Canvas(name)
    reach = RING_GAP_UM + TAPS[tap][1] / 2
    row = draw_row(canvas, device, parameters["w"], parameters["l"], slots, groups, reach)
    row_devices(description, device, parameters["w"], parameters["l"], slots, groups, bulk, rail)
    description.dummies = {name: DummySpec(device, rail, area) for name, area in row.dummies.items()}
    enclose(canvas, description, device, row.extent.enlarged(RING_GAP_UM, RING_GAP_UM), outer_ring)
    return canvas, description
