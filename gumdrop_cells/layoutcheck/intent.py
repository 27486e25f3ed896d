"""Reader for the intent files that the primitive generators write next to their GDS."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from gumdrop_cells.kit import DEVICES as KIT_DEVICES, GRID_UM, GROUP_TERMINALS, KitError, check_kit

MOS = tuple(KIT_DEVICES)
DEVICES = MOS + ("cmim",)
# the terminals that name a group of each kind of device
TERMINALS = GROUP_TERMINALS
RING_METAL_INSET_UM = 0.14
TAPS = ("ptap", "ntap")

# sections each generator writes, every one required
GENERATORS = {
    "pair": ("group", "matched", "dummy", "ring"),
    "ringed_device": ("group", "ring"),
    "mirror_cascode": ("group", "matched", "dummy", "ring"),
    "cap_array": ("group", "matched", "dummy", "ring"),
    "cap_row": ("group", "ring"),
}
SECTIONS = ("group", "matched", "dummy", "ring")

# keys and tables allowed in each table, by its name in the file
KEYS = {
    "": ("cell", "generator", "kit", "grid_um"),
    "group": ("name", "device", "gate", "drain", "source", "top", "bottom", "units"),
    "matched": ("name", "groups", "wiring"),
    "dummy": ("name", "device", "net", "box"),
    "ring": ("name", "tap", "net", "inner", "metal_inset"),
    "ring.segment": ("name", "box"),
}
TABLES = {"": SECTIONS, "ring": ("segment",)}


class LayoutCheckError(Exception):
    """The check cannot run (missing or unreadable input)."""


@dataclass(frozen=True)
class Group:
    name: str
    device: str
    nets: tuple           # (terminal, net) in the order of TERMINALS[device]
    units: int

    def net(self, terminal):
        return dict(self.nets)[terminal]

    @property
    def gate(self):
        return self.net("gate") if self.device in MOS else None

    @property
    def diffusion(self):
        """Drain and source, which the layout cannot tell apart."""
        return frozenset((self.net("drain"), self.net("source"))) if self.device in MOS else frozenset()

    @property
    def key(self):
        """What identifies a unit of this group in the layout."""
        if self.device in MOS:
            return (self.device, self.gate, self.diffusion)
        return (self.device, self.net("top"), self.net("bottom"))

    @property
    def all_nets(self):
        return {net for _, net in self.nets}


@dataclass(frozen=True)
class Matched:
    name: str
    groups: tuple
    wiring: bool


@dataclass(frozen=True)
class Dummy:
    name: str
    device: str
    net: str
    box: tuple


@dataclass(frozen=True)
class Segment:
    name: str
    box: tuple


@dataclass(frozen=True)
class Ring:
    name: str
    tap: str
    net: str
    inner: tuple
    segments: tuple
    metal_inset: float


@dataclass(frozen=True)
class Intent:
    path: Path
    cell: str
    generator: str
    kit: str
    groups: tuple
    matched: tuple
    dummies: tuple
    rings: tuple


class _Table:
    """One TOML table with the file and place named in every error."""

    def __init__(self, path, where, data, name=""):
        if not isinstance(data, dict):
            raise LayoutCheckError(f"{path}: {where} is not a table")
        self.path = path
        self.where = where
        self.data = data
        self.name = name

    def unknown(self):
        """Keys and tables of this table that the generators never write."""
        problems = []
        for key, value in self.data.items():
            if key in KEYS[self.name] or key in TABLES.get(self.name, ()):
                continue
            full = f"{self.name}.{key}" if self.name else key
            if isinstance(value, dict):
                problems.append(f"unknown table [{full}]")
            elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
                problems.append(f"unknown table [[{full}]]")
            else:
                problems.append(f"unknown key {key!r}")
        return problems

    def refuse_unknown(self):
        problems = self.unknown()
        if problems:
            self.fail("; ".join(problems))

    def fail(self, message):
        raise LayoutCheckError(f"{self.path}: {self.where}: {message}")

    def get(self, key, kind, required=True):
        if key not in self.data:
            if required:
                self.fail(f"missing key {key!r}")
            return None
        value = self.data[key]
        if kind is str:
            if not isinstance(value, str) or not value:
                self.fail(f"{key} must be a non-empty string")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                self.fail(f"{key} must be a positive integer")
        elif kind is bool:
            if not isinstance(value, bool):
                self.fail(f"{key} must be true or false")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                self.fail(f"{key} must be a positive number")
        elif kind is list:
            if not isinstance(value, list) or not value or not all(
                isinstance(item, str) and item for item in value
            ):
                self.fail(f"{key} must be a non-empty list of strings")
        return value

    def box(self, key):
        value = self.data.get(key)
        if value is None:
            self.fail(f"missing key {key!r}")
        if (
            not isinstance(value, list)
            or len(value) != 4
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)
        ):
            self.fail(f"{key} must be four numbers (x1, y1, x2, y2 in um)")
        x1, y1, x2, y2 = value
        if x1 >= x2 or y1 >= y2:
            self.fail(f"{key} {value} is empty or reversed")
        return tuple(float(item) for item in value)

    def choice(self, key, allowed):
        value = self.get(key, str)
        if value not in allowed:
            self.fail(f"{key} {value!r} is not one of {', '.join(allowed)}")
        return value

    def tables(self, key, required=False):
        value = self.data.get(key, [])
        if not isinstance(value, list) or (required and not value):
            self.fail(f"{key} must be a non-empty array of tables")
        name, where = (f"{self.name}.{key}", f"{self.where}.{key}") if self.name else (key, key)
        tables = [_Table(self.path, f"{where}[{index}]", item, name) for index, item in enumerate(value)]
        for table in tables:
            table.refuse_unknown()
        return tables


def _unique(table, items, what):
    seen = set()
    for item in items:
        if item.name in seen:
            table.fail(f"{what} {item.name!r} is given twice")
        seen.add(item.name)


def read_intent(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such intent file")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutCheckError(f"{path}: not a valid TOML intent file ({error})") from None

    top = _Table(path, "top level", data)
    problems = top.unknown()
    generator = data.get("generator")
    if "generator" not in data:
        problems.append("missing key 'generator'")
    elif not isinstance(generator, str) or generator not in GENERATORS:
        problems.append(f"generator {generator!r} is not one of {', '.join(GENERATORS)}")
    else:
        for section in SECTIONS:
            given = isinstance(data.get(section), list) and bool(data[section])
            if section in GENERATORS[generator] and not given:
                problems.append(f"no [[{section}]] section, which generator {generator!r} writes")
            elif section not in GENERATORS[generator] and section in data:
                problems.append(f"[[{section}]] is not a section of generator {generator!r}")
    if problems:
        top.fail("; ".join(problems))
    cell = top.get("cell", str)
    kit = top.get("kit", str)
    try:
        check_kit(kit)
    except KitError as error:
        top.fail(str(error))
    grid = top.get("grid_um", float, required=False)
    if grid is not None and abs(grid - GRID_UM) > 1e-12:
        top.fail(f"grid_um {grid} differs from the kit grid {GRID_UM}")

    groups = []
    for table in top.tables("group"):
        device = table.choice("device", DEVICES)
        foreign = [key for key in table.data if key in KEYS["group"] and key not in
                   ("name", "device", "units", *TERMINALS[device])]
        if foreign:
            table.fail(f"{', '.join(foreign)} is no terminal of a {device} group")
        nets = tuple((terminal, table.get(terminal, str)) for terminal in TERMINALS[device])
        groups.append(Group(name=table.get("name", str), device=device, nets=nets, units=table.get("units", int)))
    _unique(top, groups, "group")
    keys = {}
    for group in groups:
        key = group.key
        if key in keys:
            top.fail(f"groups {keys[key]!r} and {group.name!r} have the same device and nets")
        keys[key] = group.name

    matched = []
    names = {group.name for group in groups}
    for table in top.tables("matched"):
        members = table.get("groups", list)
        if len(members) < 2 or len(set(members)) != len(members):
            table.fail("groups must name at least two different groups")
        for member in members:
            if member not in names:
                table.fail(f"group {member!r} is not defined")
        matched.append(Matched(name=table.get("name", str), groups=tuple(members), wiring=table.get("wiring", bool)))
    _unique(top, matched, "matched set")

    dummies = []
    for table in top.tables("dummy"):
        dummies.append(
            Dummy(
                name=table.get("name", str),
                device=table.choice("device", DEVICES),
                net=table.get("net", str),
                box=table.box("box"),
            )
        )
    _unique(top, dummies, "dummy")

    rings = []
    for table in top.tables("ring"):
        segments = tuple(
            Segment(name=segment.get("name", str), box=segment.box("box"))
            for segment in table.tables("segment", required=True)
        )
        _unique(table, segments, "segment")
        inset = table.get("metal_inset", float, required=False) or RING_METAL_INSET_UM
        for segment in segments:
            x1, y1, x2, y2 = segment.box
            if 2 * inset >= min(x2 - x1, y2 - y1):
                table.fail(f"metal_inset {inset:g} leaves no Metal1 on segment {segment.name}")
        rings.append(
            Ring(
                name=table.get("name", str),
                tap=table.choice("tap", TAPS),
                net=table.get("net", str),
                inner=table.box("inner"),
                segments=segments,
                metal_inset=inset,
            )
        )
    _unique(top, rings, "ring")

    return Intent(
        path=path,
        cell=cell,
        generator=generator,
        kit=kit,
        groups=tuple(groups),
        matched=tuple(matched),
        dummies=tuple(dummies),
        rings=tuple(rings),
    )
