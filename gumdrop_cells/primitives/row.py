"""A row of single-finger MOS devices with Metal2 buses above (gates) and below (diffusions)."""

from dataclasses import dataclass

from gumdrop_cells.primitives.draw import VIA1_PAD_UM, box, mos_params, snap

FINGER_GAP_UM = 0.42
BUS_WIDTH_UM = 0.5
BUS_PITCH_UM = 0.8
BUS_OFFSET_UM = 1.0
GATE_CONTACT_UM = 0.33
DUMMY = "dummy"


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


def unique(items):
    return list(dict.fromkeys(items))


def draw_row(canvas, device, w, l, slots, groups, reach):
    """Draw the fingers of slots (group names or DUMMY) from x = 0 at y = 0.

    End dummies are strapped on Metal1 out to reach um beyond the row's ends, where the
    ring that carries their rail lies.
    """
    finger = canvas.pcell(device, mos_params(device, w, l))
    (activ,) = canvas.shapes_of(finger, "Activ")
    source_strip, drain_strip = sorted(canvas.shapes_of(finger, "Metal1"), key=lambda shape: shape.left)
    (poly,) = canvas.shapes_of(finger, "GatPoly")
    pitch = snap(activ.width() + FINGER_GAP_UM)
    reach_left, reach_right = -reach, (len(slots) - 1) * pitch + activ.right + reach

    active = [groups[slot] for slot in slots if slot != DUMMY]
    diffusion_nets = unique([group.source for group in active] + [group.drain for group in active])
    gate_nets = unique(group.gate for group in active)
    diffusion_bus = {net: -BUS_OFFSET_UM - BUS_PITCH_UM * index for index, net in enumerate(diffusion_nets)}
    gate_bus = {net: w + BUS_OFFSET_UM + BUS_PITCH_UM * index for index, net in enumerate(gate_nets)}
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
            canvas.rect("Metal1", box(min(reach, gate_x - 0.13), gate_y - 0.13, max(reach, gate_x + 0.13), gate_y + 0.13))
            dummies[name] = box(x + activ.left, poly.bottom, x + activ.right, poly.top)
            continue

        group = groups[slot]
        left_x = x + activ.left if left_x is None else left_x
        right_x = x + activ.right
        for strip, net in zip(strips, (group.source, group.drain)):
            bus_y = diffusion_bus[net]
            canvas.rect("Metal1", box(strip.left, bus_y, strip.right, strip.bottom))
            canvas.via1(strip.center().x, bus_y)
        bus_y = gate_bus[group.gate]
        canvas.rect("Metal1", box(gate_x - 0.13, gate_y - 0.13, gate_x + 0.13, bus_y))
        canvas.via1(gate_x, bus_y)

    # buses over the active fingers
    pad = VIA1_PAD_UM / 2
    bus_left, bus_right = left_x - pad, right_x + pad
    for net, bus_y in list(diffusion_bus.items()) + list(gate_bus.items()):
        half = BUS_WIDTH_UM / 2
        canvas.rect("Metal2", box(bus_left, bus_y - half, bus_right, bus_y + half))
        canvas.label("Metal2", net, (bus_left + bus_right) / 2, bus_y)

    # one implant over the whole row, so the fingers' own pSD leaves no narrow gaps
    implant = canvas.shapes_of(finger, "pSD")
    if implant:
        (implant,) = implant
        canvas.rect("pSD", box(implant.left, implant.bottom, (len(slots) - 1) * pitch + implant.right, implant.top))

    lowest = min(diffusion_bus.values()) - BUS_WIDTH_UM / 2
    highest = max(gate_bus.values()) + BUS_WIDTH_UM / 2
    extent = box(0, lowest, (len(slots) - 1) * pitch + activ.right, highest)
    return Row(device, w, l, list(slots), extent, dummies, left_x, right_x)
