"""Parameter checks of the primitive generators, run before anything is drawn or written."""

import math
import re
import tomllib
from pathlib import Path

from gumdrop_cells.kit import DEVICES, GRID_UM, check_kit

W_MIN_UM = 0.15
L_MIN_UM = 0.13
GENERATORS = ("pair", "ringed_device", "mirror_cascode", "cap_array", "cap_row", "abutted")
PRIMITIVE_GENERATORS = ("pair", "ringed_device", "mirror_cascode", "cap_array", "cap_row")


class ParameterError(ValueError):
    pass


def length_um(value, name, least):
    """A length in um from a number or a string such as '2u' or '0.5'."""
    if isinstance(value, bool):
        raise ParameterError(f"{name} must be a length in um, not {value!r}")
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(u|um)?\s*", value)
        if not match:
            raise ParameterError(f"{name} must be a length in um, not {value!r}")
        value = float(match.group(1))
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a length in um, not {value!r}")
    if value < least:
        raise ParameterError(f"{name} = {value} um is below the kit's least {least} um")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} = {value} um is not on the {GRID_UM} um grid")
    return round(steps) * GRID_UM


def device_type(value):
    if value not in DEVICES:
        raise ParameterError(f"device {value!r} is unknown; use one of {', '.join(DEVICES)}")
    return value


def finger_count(value, name="fingers", step=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(f"{name} must be a whole number of 1 or more, not {value!r}")
    # ABBA alone puts group a at both row ends, so its gate sees both dummies and b's none
    if value % step:
        raise ParameterError(f"{name} = {value}: the common-centroid pattern ABBA BAAB needs a multiple of {step}, "
                             "so each group has one end of the row")
    return value


def placements(name, value, cells):
    """The row of an abutted cell: inline tables of cell and, optionally, mirror."""
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"{name}: row must list at least two placements")
    row = []
    for index, place in enumerate(value):
        where = f"{name}: row[{index}]"
        if not isinstance(place, dict) or set(place) - {"cell", "mirror"} or "cell" not in place:
            raise ParameterError(f"{where} must be a table of cell and, optionally, mirror")
        cell, mirror = place["cell"], place.get("mirror", False)
        if not isinstance(mirror, bool):
            raise ParameterError(f"{where}: mirror must be true or false")
        if cell not in cells or cells[cell].get("generator") not in PRIMITIVE_GENERATORS:
            raise ParameterError(f"{where}: {cell!r} is no primitive of this library")
        row.append((cell, mirror))
    return row


def cell_parameters(name, entry, cells=None):
    """Checked parameters of one cell entry of the library table; cells are all its entries."""
    if not isinstance(entry, dict):
        raise ParameterError(f"{name}: entry must be a table")
    generator = entry.get("generator")
    if generator not in GENERATORS:
        raise ParameterError(f"{name}: generator {generator!r} is unknown; use one of {', '.join(GENERATORS)}")
    if generator == "abutted":
        unknown = sorted(set(entry) - {"generator", "row"})
        if unknown:
            raise ParameterError(f"{name}: unknown keys {', '.join(unknown)}")
        cells = cells or {}
        row = placements(name, entry.get("row"), cells)
        parts = [cell_parameters(cell, cells[cell]) for cell in dict.fromkeys(cell for cell, _ in row)]
        return {"name": name, "generator": generator, "row": row, "parts": {part["name"]: part for part in parts}}
    if generator in OWN_CHECKS:
        return OWN_CHECKS[generator](name, entry)
    known = {"generator", "device", "w", "l", "fingers"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise ParameterError(f"{name}: unknown keys {', '.join(unknown)}")
    for key in ("device", "w", "l"):
        if key not in entry:
            raise ParameterError(f"{name}: missing key {key!r}")
    checked = {
        "name": name,
        "generator": generator,
        "device": device_type(entry["device"]),
        "w": length_um(entry["w"], f"{name}: w", W_MIN_UM),
        "l": length_um(entry["l"], f"{name}: l", L_MIN_UM),
    }
    if generator == "pair":
        checked["fingers"] = finger_count(entry.get("fingers"), f"{name}: fingers", step=4)
    return checked


MIRROR_KEYS = ("generator", "device", "w", "l", "wc", "lc", "ratios", "unit_fingers")
OUTPUT_NAMES = list("abcdefghijklmnopqstuvwxyz")
# the kit's single-finger MOS PCell puts its gate 0.34 um and its contact strip's inner edge 0.23 um in from the Activ edge
PCELL_GATE_UM = 0.34
PCELL_STRIP_UM = 0.23
METAL1_SPACE_UM = 0.18
VIA1_PAD_UM = 0.29


def gate_pad_room(length):
    """Metal1 space from a gate's Via1 pad to the contact strip beside it, whose stub runs past the pad."""
    return PCELL_GATE_UM + length / 2 - VIA1_PAD_UM / 2 - PCELL_STRIP_UM


def mirror_ratios(name, value):
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"{name}: ratios must list at least two branches, the reference first, not {value!r}")
    if len(value) > 1 + len(OUTPUT_NAMES):
        raise ParameterError(f"{name}: ratios lists {len(value)} branches; at most {1 + len(OUTPUT_NAMES)} are named")
    for index, ratio in enumerate(value):
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise ParameterError(f"{name}: ratios[{index}] must be a whole number of 1 or more, not {ratio!r}")
    return list(value)


