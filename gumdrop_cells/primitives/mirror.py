"""Interdigitated cascode current mirror: a reference and outputs with whole-number ratios."""

from dataclasses import dataclass
from fractions import Fraction

from gumdrop_cells.primitives.cells import BULK, RING_GAP_UM, Description, DummySpec, Matched, enclose, row_devices
from gumdrop_cells.primitives.draw import VIA1_PAD_UM, Canvas, box, mos_params, snap
from gumdrop_cells.primitives.params import METAL1_SPACE_UM
from gumdrop_cells.primitives.rings import TAPS
from gumdrop_cells.primitives.row import (BUS_OFFSET_UM, BUS_WIDTH_UM, DUMMY, FINGER_GAP_UM, SHIELD,
                                          STUB_HALF_UM, Group, Side, draw_lines)

GATE_PAD_HALF_UM = 0.15     # half height of the GatPoly pad that Canvas.gate_contact draws
STRAP_BRIDGE_UM = 0.2
DUMMY_OVERLAP_UM = 0.1


def finger_order(counts):
    """A mirror-symmetric row of branch names for counts (name -> fingers), so every branch's centroid is the
    row's middle. A branch with an odd count takes the middle finger.

    From the middle outwards, each half takes the branch furthest behind its share of the half, and on a tie
    the earliest listed that differs from the finger just placed. For 1:2:2 that gives b a r a b; a b r b a
    interleaves exactly as well and differs only in which output is named a, so the tie goes to the first."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"branches {', '.join(odd)} have odd finger counts; a mirror-symmetric row has one middle")
    half = {name: count // 2 for name, count in counts.items()}
    size = sum(half.values())
    placed = dict.fromkeys(counts, 0)
    previous = odd[0] if odd else None
    outward = []
    for step in range(1, size + 1):
        behind = {name: Fraction(half[name] * step, size) - placed[name]
                  for name in counts if placed[name] < half[name]}
        most = max(behind.values())
        tied = [name for name, lag in behind.items() if lag == most]
        choice = next((name for name in tied if name != previous), tied[0])
        outward.append(choice)
        placed[choice] += 1
        previous = choice
    return outward[::-1] + odd + outward


def around_reference(branches):
    """Per-branch lines with the reference between the outputs, so two outputs see the same neighbours."""
    outputs = branches[1:]
    middle = (len(outputs) + 1) // 2
    return outputs[:middle] + branches[:1] + outputs[middle:]


def matched_sets(branches):
    """Both rows, each with every branch; and every set of branches with one ratio, whose own nets are wired
    alike, named after the ratio when there is more than one such set."""
    names = [branch for branch, _, _ in branches]
    matched = [Matched("mirror", [f"m{branch}" for branch in names], False),
               Matched("cascode", [f"c{branch}" for branch in names], False)]
    by_ratio = {}
    for branch, ratio, _ in branches:
        by_ratio.setdefault(ratio, []).append(branch)
    equal = {ratio: members for ratio, members in by_ratio.items() if len(members) > 1}
    for ratio, members in equal.items():
        suffix = "" if len(equal) == 1 else f"_{ratio}"
        matched += [Matched(f"mirror_outputs{suffix}", [f"m{branch}" for branch in members], True),
                    Matched(f"cascode_outputs{suffix}", [f"c{branch}" for branch in members], True)]
    return matched


@dataclass
class Finger:
    """One kind of finger of a row, with its shapes relative to where it is placed."""

    cell: object
    activ: object
    left: object          # contact strips
    right: object
    poly: object
    implant: object       # pSD box or None
    length: float


def finger_of(canvas, device, w, l):
    cell = canvas.pcell(device, mos_params(device, w, l))
    (activ,) = canvas.shapes_of(cell, "Activ")
    left, right = sorted(canvas.shapes_of(cell, "Metal1"), key=lambda shape: shape.left)
    (poly,) = canvas.shapes_of(cell, "GatPoly")
    implant = canvas.shapes_of(cell, "pSD")
    return Finger(cell, activ, left, right, poly, implant[0] if implant else None, l)


def check_room(finger, name):
    # params.gate_pad_room is worked from the PCell's usual shapes; this measures the drawn ones
    room = finger.poly.center().x - VIA1_PAD_UM / 2 - finger.left.right
    if room < METAL1_SPACE_UM - 1e-9:
        raise ValueError(f"{name} = {finger.length:g} um leaves {room:.3f} um of Metal1 space at a gate's Via1 pad")


def build_mirror(parameters):
    """Draw a cascode mirror; returns its Canvas and Description."""
    name, device = parameters["name"], parameters["device"]
    tap, rail, bulk = BULK[device]
    branches = [branch for branch, _, _ in parameters["branches"]]
    order = finger_order({branch: fingers for branch, _, fingers in parameters["branches"]})

    mirror = {f"m{branch}": Group(f"m{branch}", "g", f"x{branch}", "s") for branch in branches}
    cascode = {f"c{branch}": Group(f"c{branch}", "gc", f"d{branch}", f"x{branch}") for branch in branches}
    mirror_slots = [DUMMY] + [f"m{branch}" for branch in order] + [DUMMY]
    cascode_slots = [DUMMY] + [f"c{branch}" for branch in order] + [DUMMY]

    matched = matched_sets(parameters["branches"])
    ports = ["g", "gc", "s"] + [f"x{branch}" for branch in branches] + [f"d{branch}" for branch in branches]
    ports += ["vdd", "vss"] if device == "pmos" else [rail]
    description = Description(name, parameters["generator"], ports, matched=matched)

    canvas = Canvas(name)
    lower = finger_of(canvas, device, parameters["w"], parameters["l"])
    upper = finger_of(canvas, device, parameters["wc"], parameters["lc"])
    check_room(lower, "l")
    check_room(upper, "lc")

    # both rows share one pitch, each finger centred in its column, so every cascode gate stands over its mirror gate
    column = max(lower.activ.width(), upper.activ.width())
    pitch = snap(column + FINGER_GAP_UM)
    count = len(mirror_slots)
    width = (count - 1) * pitch + column
    reach = RING_GAP_UM + TAPS[tap][1] / 2
    reach_left, reach_right = -reach, width + reach
    left_x, right_x = pitch, (count - 2) * pitch + column

    # lines: gates and sources below, the branch nodes between the rows, cascode gates and drains above
    per_branch = around_reference(branches)
    below = Side(["g", "s"], set(), -BUS_OFFSET_UM, -1)
    lower_top = lower.activ.top
    between = Side([SHIELD] + [f"x{branch}" for branch in per_branch] + [SHIELD], set(), lower_top + BUS_OFFSET_UM, +1)
    upper_y = snap(between.y(len(between.lines) - 1) + BUS_OFFSET_UM - upper.activ.bottom)
    drains = [f"d{branch}" for branch in per_branch]
    above = Side(["gc", SHIELD] + drains + [SHIELD], set(drains), upper_y + upper.activ.top + BUS_OFFSET_UM, +1)

    half = STUB_HALF_UM
    dummies = {}
    for index in range(count):
        column_x = index * pitch
        lower_x = snap(column_x + (column - lower.activ.width()) / 2)
        upper_x = snap(column_x + (column - upper.activ.width()) / 2)
        canvas.place(lower.cell, lower_x, 0)
        canvas.place(upper.cell, upper_x, upper_y)
        lower_gate = (lower_x + lower.poly.center().x, lower.poly.bottom - GATE_PAD_HALF_UM)
        upper_gate = (upper_x + upper.poly.center().x, upper_y + upper.poly.top + GATE_PAD_HALF_UM)
        canvas.gate_contact(*lower_gate, lower.length)
        canvas.gate_contact(*upper_gate, upper.length)
        # the mirror's source is its left strip; the cascode's is its right one, over the mirror's drain
        lower_source, lower_drain = lower.left.moved(lower_x, 0), lower.right.moved(lower_x, 0)
        upper_drain, upper_source = upper.left.moved(upper_x, upper_y), upper.right.moved(upper_x, upper_y)

        # dummies: strips and gate on one block of Metal1 out to the ring, on each row's gate side
        if index in (0, count - 1):
            side = "left" if index == 0 else "right"
            end = reach_left if index == 0 else reach_right
            canvas.rect("Metal1", box(min(lower_source.left, end), lower_gate[1] - half,
                                      max(lower_drain.right, end), lower_source.bottom + DUMMY_OVERLAP_UM))
            canvas.rect("Metal1", box(min(upper_drain.left, end), upper_drain.top - DUMMY_OVERLAP_UM,
                                      max(upper_source.right, end), upper_gate[1] + half))
            dummies[("mirror", side)] = box(lower_x + lower.activ.left, lower.poly.bottom,
                                            lower_x + lower.activ.right, lower.poly.top)
            dummies[("cascode", side)] = box(upper_x + upper.activ.left, upper_y + upper.poly.bottom,
                                             upper_x + upper.activ.right, upper_y + upper.poly.top)
            continue

        branch = order[index - 1]

        # mirror: gate and source down to their lines
        gate_x, gate_y = lower_gate
        canvas.rect("Metal1", box(gate_x - half, below.end("g"), gate_x + half, gate_y + half))
        canvas.via1(gate_x, below.y_of("g"))
        canvas.rect("Metal1", box(lower_source.left, below.end("s"), lower_source.right, lower_source.bottom))
        canvas.via1(lower_source.center().x, below.y_of("s"))

        # mirror drain up to the cascode source, through the branch's line between the rows
        canvas.rect("Metal1", box(min(lower_drain.left, upper_source.left), lower_drain.top,
                                  max(lower_drain.right, upper_source.right), lower_drain.top + STRAP_BRIDGE_UM))
        canvas.rect("Metal1", box(upper_source.left, lower_drain.top, upper_source.right, upper_source.bottom))
        canvas.via1(upper_source.center().x, between.y_of(f"x{branch}"))

        # cascode: gate and drain up to their lines
        gate_x, gate_y = upper_gate
        canvas.rect("Metal1", box(gate_x - half, gate_y - half, gate_x + half, above.end("gc")))
        canvas.via1(gate_x, above.y_of("gc"))
        canvas.rect("Metal1", box(upper_drain.left, upper_drain.top, upper_drain.right, above.end(f"d{branch}")))
        canvas.via1(upper_drain.center().x, above.y_of(f"d{branch}"))

    for side in (below, between, above):
        draw_lines(canvas, side, left_x, right_x, reach_left, reach_right)

    # one implant over both rows, so the fingers' own pSD leaves no narrow gaps
    if lower.implant is not None:
        implants = [lower.implant.moved(snap((column - lower.activ.width()) / 2), 0),
                    upper.implant.moved(snap((column - upper.activ.width()) / 2), upper_y)]
        canvas.rect("pSD", box(min(shape.left for shape in implants), implants[0].bottom,
                               (count - 1) * pitch + max(shape.right for shape in implants), implants[1].top))

    lowest = below.y(len(below.lines) - 1) - BUS_WIDTH_UM / 2
    highest = above.y(len(above.lines) - 1) + BUS_WIDTH_UM / 2
    extent = box(0, lowest, width, highest)

    row_devices(description, device, parameters["w"], parameters["l"], mirror_slots, mirror, bulk, rail)
    row_devices(description, device, parameters["wc"], parameters["lc"], cascode_slots, cascode, bulk, rail)
    description.dummies = {f"{row}_{side}": DummySpec(device, rail, dummies[row, side])
                           for row in ("mirror", "cascode") for side in ("left", "right")}
    enclose(canvas, description, device, extent.enlarged(RING_GAP_UM, RING_GAP_UM), outer_ring=True)
    return canvas, description
