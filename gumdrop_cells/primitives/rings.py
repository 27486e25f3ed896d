"""Closed guard rings of ptap1 or ntap1 segments with a Metal1 ring over them."""

from gumdrop_cells.primitives.draw import box, snap

# ntap1 at 1.2 um keeps its contacts 0.18 um off its long sides, where the next segment abuts
TAPS = {"ptap": ("ptap1", 0.78), "ntap": ("ntap1", 1.2)}


class Ring:
    def __init__(self, name, tap, net, inner, width, segments, metal_inset):
        self.name = name
        self.metal_inset = metal_inset
        self.tap = tap
        self.net = net
        self.inner = inner
        self.width = width
        self.segments = segments
        self.outer = inner.enlarged(width, width)


def draw_ring(canvas, name, tap, net, inner):
    """A ring whose inside is the box inner; returns the Ring with its segment boxes."""
    pcell_name, width = TAPS[tap]
    inner = box(inner.left, inner.bottom, inner.right, inner.top)
    outer = inner.enlarged(width, width)
    segments = {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": box(outer.left, inner.top, outer.right, outer.top),
        "left": box(outer.left, inner.bottom, inner.left, inner.top),
        "right": box(inner.right, inner.bottom, outer.right, inner.top),
    }

    # taps, one PCell a segment
    inset = width
    for segment, area in segments.items():
        vertical = segment in ("left", "right")
        length = area.height() if vertical else area.width()
        cell = canvas.pcell(pcell_name, {"w": f"{width:g}u", "l": f"{snap(length):g}u"})
        if vertical:
            canvas.place(cell, area.left, area.bottom)
        else:
            canvas.place(cell, area.right, area.bottom, rotation=90)
        inset = min([inset] + [metal.left for metal in canvas.shapes_of(cell, "Metal1")])

    # closed Metal1 over the taps, as wide as the taps' own
    bottom = box(outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset)
    canvas.rect("Metal1", bottom)
    canvas.rect("Metal1", box(outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset))
    canvas.rect("Metal1", box(outer.left + inset, outer.bottom + inset, inner.left - inset, outer.top - inset))
    canvas.rect("Metal1", box(inner.right + inset, outer.bottom + inset, outer.right - inset, outer.top - inset))
    canvas.port("Metal1", net, bottom)
    return Ring(name, tap, net, inner, width, segments, inset)
