"""Every generator of the library, by the name that design/library.toml gives it."""

from gumdrop_cells.primitives.caparray import build_cap_array, build_cap_row
from gumdrop_cells.primitives.cells import build_device_row
from gumdrop_cells.primitives.mirror import build_mirror

BUILDERS = {
    "pair": build_device_row,
    "ringed_device": build_device_row,
    "mirror_cascode": build_mirror,
    "cap_array": build_cap_array,
    "cap_row": build_cap_row,
}


def build(parameters):
    """Draw one primitive cell; returns its Canvas and Description."""
    return BUILDERS[parameters["generator"]](parameters)
