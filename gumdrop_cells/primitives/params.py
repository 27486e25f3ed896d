"""Parameter checks of the primitive generators, run before anything is drawn or written."""

import math
import re
import tomllib
from pathlib import Path

from gumdrop_cells.kit import DEVICES, GRID_UM, check_kit
from gumdrop_cells.primitives.draw import VIA1_PAD_UM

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


def known_keys(name, entry, keys):
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise ParameterError(f"{name}: unknown keys {', '.join(unknown)}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ParameterError(f"{name}: missing key {missing[0]!r}")


MIRROR_KEYS = ("generator", "device", "w", "l", "wc", "lc", "ratios", "unit_fingers")
OUTPUT_NAMES = list("abcdefghijklmnopqstuvwxyz")
# the kit's single-finger MOS PCell puts its gate 0.34 um and its contact strip's inner edge 0.23 um in from the Activ edge
PCELL_GATE_UM = 0.34
PCELL_STRIP_UM = 0.23
METAL1_SPACE_UM = 0.18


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
    known_keys(name, entry, MIRROR_KEYS)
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


MIM_MIN_UM = 1.14           # MIM.a
MIM_AREA_MAX_UM2 = 5625.0   # MIM.g
TOPMETAL1_MIN_UM = 1.64     # TM1.a
CAP_ARRAY_KEYS = ("generator", "unit", "cs", "ca", "columns")
CAP_ROW_KEYS = ("generator", "unit", "caps")
CAP_KEYS = ("name", "top", "bottom")
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
RAIL = "vss"


def cmim_topmetal1_um(side):
    """Width of the TopMetal1 that the kit's cmim draws over a MIM side: one 1.26 um step a Vmim column."""
    columns = math.floor((side - 2 * 0.36 + 0.84) / 1.26 + 1e-6)
    return columns * 1.26


def mim_side(value, name):
    side = length_um(value, name, MIM_MIN_UM)
    if side * side > MIM_AREA_MAX_UM2:
        raise ParameterError(f"{name} = {side:g} um gives {side * side:g} um2 of MIM, above the kit's most "
                             f"{MIM_AREA_MAX_UM2:g} um2")
    # the kit's cmim then draws one Vmim column and too narrow a TopMetal1
    if cmim_topmetal1_um(side) < TOPMETAL1_MIN_UM:
        raise ParameterError(f"{name} = {side:g} um: the kit's cmim draws {cmim_topmetal1_um(side):g} um of "
                             f"TopMetal1 on it, under the kit's least {TOPMETAL1_MIN_UM:g} um; use 2.4 um or more")
    return side


def net_name(value, name):
    if not isinstance(value, str) or not NET_NAME.fullmatch(value):
        raise ParameterError(f"{name} must be a name of letters, digits and _, not {value!r}")
    return value


def cap_array_parameters(name, entry):
    """Checked parameters of a cap_array entry."""
    known_keys(name, entry, CAP_ARRAY_KEYS)
    unit = mim_side(entry["unit"], f"{name}: unit")
    cs, ca, columns = (finger_count(entry[key], f"{name}: {key}") for key in ("cs", "ca", "columns"))
    refused = f"{name}: cannot be placed in common centroid"
    for key, units in (("cs", cs), ("ca", ca)):
        if units % 2:
            raise ParameterError(f"{refused}: {key} = {units} is odd, so its units cannot pair about the centre")
    if (cs + ca) % columns:
        raise ParameterError(f"{refused}: cs + ca = {cs + ca} units a side do not fill whole rows of {columns} columns")
    rows = (cs + ca) // columns
    if rows % 2:
        raise ParameterError(f"{refused}: {rows} rows a side is odd, and side p needs as many rows below side n "
                             "as above it")
    return {"name": name, "generator": "cap_array", "unit": unit, "cs": cs, "ca": ca, "columns": columns}


def cap_row_parameters(name, entry):
    """Checked parameters of a cap_row entry."""
    known_keys(name, entry, CAP_ROW_KEYS)
    unit = mim_side(entry["unit"], f"{name}: unit")
    value = entry["caps"]
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{name}: caps must be a non-empty array of tables of name, top and bottom")
    caps = []
    for index, cap in enumerate(value):
        where = f"{name}: caps[{index}]"
        if not isinstance(cap, dict) or set(cap) != set(CAP_KEYS):
            raise ParameterError(f"{where} must be a table of exactly name, top and bottom")
        checked = {key: net_name(cap[key], f"{where}: {key}") for key in CAP_KEYS}
        if checked["top"] == checked["bottom"]:
            raise ParameterError(f"{where}: top and bottom are both {checked['top']!r}")
        if RAIL in (checked["top"], checked["bottom"]):
            raise ParameterError(f"{where}: {RAIL} is the ring's net, not a plate's")
        caps.append(checked)

    # the row joins neighbouring top plates only, and wires no bottom plate to another
    names = [cap["name"] for cap in caps]
    for cap in caps:
        if names.count(cap["name"]) > 1:
            raise ParameterError(f"{name}: cap name {cap['name']!r} is given twice")
    tops = [cap["top"] for cap in caps]
    bottoms = [cap["bottom"] for cap in caps]
    for net in bottoms:
        if bottoms.count(net) > 1:
            raise ParameterError(f"{name}: bottom net {net!r} is on two caps; each bottom plate is its own port")
        if net in tops:
            raise ParameterError(f"{name}: net {net!r} is a top plate and a bottom plate")
    for net in tops:
        first, last = tops.index(net), len(tops) - 1 - tops[::-1].index(net)
        if tops[first : last + 1] != [net] * (last - first + 1):
            raise ParameterError(f"{name}: caps with top net {net!r} must be neighbours, so their top plates join")
    return {"name": name, "generator": "cap_row", "unit": unit, "caps": caps}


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
