"""Drawing helpers on klayout.db, in um. PCells need the kit's SG13_dev library (klayout -zz)."""

import math

import klayout.db as db

from gumdrop_cells.kit import DEVICES, EDGE_SPACING_UM, GRID_UM, KIT, LAYERS

VIA1_UM = 0.19
VIA1_PAD_UM = 0.29
CONT_UM = 0.16


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def margin(layer):
    """Half the layer's edge spacing, rounded up to the grid."""
    return math.ceil(round(EDGE_SPACING_UM[layer] / 2 / GRID_UM, 6)) * GRID_UM


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def inside_klayout():
    """True under the KLayout application, false for the klayout package in a plain Python."""
    try:
        import klayout.lay as lay
    except ImportError:
        return False
    return hasattr(lay, "Application") and lay.Application.instance() is not None


def pcell_missing(name):
    # The klayout package of a plain Python does not load the kit's SG13_dev library, so there the
    # remedy is to run under KLayout. Inside KLayout the library comes from KLAYOUT_PATH.
    if not inside_klayout():
        return (f"the kit's PCell {name} could not be made: this Python's klayout package has no SG13_dev "
                "library, which KLayout itself loads from the kit. Run the generator from a script under "
                "`klayout -zz -r SCRIPT`, or use python3 -m gumdrop_cells.primitives, which does that.")
    return (f"the kit's PCell {name} could not be made: KLayout did not load the SG13_dev library. Set "
            f"KLAYOUT_PATH to $PDK_ROOT/{KIT}/libs.tech/klayout.")


class Canvas:
    """One layout with its top cell; every shape goes to the top cell in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, layer, shape):
        self.top.shapes(self.layer(layer)).insert(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(f"{layer}.text")).insert(db.DText(text, snap(x), snap(y)))

    def port(self, layer, text, shape):
        """A pin shape of layer over shape, with its label at the centre."""
        self.rect(f"{layer}.pin", shape)
        centre = shape.center()
        self.label(layer, text, centre.x, centre.y)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(pcell_missing(name))
        return cell

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layer(layer)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]

    def via1(self, x, y):
        """Via1 with Metal1 and Metal2 pads around it, centred on x, y."""
        half, pad = VIA1_UM / 2, VIA1_PAD_UM / 2
        self.rect("Via1", box(x - half, y - half, x + half, y + half))
        self.rect("Metal1", box(x - pad, y - pad, x + pad, y + pad))
        self.rect("Metal2", box(x - pad, y - pad, x + pad, y + pad))

    def gate_contact(self, x, y, length):
        """Cont on a GatPoly pad; returns the contact's box."""
        half = CONT_UM / 2
        pad = max(length / 2, half + 0.07)
        self.rect("GatPoly", box(x - pad, y - half - 0.07, x + pad, y + half + 0.07))
        self.rect("Cont", box(x - half, y - half, x + half, y + half))
        return box(x - half, y - half, x + half, y + half)

    def draw_boundary(self):
        """prBoundary around every shape, each layer kept its margin inside; returns the box."""
        outline = db.DBox()
        for layer in EDGE_SPACING_UM:
            region = db.Region(self.top.begin_shapes_rec(self.layer(layer)))
            if not region.is_empty():
                outline += region.bbox().to_dtype(self.layout.dbu).enlarged(margin(layer), margin(layer))
        outline = db.DBox(math.floor(round(outline.left / GRID_UM, 6)) * GRID_UM,
                          math.floor(round(outline.bottom / GRID_UM, 6)) * GRID_UM,
                          math.ceil(round(outline.right / GRID_UM, 6)) * GRID_UM,
                          math.ceil(round(outline.top / GRID_UM, 6)) * GRID_UM)
        self.rect("prBoundary", outline)
        return outline

    def write(self, path):
        self.layout.write(str(path))


def mos_params(device, w, l):
    return {"model": DEVICES[device], "w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
