"""Centroid, size, dummy and ring check of a primitive's GDS against its intent file."""

from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from gumdrop_cells.kit import GRID_UM, LAYERS, METALS, VIAS
from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent

# texts only, so pin polygons on datatype 2 never join a net
LABEL_DATATYPES = (25, 2)

# tap PCells step contacts at 0.34 um and stop at most 0.22 um short of a side's end, so one bare pitch is a lost contact
CONTACT_GAP_UM = 0.34
CONTACT_END_UM = 0.34


@dataclass
class Unit:
    """One device found in the layout: a MOS gate, or a MIM with its top and bottom plate nets.

    size is (length, width) of a gate or (width, length) of a MIM, in dbu, and None for a shape that is
    no rectangle. The kit's cmim draws its w along x and its l along y."""

    x: Fraction
    y: Fraction
    area: Fraction
    device: str
    box: object = None
    size: tuple = None
    gate: str = None
    diffusion: frozenset = frozenset()
    top: str = None
    bottom: str = None
    group: str = None
    dummy: bool = False
    name: str = None

    @property
    def key(self):
        if self.device == "cmim":
            return (self.device, self.top, self.bottom)
        return (self.device, self.gate, self.diffusion)

    def on_rail(self, rails):
        """Every terminal on one net of rails, as a dummy's are."""
        if self.device == "cmim":
            return self.top is not None and self.top == self.bottom and self.top in rails
        return bool(self.diffusion) and self.gate in rails and self.diffusion == {self.gate}

    def describe(self):
        if self.device == "cmim":
            return f"cmim top {self.top or 'none'}, bottom {self.bottom or 'none'}"
        return f"{self.device} gate {self.gate}, diffusion {' '.join(sorted(self.diffusion)) or 'none'}"

    def label(self):
        """The unit as findings name it: its dummy or its group, else its nets."""
        if self.name:
            return f"dummy {self.name}"
        if self.group:
            return f"group {self.group} unit"
        return self.describe()

    def cross(self, other, axis):
        """True when other lies in line with this unit along axis (0 for x), their spans across it overlapping."""
        if axis == 0:
            return max(self.box.bottom, other.box.bottom) < min(self.box.top, other.box.top)
        return max(self.box.left, other.box.left) < min(self.box.right, other.box.right)


@dataclass
class GroupResult:
    name: str
    device: str
    wanted: int
    units: list = field(default_factory=list)

    @property
    def centroid(self):
        if not self.units:
            return None
        area = sum(unit.area for unit in self.units)
        x = sum(unit.area * unit.x for unit in self.units) / area
        y = sum(unit.area * unit.y for unit in self.units) / area
        return x, y


@dataclass
class RingResult:
    name: str
    gap: Fraction = None
    end: Fraction = None


@dataclass
class Report:
    cell: str
    dbu: Fraction
    groups: dict
    units: list
    spreads: dict
    rings: dict
    findings: list
    sizes: dict = field(default_factory=dict)

    def um(self, value):
        return float(value * self.dbu)

    def table(self):
        lines = [f"{'group':<12} {'device':<6} {'units':>5} {'intent':>6} {'x (um)':>10} {'y (um)':>10}"]
        for result in self.groups.values():
            centroid = result.centroid
            if centroid is None:
                place = f"{'-':>10} {'-':>10}"
            else:
                place = f"{self.um(centroid[0]):>10.4f} {self.um(centroid[1]):>10.4f}"
            lines.append(
                f"{result.name:<12} {result.device:<6} {len(result.units):>5} {result.wanted:>6} {place}"
            )
        for name, (dx, dy) in self.spreads.items():
            lines.append(f"matched {name}: centroid spread {self.um(dx):.4f} um in x, {self.um(dy):.4f} um in y")
        for name, (device, size) in self.sizes.items():
            shown = f"every unit {describe_size(device, size, self.dbu)}" if size else "unit sizes differ"
            lines.append(f"matched {name}: {shown}")
        dummies = sum(1 for unit in self.units if unit.dummy)
        lines.append(f"dummy units: {dummies}")
        for result in self.rings.values():
            if result.gap is None:
                lines.append(f"ring {result.name}: contacts not measured")
            else:
                lines.append(
                    f"ring {result.name}: contacts at most {self.um(result.gap):.3f} um apart, "
                    f"{self.um(result.end):.3f} um from a side's end"
                )
        return lines


