"""A row of single-finger MOS devices with Metal2 lines above (gates) and below (diffusions)."""

from dataclasses import dataclass

from gumdrop_cells.primitives.draw import VIA1_PAD_UM, box, mos_params, snap

FINGER_GAP_UM = 0.42
BUS_WIDTH_UM = 0.5
BUS_PITCH_UM = 0.8
BUS_OFFSET_UM = 1.0
GATE_CONTACT_UM = 0.33
STUB_HALF_UM = 0.13
DUMMY = "dummy"
SHIELD = None


@dataclass
class Group:
    name: str
    gate: str
    drain: str
    source: str


@dataclass
class Row:
    device: str
    w: float
    l: float
    slots: list
    extent: object        # DBox of everything drawn by the row
    dummies: dict         # name -> DBox around the dummy's gate
    finger_left: float    # x of the first finger's Activ
    finger_right: float   # x of the last finger's Activ edge
    lines: dict           # net -> DBox of its Metal2 line


def unique(items):
    return list(dict.fromkeys(items))


@dataclass
class Side:
    """The Metal2 lines on one side of the row, from the row outwards."""

    lines: list           # net names, SHIELD for a shield line
    matched: set          # nets whose stubs all reach to matched_end
    first_y: float
    step: float           # +1 above the row, -1 below

    def y(self, index):
        return self.first_y + self.step * BUS_PITCH_UM * index

    def y_of(self, net):
        return self.y(self.lines.index(net))

    @property
    def matched_end(self):
        """Far edge of the outermost matched line."""
        last = max(self.lines.index(net) for net in self.matched)
        return self.y(last) + self.step * BUS_WIDTH_UM / 2

    def end(self, net):
        """Where the Metal1 stub of net stops."""
        if net in self.matched:
            return self.matched_end
        return self.y_of(net)


def plan_side(per_group, shared, first_y, step, shielded):
    """Lines of one side. With shields, the nets that belong to one group lie between two shields and
    their stubs all reach the far edge of the outermost of these nets, so each group's stubs cross the
    same lines and each group's line has the same two neighbours."""
    if not shielded:
        return Side(unique(per_group + shared), set(), first_y, step)
    lines = [SHIELD] + per_group + [SHIELD] + shared
    return Side(lines, set(per_group), first_y, step)


def split_nets(groups, role):
    """Nets of one role (gate or diffusion) that belong to one group only, and the shared ones."""
    nets_of = {group.name: ([group.gate] if role == "gate" else [group.drain, group.source]) for group in groups}
    counts = {}
    for nets in nets_of.values():
        for net in set(nets):
            counts[net] = counts.get(net, 0) + 1
    ordered = unique(net for nets in nets_of.values() for net in nets)
    return [net for net in ordered if counts[net] == 1], [net for net in ordered if counts[net] > 1]


def draw_lines(canvas, side, left_x, right_x, reach_left, reach_right):
    """Metal2 lines of one side: nets over the active fingers with their pins, and shields out to the ring,
    which carries the rail. Returns each net's line."""
    pad = VIA1_PAD_UM / 2
    half = BUS_WIDTH_UM / 2
    lines = {}
    for index, net in enumerate(side.lines):
        y = side.y(index)
        if net is SHIELD:
            canvas.rect("Metal2", box(reach_left - pad, y - half, reach_right + pad, y + half))
            canvas.via1(reach_left, y)
            canvas.via1(reach_right, y)
            continue
        line = box(left_x - pad, y - half, right_x + pad, y + half)
        canvas.rect("Metal2", line)
        canvas.port("Metal2", net, line)
        lines[net] = line
    return lines


def draw_row(canvas, device, w, l, slots, groups, reach):
    """Draw the fingers of slots (group names or DUMMY) from x = 0 at y = 0.

    End dummies are strapped on Metal1 out to reach um beyond the row's ends, where the
    ring that carries their rail lies, and so are the shield lines of a row of more than one group.
    """
    finger = canvas.pcell(device, mos_params(device, w, l))
    (activ,) = canvas.shapes_of(finger, "Activ")
    source_strip, drain_strip = sorted(canvas.shapes_of(finger, "Metal1"), key=lambda shape: shape.left)
    (poly,) = canvas.shapes_of(finger, "GatPoly")
    pitch = snap(activ.width() + FINGER_GAP_UM)
    reach_left, reach_right = -reach, (len(slots) - 1) * pitch + activ.right + reach

    active = [groups[name] for name in unique(slot for slot in slots if slot != DUMMY)]
    shielded = len(active) > 1 and slots[0] == DUMMY and slots[-1] == DUMMY
    below = plan_side(*split_nets(active, "diffusion"), -BUS_OFFSET_UM, -1, shielded)
    above = plan_side(*split_nets(active, "gate"), w + BUS_OFFSET_UM, +1, shielded)
    gate_y = w + GATE_CONTACT_UM

    dummies = {}
    left_x, right_x = None, None
    for index, slot in enumerate(slots):
        x = index * pitch
        canvas.place(finger, x, 0)
        gate_x = x + poly.center().x
        canvas.gate_contact(gate_x, gate_y, l)
        strips = [source_strip.moved(x, 0), drain_strip.moved(x, 0)]

        if slot == DUMMY:
            name = "left" if index == 0 else "right" if index == len(slots) - 1 else None
            if name is None:
                raise ValueError("dummies stand only at the ends of a row")
            reach = reach_left if name == "left" else reach_right
            for strip in strips:
                canvas.rect("Metal1", box(strip.left, -0.5, strip.right, strip.bottom))
            span = [strip.left for strip in strips] + [strip.right for strip in strips] + [reach]
            canvas.rect("Metal1", box(min(span), -0.5, max(span), -0.24))
            half = STUB_HALF_UM
            canvas.rect("Metal1", box(min(reach, gate_x - half), gate_y - half,
                                      max(reach, gate_x + half), gate_y + half))
            dummies[name] = box(x + activ.left, poly.bottom, x + activ.right, poly.top)
            continue

        group = groups[slot]
        left_x = x + activ.left if left_x is None else left_x
        right_x = x + activ.right
        for strip, net in zip(strips, (group.source, group.drain)):
            canvas.rect("Metal1", box(strip.left, below.end(net), strip.right, strip.bottom))
            canvas.via1(strip.center().x, below.y_of(net))
        half = STUB_HALF_UM
        canvas.rect("Metal1", box(gate_x - half, gate_y - half, gate_x + half, above.end(group.gate)))
        canvas.via1(gate_x, above.y_of(group.gate))

    lines = {}
    for side in (below, above):
        lines.update(draw_lines(canvas, side, left_x, right_x, reach_left, reach_right))

    # one implant over the whole row, so the fingers' own pSD leaves no narrow gaps
    implant = canvas.shapes_of(finger, "pSD")
    if implant:
        (implant,) = implant
        canvas.rect("pSD", box(implant.left, implant.bottom, (len(slots) - 1) * pitch + implant.right, implant.top))

    lowest = below.y(len(below.lines) - 1) - BUS_WIDTH_UM / 2
    highest = above.y(len(above.lines) - 1) + BUS_WIDTH_UM / 2
    extent = box(0, lowest, (len(slots) - 1) * pitch + activ.right, highest)
    return Row(device, w, l, list(slots), extent, dummies, left_x, right_x, lines)