def mirror_parameters(name, entry):
    """Checked parameters of a mirror_cascode entry; branches are (name, ratio, fingers), the reference r first."""
    unknown = sorted(set(entry) - set(MIRROR_KEYS))
    if unknown:
        raise ParameterError(f"{name}: unknown keys {', '.join(unknown)}")
    for key in MIRROR_KEYS:
        if key not in entry:
            raise ParameterError(f"{name}: missing key {key!r}")
    checked = {"name": name, "generator": entry["generator"], "device": device_type(entry["device"])}
    for key, least in (("w", W_MIN_UM), ("l", L_MIN_UM), ("wc", W_MIN_UM), ("lc", L_MIN_UM)):
        checked[key] = length_um(entry[key], f"{name}: {key}", least)
    for key in ("l", "lc"):
        room = gate_pad_room(checked[key])
        if room < METAL1_SPACE_UM - 1e-9:
            least = 2 * (METAL1_SPACE_UM - gate_pad_room(0))
            raise ParameterError(f"{name}: {key} = {checked[key]:g} um does not fit: each gate's Via1 pad would lie "
                                 f"{room:.3f} um from the diffusion stub beside it, under the Metal1 space "
                                 f"{METAL1_SPACE_UM} um, so {key} must be {least:.2f} um or more")

    ratios = mirror_ratios(name, entry["ratios"])
    unit = finger_count(entry["unit_fingers"], f"{name}: unit_fingers")
    names = ["r"] + OUTPUT_NAMES[:len(ratios) - 1]
    branches = [(branch, ratio, ratio * unit) for branch, ratio in zip(names, ratios)]
    odd = [f"{branch} ({fingers})" for branch, _, fingers in branches if fingers % 2]
    if len(odd) > 1:
        raise ParameterError(f"{name}: ratios {ratios} with unit_fingers = {unit} cannot be placed in common centroid: "
                             f"branches {', '.join(odd)} have odd finger counts, and a mirror-symmetric row has "
                             "only one middle finger")
    checked.update(ratios=ratios, unit_fingers=unit, branches=branches)
    return checked


def cap_array_parameters(name, entry):
    """Checked parameters of a cap_array entry."""
    raise ParameterError(f"{name}: the cap_array generator is not written yet")


def cap_row_parameters(name, entry):
    """Checked parameters of a cap_row entry."""
    raise ParameterError(f"{name}: the cap_row generator is not written yet")


OWN_CHECKS = {"mirror_cascode": mirror_parameters, "cap_array": cap_array_parameters, "cap_row": cap_row_parameters}


def read_library(path, only=None):
    """Every cell entry of a library table, checked; only= narrows to some cells."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None
    check_kit(table.get("kit"))
    every = {key: value for key, value in table.items() if key != "kit"}
    names = list(only) if only else list(every)
    missing = [name for name in names if name not in every]
    if missing:
        raise ParameterError(f"{path}: no cell {', '.join(missing)}")
    return [cell_parameters(name, every[name], every) for name in names]