# geometry helpers

def centroid_of(polygon):
    """Exact area and centroid of a polygon with holes, in dbu."""
    twice_area = 0
    moment_x = 0
    moment_y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]

    # hull and holes run in opposite senses, so the signed sums subtract the holes
    for points in contours:
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            twice_area += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
    return (
        Fraction(abs(twice_area), 2),
        Fraction(moment_x, 3 * twice_area),
        Fraction(moment_y, 3 * twice_area),
    )


def largest_piece(pieces):
    return max(pieces, key=lambda item: item.area2())


def inner_point(polygon):
    """A point of the polygon's own area, for probing its net."""
    piece = largest_piece(polygon.decompose_trapezoids())
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def gate_size(gate, diffusions):
    """(length, width) of a rectangular gate, the length running between its diffusions (boxes), or None
    when the gate is no rectangle or its diffusions do not show which way the channel runs."""
    if not gate.is_box():
        return None
    box = gate.bbox()
    beside_x = any(piece.right <= box.left or piece.left >= box.right for piece in diffusions)
    beside_y = any(piece.top <= box.bottom or piece.bottom >= box.top for piece in diffusions)
    if beside_x == beside_y:
        return None
    return (box.width(), box.height()) if beside_x else (box.height(), box.width())


def describe_size(device, size, dbu):
    if size is None:
        return "a MIM that is no rectangle" if device == "cmim" else "a gate of no measurable length"
    first, second = (f"{float(value * dbu):.3f}" for value in size)
    if device == "cmim":
        return f"MIM width {first} um, length {second} um"
    return f"gate length {first} um, width {second} um"


def offset_um(value, dbu):
    return f"{float(value * dbu):.4f}"


def to_dbu(box_um, dbu):
    x1, y1, x2, y2 = (round(Fraction(repr(value)) / dbu) for value in box_um)
    return db.Box(x1, y1, x2, y2)


def contains(box, x, y):
    return box.left <= x <= box.right and box.bottom <= y <= box.top


# input

def load_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: cannot read GDS ({error})") from None
    if not layout.has_cell(cell_name):
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutCheckError(f"{path}: no cell {cell_name!r} (top cells: {tops})")
    top = layout.cell(cell_name)
    top.flatten(-1, True)
    return layout, top


