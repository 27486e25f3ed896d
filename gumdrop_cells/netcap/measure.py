"""Capacitance of the nets of matched groups, compared per unit."""

from dataclasses import dataclass
from pathlib import Path

from gumdrop_cells.layoutcheck.intent import TERMINALS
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
    """The terminals whose nets differ from group to group in a matched set, as (terminal, [(group, net), ...]).

    A terminal on one net in every group (a shared source or gate) is not compared; one that some groups
    share and others do not cannot be paired and stops the measurement."""
    groups = {group.name: group for group in intent.groups}
    members = [groups[name] for name in matched.groups]
    where = f"{intent.path}: matched set {matched.name}"
    devices = {group.device for group in members}
    if len(devices) != 1:
        raise NetcapError(f"{where}: its groups are of different devices ({', '.join(sorted(devices))})")
    found = []
    for terminal in TERMINALS[devices.pop()]:
        nets = [group.net(terminal) for group in members]
        if len(set(nets)) == len(nets):
            found.append((terminal, [(group, group.net(terminal)) for group in members]))
        elif len(set(nets)) != 1:
            raise NetcapError(f"{where}: some groups share their {terminal} net and some do not ({', '.join(nets)})")
    if not found:
        raise NetcapError(f"{where}: its groups have no net of their own to compare")
    return found


def measure(intent, netlists):
    """Compare every matched set of intent on the netlist netlists/CELL.spice."""
    wired = [matched for matched in intent.matched if matched.wiring]
    if not wired:
        raise NetcapError(f"{intent.path}: no matched set with wiring = true")
    subcircuit = read_subcircuit(Path(netlists) / f"{intent.cell}.spice", intent.cell)

    comparisons = []
    for matched in wired:
        # every net of the set must be in the netlist, shared ones too
        for name in matched.groups:
            group = next(group for group in intent.groups if group.name == name)
            for net in sorted(group.all_nets):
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
