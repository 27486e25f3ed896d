"""IHP SG13G2 facts shared by the generators and the layout check."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005
DBU_UM = 0.001

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "prBoundary": (189, 4),
}

# metal stack from the bottom, each with the via above it
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# terminals that name a matched group of each kind of device, in intent files (the bulk is the ring's)
GROUP_TERMINALS = {"nmos": ("gate", "drain", "source"), "pmos": ("gate", "drain", "source"), "cmim": ("top", "bottom")}

# Least space between shapes of one layer in two neighbouring cells (SG13G2 layout rules, wide-metal
# values). Each cell keeps half of it inside its boundary, so any two cells may abut.
EDGE_SPACING_UM = {
    "Activ": 0.21,      # Act.b
    "pSD": 0.31,        # pSD.b
    "NWell": 1.8,       # NW.b1, wells on different nets
    "nBuLay": 3.2,      # NBL.c, regions on different nets; the ntap1 PCell draws nBuLay
    "GatPoly": 0.18,    # Gat.b
    "Cont": 0.18,       # Cnt.b
    "Metal1": 0.22,     # M1.e
    "Via1": 0.22,       # V1.b
    "Metal2": 0.24,     # Mn.e
    "Via2": 0.22,       # Vn.b
    "Metal3": 0.24,     # Mn.e
    "Via3": 0.22,       # Vn.b
    "Metal4": 0.24,     # Mn.e
    "Via4": 0.22,       # Vn.b
    "Metal5": 0.24,     # Mn.e
    "MIM": 0.6,         # MIM.b
    "TopVia1": 0.42,    # TV1.b
    "TopMetal1": 1.64,  # TM1.b
    "TopVia2": 1.06,    # TV2.b
    "TopMetal2": 2.0,   # TM2.b
}

# Rules between layers that the half spacings above must also meet across a boundary
CROSS_SPACING_UM = {
    ("NWell", "pSD"): 0.24,     # NW.f, substrate tie to well (the tie's Activ lies inside its pSD)
    ("nBuLay", "pSD"): 0.5,     # NBL.f
}


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; this library is drawn for {KIT}")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def klayout_path():
    return pdk_root() / "libs.tech" / "klayout"
