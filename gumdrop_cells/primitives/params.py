"""Parameter checks of the primitive generators, run before anything is drawn or written."""

import math
import re
import tomllib
from pathlib import Path

from gumdrop_cells.kit import DEVICES, GRID_UM, check_kit

W_MIN_UM = 0.15
L_MIN_UM = 0.13
GENERATORS = ("pair", "ringed_device")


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


def finger_count(value, name="fingers", even=False):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(f"{name} must be a whole number of 1 or more, not {value!r}")
    if even and value % 2:
        raise ParameterError(f"{name} = {value}: the common-centroid pattern needs an even count")
    return value


def cell_parameters(name, entry):
    """Checked parameters of one cell entry of the library table."""
    if not isinstance(entry, dict):
        raise ParameterError(f"{name}: entry must be a table")
    generator = entry.get("generator")
    if generator not in GENERATORS:
        raise ParameterError(f"{name}: generator {generator!r} is unknown; use one of {', '.join(GENERATORS)}")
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
        checked["fingers"] = finger_count(entry.get("fingers"), f"{name}: fingers", even=True)
    return checked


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
    cells = {key: value for key, value in table.items() if key != "kit"}
    if only:
        missing = [name for name in only if name not in cells]
        if missing:
            raise ParameterError(f"{path}: no cell {', '.join(missing)}")
        cells = {name: cells[name] for name in only}
    return [cell_parameters(name, entry) for name, entry in cells.items()]
