"""Capacitance of the nets of matched groups, compared per unit."""

from dataclasses import dataclass
from pathlib import Path

from gumdrop_cells.netcap.spice import NetcapError, read_subcircuit

LIMIT = 0.02
FEMTO = 1e-15


@dataclass(frozen=True)
class Row:
    group: str
    net: str
    units: int
    capacitance: float

    @property
    def per_unit(self):
        return self.capacitance / self.units


@dataclass(frozen=True)
class Comparison:
    cell: str
    matched: str
    role: str
    rows: tuple

    @property
    def largest(self):
        return max(self.rows, key=lambda row: row.per_unit)

    @property
    def least(self):
        return min(self.rows, key=lambda row: row.per_unit)

    @property
    def spread(self):
        return (self.largest.per_unit - self.least.per_unit) / self.least.per_unit

    @property
    def passed(self):
        return self.spread <= LIMIT


def roles(intent, matched):
    """The nets of one group only in a matched set, as (role, [(group, net), ...])."""
    groups = {group.name: group for group in intent.groups}
    members = [groups[name] for name in matched.groups]
    where = f"{intent.path}: matched set {matched.name}"
    found = []

    gates = [group.gate for group in members]
    if len(set(gates)) == len(gates):
        found.append(("gate", [(group, group.gate) for group in members]))
    elif len(set(gates)) != 1:
        raise NetcapError(f"{where}: some groups share a gate and some do not ({', '.join(gates)})")

    shared = frozenset.intersection(*(group.diffusion for group in members))
    own = [sorted(group.diffusion - shared) for group in members]
    if all(len(nets) == 1 for nets in own):
        found.append(("diffusion", [(group, nets[0]) for group, nets in zip(members, own)]))
    elif any(own):
        # two or more nets of one group cannot be paired with those of the others
        listed = "; ".join(f"{group.name}: {', '.join(nets) or 'none'}" for group, nets in zip(members, own))
        raise NetcapError(f"{where}: the diffusion nets of one group only cannot be paired ({listed})")

    if not found:
        raise NetcapError(f"{where}: its groups have no net of their own to compare")
    return found


def measure(intent, netlists):
    """Compare every matched set of intent on the netlist netlists/CELL.spice."""
    if not intent.matched:
        raise NetcapError(f"{intent.path}: no matched set")
    subcircuit = read_subcircuit(Path(netlists) / f"{intent.cell}.spice", intent.cell)

    comparisons = []
    for matched in intent.matched:
        # every net of the set must be in the netlist, shared ones too
        for name in matched.groups:
            group = next(group for group in intent.groups if group.name == name)
            for net in sorted({group.gate, *group.diffusion}):
                if net not in subcircuit.nets:
                    raise NetcapError(
                        f"{subcircuit.path}: net {net!r} of group {name} is not in subcircuit {intent.cell}"
                    )

        for role, members in roles(intent, matched):
            rows = tuple(Row(group.name, net, group.units, subcircuit.capacitance(net)) for group, net in members)
            comparisons.append(Comparison(intent.cell, matched.name, role, rows))
    return comparisons


def table(comparisons):
    header = ("cell", "matched set", "role", "net", "capacitance fF", "per unit fF")
    lines = [header]
    for comparison in comparisons:
        for row in comparison.rows:
            lines.append(
                (
                    comparison.cell,
                    comparison.matched,
                    comparison.role,
                    row.net,
                    f"{row.capacitance / FEMTO:.4f}",
                    f"{row.per_unit / FEMTO:.4f}",
                )
            )
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]


def spread_line(comparison):
    largest, least = comparison.largest, comparison.least
    return (
        f"{comparison.cell} {comparison.matched} {comparison.role}: spread {comparison.spread * 100:.2f} % "
        f"({largest.net} {largest.per_unit / FEMTO:.4f} fF, {least.net} {least.per_unit / FEMTO:.4f} fF per unit), "
        f"limit {LIMIT * 100:g} %: {'PASS' if comparison.passed else 'FAIL'}"
    )
