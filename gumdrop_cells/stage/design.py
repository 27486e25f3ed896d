"""Device sizes of the residue stage, checked before any schematic is written."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from gumdrop_cells.kit import KitError, check_kit
from gumdrop_cells.primitives.params import L_MIN_UM, W_MIN_UM, ParameterError, device_type, finger_count, length_um

# the kit's model holds up to 10 um of width a finger
W_MAX_UM = 10.0

OTA_DEVICES = ("input", "tail", "tail_cascode", "fold", "fold_cascode", "cascode", "sink")
BIAS_DEVICES = ("fold_cascode_diode", "cascode_diode")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    """fingers of w by l side by side; w is one finger's width in um"""

    w: float
    l: float
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class Design:
    """units count the bias unit (the current into ibias) that each mirrored device carries"""

    pair: str
    tail_units: int
    sink_units: int
    ota: dict
    bias: dict

    @property
    def fold_units(self):
        return self.tail_units // 2 + self.sink_units

    def units(self, device):
        return {"tail": self.tail_units, "tail_cascode": self.tail_units, "fold": self.fold_units,
                "fold_cascode": self.sink_units, "cascode": self.sink_units, "sink": self.sink_units}[device]

    def unit_fingers(self, device):
        """fingers of one unit, which is what the bias copies of the device"""
        return self.ota[device].fingers // self.units(device)

    @property
    def fold_type(self):
        return "pmos" if self.pair == "nmos" else "nmos"


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: [{key}] is missing")
    return value


def _size(data, key, where):
    entry = _table(data, key, where)
    name = f"{where}.{key}"
    unknown = sorted(set(entry) - {"w", "l", "fingers"})
    if unknown:
        raise DesignError(f"{name}: unknown key {unknown[0]}")
    for part in ("w", "l", "fingers"):
        if part not in entry:
            raise DesignError(f"{name}: {part} is missing")
    try:
        w = length_um(entry["w"], f"{name}.w", W_MIN_UM)
        l = length_um(entry["l"], f"{name}.l", L_MIN_UM)
        fingers = finger_count(entry["fingers"], f"{name}.fingers")
    except ParameterError as error:
        raise DesignError(str(error)) from None
    if w > W_MAX_UM:
        raise DesignError(f"{name}.w = {w} um is over the model's {W_MAX_UM} um a finger; use more fingers")
    return Size(w, l, fingers)


def read_design(path):
    """The stage's sizes from a TOML file; a missing or garbled entry raises DesignError naming it."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    try:
        check_kit(data.get("kit"))
    except KitError as error:
        raise DesignError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"kit", "ota", "bias"})
    if unknown:
        raise DesignError(f"{path}: unknown table or key {unknown[0]}")

    ota = _table(data, "ota", str(path))
    bias = _table(data, "bias", str(path))
    for name, table, known in (("ota", ota, {"pair", "tail_units", "sink_units", *OTA_DEVICES}),
                               ("bias", bias, set(BIAS_DEVICES))):
        unknown = sorted(set(table) - known)
        if unknown:
            raise DesignError(f"{path}: {name}: unknown key {unknown[0]}")
    try:
        pair = device_type(ota.get("pair"))
        tail_units = finger_count(ota.get("tail_units"), "ota.tail_units")
        sink_units = finger_count(ota.get("sink_units"), "ota.sink_units")
    except ParameterError as error:
        raise DesignError(f"ota: {error}") from None

    design = Design(pair=pair, tail_units=tail_units, sink_units=sink_units,
                    ota={key: _size(ota, key, "ota") for key in OTA_DEVICES},
                    bias={key: _size(bias, key, "bias") for key in BIAS_DEVICES})
    _check_units(design)
    return design


def _check_units(design):
    """Each input device takes half the tail, and every unit of a device is the same whole number of fingers."""
    if design.tail_units % 2:
        raise DesignError(f"ota.tail_units = {design.tail_units} must be even, so each input device takes half")
    for device in ("tail", "tail_cascode", "fold", "fold_cascode", "cascode", "sink"):
        fingers, units = design.ota[device].fingers, design.units(device)
        if fingers % units:
            raise DesignError(f"ota.{device}.fingers = {fingers} is not a whole number of fingers for each of its "
                              f"{units} units")