class Nets:
    """Net tracing of the flattened top cell, probed by layer and point."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        make = self.l2n.make_layer

        def layer(name):
            return make(layout.layer(*LAYERS[name]), name)

        self.poly = layer("GatPoly")
        # a MIM is its capacitor's top plate, reached through Vmim from TopMetal1; its bottom plate is Metal5
        self.mim = layer("MIM")
        vmim = layer("Vmim")
        activ = layer("Activ")
        self.diffusion = activ - self.poly
        self.l2n.register(self.diffusion, "diffusion")
        cont = layer("Cont")
        metals = [layer(name) for name in METALS]
        vias = [layer(name) for name in VIAS]
        self.metal1 = metals[0]
        self.metal5 = metals[METALS.index("Metal5")]

        # poly and diffusion touch at every gate edge and are never joined
        pairs = [(self.poly, cont), (self.diffusion, cont), (cont, metals[0])]
        for lower, via, upper in zip(metals, vias, metals[1:]):
            pairs += [(lower, via), (via, upper)]
        pairs += [(self.mim, vmim), (vmim, metals[METALS.index("TopMetal1")])]
        for conductor in [self.poly, self.diffusion, cont, self.mim, vmim, *metals, *vias]:
            self.l2n.connect(conductor)
        for lower, upper in pairs:
            self.l2n.connect(lower, upper)

        # labels
        for name, metal in zip(METALS, metals):
            number = LAYERS[name][0]
            for datatype in LABEL_DATATYPES:
                text = self.l2n.make_text_layer(layout.layer(number, datatype), f"{name}.{datatype}")
                self.l2n.connect(metal, text)

        self.l2n.extract_netlist()

    def name_at(self, layer, polygon, required=True):
        net = self.l2n.probe_net(layer, inner_point(polygon))
        if net is None:
            if not required:
                return None
            raise LayoutCheckError(f"no net found under polygon {polygon}")
        return net.expanded_name()

    def labelled_names(self):
        counts = Counter()
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                if net.name:
                    counts[net.name] += 1
        return counts


# the check

class Checker:
    def __init__(self, gds_path, intent_path):
        self.intent = read_intent(intent_path)
        self.layout, self.top = load_layout(gds_path, self.intent.cell)
        self.dbu = Fraction(repr(self.layout.dbu))
        self.grid = Fraction(repr(GRID_UM)) / self.dbu
        self.findings = []
        # the size most units of each group's matched sets share
        self.common_size = {}

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))

    def um(self, value):
        return f"{float(value * self.dbu):.3f}"

    def run(self):
        self.nets = Nets(self.layout, self.top)
        self.activ = self.region("Activ")
        self.poly = self.region("GatPoly")
        self.psd = self.region("pSD")
        self.nwell = self.region("NWell")
        self.metal1 = self.region("Metal1")
        self.contacts = self.region("Cont")

        # rings first, because a broken ring also shows as wrong nets on every unit tied to it
        rings = {ring.name: self.check_ring(ring) for ring in self.intent.rings}
        self.check_labels()
        units = self.find_units()
        groups = self.assign(units)
        spreads = self.check_matched(groups)
        sizes = self.check_sizes(groups)
        placed = self.check_dummies(units)
        self.check_dummy_copies(placed, units)
        if any(dummy.device == "cmim" for dummy in self.intent.dummies):
            self.check_dummy_ring([unit for unit in units if unit.device == "cmim"])

        return Report(
            cell=self.intent.cell,
            dbu=self.dbu,
            groups=groups,
            units=units,
            spreads=spreads,
            rings=rings,
            findings=self.findings,
            sizes=sizes,
        )

    def intent_nets(self):
        names = set()
        for group in self.intent.groups:
            names |= group.all_nets
        names |= {dummy.net for dummy in self.intent.dummies}
        names |= {ring.net for ring in self.intent.rings}
        return names

    def check_labels(self):
        # one name on two unconnected nets would hide an open
        counts = self.nets.labelled_names()
        for name in sorted(self.intent_nets()):
            if counts[name] > 1:
                self.findings.append(f"net {name}: label on {counts[name]} unconnected nets")

    def find_units(self):
        units = []
        gates = self.activ & self.poly
        diffusion = self.activ - self.poly
        for gate in gates.each():
            area, x, y = centroid_of(gate)
            gate_region = db.Region(gate)
            where = f"unit at {self.um(x)}, {self.um(y)}"

            if (gate_region - self.psd).is_empty():
                device = "pmos"
            elif (gate_region & self.psd).is_empty():
                device = "nmos"
            else:
                self.findings.append(f"{where}: gate partly covered by pSD")
                continue

            gate_net = self.nets.name_at(self.nets.poly, gate)
            touching = list(diffusion.interacting(gate_region).each())
            nets = frozenset(self.nets.name_at(self.nets.diffusion, piece) for piece in touching)
            size = gate_size(gate, [piece.bbox() for piece in touching])
            units.append(Unit(x=x, y=y, area=area, device=device, box=gate.bbox(), size=size, gate=gate_net,
                              diffusion=nets))
        units += self.find_capacitors()
        units.sort(key=lambda unit: (unit.y, unit.x))
        return units

    def find_capacitors(self):
        """Every MIM polygon is one capacitor unit; its bottom plate is the Metal5 under its middle."""
        units = []
        for mim in self.region("MIM").merged().each():
            area, x, y = centroid_of(mim)
            top = self.nets.name_at(self.nets.mim, mim)
            bottom = self.nets.name_at(self.nets.metal5, mim, required=False)
            if bottom is None:
                self.findings.append(f"capacitor at {self.um(x)}, {self.um(y)}: no Metal5 bottom plate")
            box = mim.bbox()
            size = (box.width(), box.height()) if mim.is_box() else None
            units.append(Unit(x=x, y=y, area=area, device="cmim", box=box, size=size, top=top, bottom=bottom))
        return units

    def assign(self, units):
        groups = {
            group.name: GroupResult(name=group.name, device=group.device, wanted=group.units)
            for group in self.intent.groups
        }
        by_nets = {group.key: group.name for group in self.intent.groups}
        rails = {dummy.net for dummy in self.intent.dummies}

        for unit in units:
            name = by_nets.get(unit.key)
            if name is not None:
                unit.group = name
                groups[name].units.append(unit)
            elif unit.on_rail(rails):
                unit.dummy = True
            else:
                self.findings.append(
                    f"unit at {self.um(unit.x)}, {self.um(unit.y)}: {unit.describe()} belongs to no group"
                )

        for result in groups.values():
            count = len(result.units)
            if count != result.wanted:
                noun = "unit" if count == 1 else "units"
                self.findings.append(f"group {result.name}: {count} {noun}, intent gives {result.wanted}")
        return groups

    def check_matched(self, groups):
        spreads = {}
        for matched in self.intent.matched:
            centroids = {}
            for name in matched.groups:
                centroid = groups[name].centroid
                if centroid is None:
                    self.findings.append(f"matched {matched.name}: group {name} has no units")
                else:
                    centroids[name] = centroid
            if len(centroids) < 2:
                continue
            spread, finding = compare_centroids(matched.name, centroids, self.grid, self.dbu)
            spreads[matched.name] = spread
            if finding:
                self.findings.append(finding)
        return spreads

    def where(self, unit):
        return f"{self.um(unit.x)}, {self.um(unit.y)}"

    def check_sizes(self, groups):
        """Every unit of a matched set must be drawn exactly as large as the others, because a unit 1 % larger
        is a 1 % ratio error. Sets that share a group are compared as one."""
        sizes = {}
        for component in matched_components(self.intent.matched):
            set_of = {}
            for matched in component:
                for name in matched.groups:
                    set_of.setdefault(name, matched.name)
            units = [unit for name in set_of for unit in groups[name].units]
            if not units:
                continue
            device = groups[units[0].group].device
            for unit in units:
                if unit.size is None:
                    self.findings.append(f"matched {set_of[unit.group]}: {unit.label()} at {self.where(unit)} is "
                                         f"{describe_size(device, None, self.dbu)}, so its size cannot be compared")
            counts = Counter(unit.size for unit in units if unit.size is not None)
            reference = None
            if counts:
                most = max(counts.values())
                common = [size for size, count in counts.items() if count == most]
                if len(common) == 1:
                    reference = common[0]
                    self.common_size.update(dict.fromkeys(set_of, reference))
                    self.report_sizes(units, set_of, device, reference, most)
                else:
                    shares = "; ".join(
                        f"{count} of {describe_size(device, size, self.dbu)} "
                        f"({', '.join(unique(unit.group for unit in units if unit.size == size))})"
                        for size, count in sorted(counts.items())
                    )
                    self.findings.append(f"matched {component[0].name}: no unit size is the most common ({shares})")
            for matched in component:
                members = [unit.size for name in matched.groups for unit in groups[name].units]
                alike = reference is not None and all(size == reference for size in members)
                sizes[matched.name] = (device, reference if alike else None)
        return {matched.name: sizes[matched.name] for matched in self.intent.matched if matched.name in sizes}

    def report_sizes(self, units, set_of, device, reference, most):
        for unit in units:
            if unit.size is not None and unit.size != reference:
                self.findings.append(
                    f"matched {set_of[unit.group]}: {unit.label()} at {self.where(unit)} has "
                    f"{describe_size(device, unit.size, self.dbu)}; {most} of the {len(units)} units matched "
                    f"with it have {describe_size(device, reference, self.dbu)}"
                )

    def check_dummies(self, units):
        """Findings for dummies missing from their boxes; returns (dummy, unit) for the ones found."""
        placed = []
        for dummy in self.intent.dummies:
            box = to_dbu(dummy.box, self.dbu)
            inside = [unit for unit in units if contains(box, unit.x, unit.y)]
            matches = [unit for unit in inside
                       if unit.dummy and unit.device == dummy.device and unit.on_rail({dummy.net})]
            if matches:
                matches[0].name = dummy.name
                placed.append((dummy, matches[0]))
                continue
            centre = box.center()
            where = f"at {self.um(centre.x)}, {self.um(centre.y)}"
            if inside:
                found = "; ".join(unit.describe() for unit in inside)
                self.findings.append(f"dummy {dummy.name}: missing {where} (box holds {found})")
            else:
                self.findings.append(f"dummy {dummy.name}: missing {where}")
        return placed

    def check_dummy_copies(self, placed, units):
        """A dummy must be drawn as its nearest active unit is; a MOS dummy must also stand one finger pitch from
        it. Capacitor dummies are placed by the array's grid instead."""
        actives = [unit for unit in units if unit.group]
        for dummy, unit in placed:
            peers = [other for other in actives if other.device == unit.device]
            if not peers:
                self.findings.append(f"dummy {dummy.name}: no active {unit.device} unit to copy")
                continue
            neighbour = min(peers, key=lambda other: ((other.x - unit.x) ** 2 + (other.y - unit.y) ** 2,
                                                      other.y, other.x))
            beside = f"its neighbour, the {neighbour.label()} at {self.where(neighbour)}"
            # a neighbour off its matched size is reported with its set, so the dummy is held to the set's size
            wanted = self.common_size.get(neighbour.group)
            source = f"the units matched with {beside}, have" if wanted else f"{beside}, has"
            wanted = wanted or neighbour.size
            if unit.size is None or unit.size != wanted:
                self.findings.append(f"dummy {dummy.name}: at {self.where(unit)} has "
                                     f"{describe_size(unit.device, unit.size, self.dbu)}; {source} "
                                     f"{describe_size(unit.device, wanted, self.dbu)}")
            if unit.device != "cmim":
                self.check_dummy_pitch(dummy, unit, neighbour, peers, beside)

    def check_dummy_pitch(self, dummy, unit, neighbour, peers, beside):
        offsets, steps = [], []
        for axis in (0, 1):
            # the pitch the neighbour keeps to the next finger in line, so that it sees the same on both sides
            gaps = [abs(position(other, axis) - position(neighbour, axis)) for other in peers
                    if other is not neighbour and neighbour.cross(other, axis)]
            pitch = min(gaps, default=0)
            distance = position(unit, axis) - position(neighbour, axis)
            count = max(-1, min(1, round(distance / pitch))) if pitch else 0
            offsets.append(distance - count * pitch)
            if count:
                steps.append(f"one finger pitch ({self.um(pitch)} um) in {'xy'[axis]}")
        if any(offsets):
            shown = ", ".join(offset_um(offset, self.dbu) for offset in offsets)
            place = (f"the place is {' and '.join(steps)} from {beside}" if steps
                     else f"no unit in line with {beside}, gives a finger pitch")
            self.findings.append(f"dummy {dummy.name}: off its place by {shown} um at {self.where(unit)}; {place}")

    def check_dummy_ring(self, units):
        """Capacitor units must fill a whole grid whose outer rows and columns are dummies, so that every active
        unit has the same neighbours. The grid's pitch and origin are the ones most units share, so a unit off its
        place is reported as that unit and not read as a row or column of its own."""
        axes = [GridAxis.of(units, axis) for axis in (0, 1)]
        for axis, grid in enumerate(axes):
            if grid is None:
                self.findings.append(f"dummy ring: no two capacitor units stand in line along {'xy'[axis]}, "
                                     "so the array has no pitch")
        if None in axes:
            return

        places = {}
        for unit in units:
            index, offsets = zip(*(grid.place(position(unit, axis)) for axis, grid in enumerate(axes)))
            if any(offsets):
                shown = ", ".join(offset_um(offset, self.dbu) for offset in offsets)
                self.findings.append(f"dummy ring: {unit.label()} at {self.where(unit)} is off the array's grid "
                                     f"by {shown} um")
            places.setdefault(index, []).append(unit)

        columns, rows = (range(min(index[axis] for index in places), max(index[axis] for index in places) + 1)
                         for axis in (0, 1))
        for row in rows:
            for column in columns:
                here = places.get((column, row), [])
                x, y = axes[0].at(column), axes[1].at(row)
                edge = column in (columns[0], columns[-1]) or row in (rows[0], rows[-1])
                if not here:
                    self.findings.append(f"dummy ring: no capacitor unit at {self.um(x)}, {self.um(y)} of the "
                                         f"{len(columns)} by {len(rows)} grid")
                elif len(here) > 1:
                    self.findings.append(f"dummy ring: {len(here)} capacitor units at {self.um(x)}, {self.um(y)}")
                elif edge and not here[0].dummy:
                    self.findings.append(f"dummy ring: {here[0].describe()} at {self.where(here[0])} stands on "
                                         "the array's edge")
        if len(columns) < 3 or len(rows) < 3:
            self.findings.append(f"dummy ring: {len(columns)} by {len(rows)} units leave no active unit inside")

    def tap_region(self, tap):
        if tap == "ptap":
            return (self.activ & self.psd) - self.nwell
        return (self.activ - self.psd) & self.nwell

    def check_ring(self, ring):
        tap = self.tap_region(ring.tap)
        inset = round(Fraction(repr(ring.metal_inset)) / self.dbu)
        boxes = {segment.name: to_dbu(segment.box, self.dbu) for segment in ring.segments}
        outline = db.Region()
        for box in boxes.values():
            outline.insert(box)
        outline.merge()

        # the ring's Metal1 must cover the whole outline, metal_inset in from every tap edge
        band = outline.sized(-inset)
        missing = [name for name, box in boxes.items() if not (db.Region(box) - tap).is_empty()]
        for name in missing:
            self.findings.append(f"ring {ring.name}: segment {name} missing")
        self.check_ring_metal(ring, band, [boxes[name] for name in missing])

        result = RingResult(ring.name)
        for name, box in boxes.items():
            if name in missing:
                continue
            self.check_ring_net(ring, name, band & db.Region(box))
            gap, end = self.check_ring_contacts(ring, name, box, self.contacts & tap & band)
            if gap is not None:
                result.gap = gap if result.gap is None else max(result.gap, gap)
                result.end = end if result.end is None else max(result.end, end)

        if not self.ring_closed(tap & outline, to_dbu(ring.inner, self.dbu)):
            self.findings.append(f"ring {ring.name}: not closed")
        return result

    def check_ring_metal(self, ring, band, missing):
        gaps = (band - self.metal1).merged()
        for gap in gaps.each():
            if any(gap.bbox().inside(box) for box in missing):
                continue
            rest = (band - db.Region(gap)).merged()
            if rest.is_empty():
                self.findings.append(f"ring {ring.name}: Metal1 missing")
                continue
            still_closed = rest.count() == 1 and next(rest.each()).holes() == 1
            kind = "narrowed" if still_closed else "open"
            centre = gap.bbox().center()
            self.findings.append(f"ring {ring.name}: Metal1 {kind} near {self.um(centre.x)}, {self.um(centre.y)}")

    def check_ring_net(self, ring, name, metal_area):
        names = {self.nets.name_at(self.nets.metal1, piece) for piece in (self.metal1 & metal_area).each()}
        for net in sorted(names - {ring.net}):
            self.findings.append(f"ring {ring.name}: segment {name} Metal1 is on net {net}, not {ring.net}")

    def check_ring_contacts(self, ring, name, box, contacts):
        """Largest bare run between contacts and from the side's ends, with a finding for each over its limit."""
        vertical = box.height() > box.width()
        low, high = (box.bottom, box.top) if vertical else (box.left, box.right)
        pieces = [piece.bbox() for piece in (contacts & db.Region(box)).each()]
        spans = sorted((piece.bottom, piece.top) if vertical else (piece.left, piece.right) for piece in pieces)
        if not spans:
            self.findings.append(f"ring {ring.name}: segment {name} has no contact to its tap")
            return None, None

        # bare runs along the side as (start, end, limit)
        runs = [(low, spans[0][0], CONTACT_END_UM)]
        reach = spans[0][1]
        for start, stop in spans[1:]:
            if start > reach:
                runs.append((reach, start, CONTACT_GAP_UM))
            reach = max(reach, stop)
        runs.append((reach, high, CONTACT_END_UM))

        for start, stop, limit in runs:
            if stop - start > round(Fraction(repr(limit)) / self.dbu):
                middle = (start + stop) // 2
                across = (box.left + box.right) // 2 if vertical else (box.bottom + box.top) // 2
                x, y = (across, middle) if vertical else (middle, across)
                self.findings.append(
                    f"ring {ring.name}: segment {name} has no contact over {self.um(stop - start)} um "
                    f"near {self.um(x)}, {self.um(y)} (limit {limit:.3f} um)"
                )
        gaps = [stop - start for start, stop, limit in runs[1:-1]]
        ends = [runs[0][1] - runs[0][0], runs[-1][1] - runs[-1][0]]
        return max(gaps, default=0), max(ends)

    @staticmethod
    def ring_closed(taps, inner):
        pieces = list(taps.merged().each())
        if len(pieces) != 1 or pieces[0].holes() != 1:
            return False
        hole = db.Region(db.Polygon(list(pieces[0].each_point_hole(0))))
        return (db.Region(inner) - hole).is_empty()


