"""Device sizes of the residue stage, checked before any schematic is written."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from gumdrop_cells.kit import KitError, check_kit
from gumdrop_cells.primitives.params import (L_MIN_UM, MIM_MIN_UM, W_MIN_UM, ParameterError, device_type,
                                             finger_count, length_um)

# the kit's model holds up to 10 um of width a finger
W_MAX_UM = 10.0

OTA_DEVICES = ("input", "tail", "tail_cascode", "fold", "fold_cascode", "cascode", "sink")
BIAS_DEVICES = ("fold_cascode_diode", "cascode_diode")
CLOCK_GATES = ("nand", "delay", "feedback", "predriver", "driver_p1", "driver_p1e", "driver_p2")
CLOCK_COUNTS = ("chain_pairs", "advance_pairs")
SWITCHES = ("input", "dac", "top", "ca_reset", "ca_connect", "out_reset", "cmfb")
CMFB_CAPS = ("cc", "cr")
# booster_n holds the NMOS cascodes' sources, booster_p the fold nodes
BOOSTERS = ("booster_n", "booster_p")
BOOSTER_DEVICES = ("input", "load", "follower")
BOOSTER_COUNTS = ("tail_units", "follower_units")
CAP_KEYS = ("w", "l")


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
class Gate:
    """An NMOS and a PMOS of the same length and finger count: an inverter, a NAND input or a switch"""

    wn: float
    wp: float
    l: float
    fingers: int

    @property
    def n(self):
        return Size(self.wn, self.l, self.fingers)

    @property
    def p(self):
        return Size(self.wp, self.l, self.fingers)


@dataclass(frozen=True)
class Cap:
    w: float
    l: float


@dataclass(frozen=True)
class Design:
    """units count the bias unit (the current into ibias) that each mirrored device carries"""

    pair: str
    boosted: bool
    tail_units: int
    sink_units: int
    cmfb_units: int
    ota: dict
    bias: dict
    clocks: dict
    chain_pairs: int
    advance_pairs: int
    switches: dict
    cmfb: dict
    boosters: dict
    booster_units: dict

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
    def cmfb_share(self):
        """k, the share of the sinks that cmfb drives"""
        return self.cmfb_units / self.sink_units

    @property
    def fold_type(self):
        return "pmos" if self.pair == "nmos" else "nmos"


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: [{key}] is missing")
    return value


def _entry(data, key, where, parts):
    entry = _table(data, key, where)
    name = f"{where}.{key}"
    unknown = sorted(set(entry) - set(parts))
    if unknown:
        raise DesignError(f"{name}: unknown key {unknown[0]}")
    for part in parts:
        if part not in entry:
            raise DesignError(f"{name}: {part} is missing")
    return entry, name


def _width(value, name):
    w = length_um(value, name, W_MIN_UM)
    if w > W_MAX_UM:
        raise DesignError(f"{name} = {w} um is over the model's {W_MAX_UM} um a finger; use more fingers")
    return w


def _size(data, key, where):
    entry, name = _entry(data, key, where, ("w", "l", "fingers"))
    try:
        return Size(_width(entry["w"], f"{name}.w"), length_um(entry["l"], f"{name}.l", L_MIN_UM),
                    finger_count(entry["fingers"], f"{name}.fingers"))
    except ParameterError as error:
        raise DesignError(str(error)) from None


def _gate(data, key, where):
    entry, name = _entry(data, key, where, ("wn", "wp", "l", "fingers"))
    try:
        return Gate(_width(entry["wn"], f"{name}.wn"), _width(entry["wp"], f"{name}.wp"),
                    length_um(entry["l"], f"{name}.l", L_MIN_UM), finger_count(entry["fingers"], f"{name}.fingers"))
    except ParameterError as error:
        raise DesignError(str(error)) from None


def _cap(data, key, where):
    entry, name = _entry(data, key, where, CAP_KEYS)
    try:
        w, l = (length_um(entry[part], f"{name}.{part}", MIM_MIN_UM) for part in CAP_KEYS)
    except ParameterError as error:
        raise DesignError(str(error)) from None
    return Cap(w, l)


def _count(table, key, where, least=0):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DesignError(f"{where}.{key} must be a whole number of {least} or more, not {value!r}")
    return value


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
    unknown = sorted(set(data) - {"kit", "ota", "bias", "clocks", "switches", "cmfb", *BOOSTERS})
    if unknown:
        raise DesignError(f"{path}: unknown table or key {unknown[0]}")

    ota, bias, clocks, switches, cmfb = (_table(data, name, str(path))
                                         for name in ("ota", "bias", "clocks", "switches", "cmfb"))
    for name, table, known in (("ota", ota, {"pair", "boosted", "tail_units", "sink_units", "cmfb_units",
                                             *OTA_DEVICES}),
                               ("bias", bias, set(BIAS_DEVICES)),
                               ("clocks", clocks, {*CLOCK_GATES, *CLOCK_COUNTS}),
                               ("switches", switches, set(SWITCHES)), ("cmfb", cmfb, set(CMFB_CAPS))):
        unknown = sorted(set(table) - known)
        if unknown:
            raise DesignError(f"{path}: {name}: unknown key {unknown[0]}")
    try:
        pair = device_type(ota.get("pair"))
        tail_units = finger_count(ota.get("tail_units"), "ota.tail_units")
        sink_units = finger_count(ota.get("sink_units"), "ota.sink_units")
    except ParameterError as error:
        raise DesignError(f"ota: {error}") from None
    boosted = ota.get("boosted")
    if not isinstance(boosted, bool):
        raise DesignError(f"{path}: ota.boosted must be true or false, not {boosted!r}")
    cmfb_units = _count(ota, "cmfb_units", "ota", least=1)
    if cmfb_units > sink_units:
        raise DesignError(f"ota.cmfb_units = {cmfb_units} is more than the {sink_units} sink units")
    if boosted and pair != "nmos":
        raise DesignError(f"{path}: the boosters are drawn for an NMOS pair only, and ota.pair is {pair}")
    # a plain design may keep its booster tables, but they must still read right
    present = boosted or any(name in data for name in BOOSTERS)
    boosters, booster_units = _boosters(data, path) if present else ({}, {})

    design = Design(pair=pair, boosted=boosted, tail_units=tail_units, sink_units=sink_units, cmfb_units=cmfb_units,
                    ota={key: _size(ota, key, "ota") for key in OTA_DEVICES},
                    bias={key: _size(bias, key, "bias") for key in BIAS_DEVICES},
                    clocks={key: _gate(clocks, key, "clocks") for key in CLOCK_GATES},
                    chain_pairs=_count(clocks, "chain_pairs", "clocks"),
                    advance_pairs=_count(clocks, "advance_pairs", "clocks", least=1),
                    switches={key: _gate(switches, key, "switches") for key in SWITCHES},
                    cmfb={key: _cap(cmfb, key, "cmfb") for key in CMFB_CAPS},
                    boosters=boosters, booster_units=booster_units)
    _check_units(design)
    return design


def _boosters(data, path):
    """Device sizes and unit counts of both boosters; every entry must be there"""
    sizes, units = {}, {}
    for name in BOOSTERS:
        table = data.get(name)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: [{name}] is missing; the boosters need both [booster_n] and [booster_p]")
        unknown = sorted(set(table) - {*BOOSTER_DEVICES, *BOOSTER_COUNTS, "compensation"})
        if unknown:
            raise DesignError(f"{path}: {name}: unknown key {unknown[0]}")
        sizes[name] = {device: _size(table, device, name) for device in BOOSTER_DEVICES}
        sizes[name]["compensation"] = _cap(table, "compensation", name)
        units[name] = {count: _count(table, count, name, least=1) for count in BOOSTER_COUNTS}
    return sizes, units


def _check_units(design):
    """Each input device takes half the tail, and every unit of a device is the same whole number of fingers."""
    if design.tail_units % 2:
        raise DesignError(f"ota.tail_units = {design.tail_units} must be even, so each input device takes half")
    for device in ("tail", "tail_cascode", "fold", "fold_cascode", "cascode", "sink"):
        fingers, units = design.ota[device].fingers, design.units(device)
        if fingers % units:
            raise DesignError(f"ota.{device}.fingers = {fingers} is not a whole number of fingers for each of its "
                              f"{units} units")


def surrounding_tables(path):
    """TOML text of the clocks, switches and CMFB tables of a design file, for a study that varies only the OTA"""
    data = tomllib.loads(Path(path).read_text())
    lines = []
    for table in ("clocks", "switches", "cmfb", *(name for name in BOOSTERS if name in data)):
        lines += ["", f"[{table}]"]
        for key, value in data[table].items():
            if isinstance(value, dict):
                value = "{" + ", ".join(f"{part} = {number}" for part, number in value.items()) + "}"
            lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"