def position(unit, axis):
    return unit.y if axis else unit.x


def unique(items):
    return list(dict.fromkeys(items))


def matched_components(matched):
    """The matched sets joined wherever they share a group, each list in the order of the intent file."""
    order = {item.name: index for index, item in enumerate(matched)}
    components = []
    for item in matched:
        joined = [component for component in components
                  if any(set(item.groups) & set(other.groups) for other in component)]
        merged = sorted([other for component in joined for other in component] + [item],
                        key=lambda other: order[other.name])
        components = [component for component in components if component not in joined] + [merged]
    return sorted(components, key=lambda component: order[component[0].name])


@dataclass(frozen=True)
class GridAxis:
    """Places origin + k * pitch along one axis of a unit array, in dbu."""

    origin: Fraction
    pitch: Fraction

    @classmethod
    def of(cls, units, axis):
        """The pitch most units keep to their next unit in line, and the origin most of them sit on; None
        when no two units stand in line."""
        gaps = []
        for unit in units:
            ahead = [position(other, axis) for other in units
                     if unit.cross(other, axis) and position(other, axis) > position(unit, axis)]
            if ahead:
                gaps.append(min(ahead) - position(unit, axis))
        if not gaps:
            return None
        pitch = most_common(gaps)
        return cls(most_common([position(unit, axis) % pitch for unit in units]), pitch)

    def place(self, value):
        """Index of the nearest place, and how far value lies from it."""
        index = round((value - self.origin) / self.pitch)
        return index, value - self.at(index)

    def at(self, index):
        return self.origin + index * self.pitch


def most_common(values):
    """The value given most often, the least of them on a tie."""
    counts = Counter(values)
    return min(counts, key=lambda value: (-counts[value], value))


def compare_centroids(name, centroids, grid, dbu):
    """Spread of a matched set's centroids in x and y, and a finding when either exceeds one grid step."""
    xs = [x for x, _ in centroids.values()]
    ys = [y for _, y in centroids.values()]
    spread = (max(xs) - min(xs), max(ys) - min(ys))
    if spread[0] <= grid and spread[1] <= grid:
        return spread, None
    places = ", ".join(
        f"{group} ({float(x * dbu):.4f}, {float(y * dbu):.4f})" for group, (x, y) in sorted(centroids.items())
    )
    finding = (
        f"matched {name}: centroids differ by {float(spread[0] * dbu):.4f} um in x and "
        f"{float(spread[1] * dbu):.4f} um in y, more than one grid step ({places})"
    )
    return spread, finding


def run(gds_path, intent_path):
    return Checker(gds_path, intent_path).run()


def check(gds_path, intent_path):
    return run(gds_path, intent_path).findings
