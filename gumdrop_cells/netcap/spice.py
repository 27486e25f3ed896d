"""Reader for the flat SPICE netlists that Magic's ext2spice writes."""

import re
from dataclasses import dataclass
from pathlib import Path


class NetcapError(Exception):
    """The measurement cannot run (missing or unreadable input)."""


SCALES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "mil": 25.4e-6,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)

# Magic names the pieces of a labelled net NET__labelNxtM (terminal) and NET__labelNxnM (inner node)
LABELLED_NODE = re.compile(r"(.+)__label\d+x[tn]\d+")


def parse_value(text):
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(f"value {text!r} is not a SPICE number")
    number, scale = match.groups()
    value = float(number) * SCALES[scale.lower()] if scale else float(number)
    if value < 0:
        raise ValueError(f"value {text!r} is negative")
    return value


def net_of(node):
    # ext2spice drops the ! of a global name such as the substrate sub!, but not in every mode
    name = node[:-1] if node.endswith("!") and len(node) > 1 else node
    match = LABELLED_NODE.fullmatch(name)
    if match:
        return match.group(1)
    if "__" in name:
        raise ValueError(f"node {node!r} is not a net name nor one of Magic's labelled nodes")
    return name


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    value: float
    line: int


@dataclass(frozen=True)
class Instance:
    """A device or subcircuit line (X): its nets, model and parameters as written."""

    name: str
    nets: tuple
    model: str
    parameters: dict
    line: int


@dataclass(frozen=True)
class Subcircuit:
    path: Path
    cell: str
    nets: frozenset
    capacitors: tuple
    instances: tuple = ()

    def capacitance(self, net):
        """Capacitance from net to every other net, in farads."""
        if net not in self.nets:
            raise NetcapError(f"{self.path}: net {net!r} is not in subcircuit {self.cell}")
        total = 0.0
        touched = False
        for capacitor in self.capacitors:
            first, second = capacitor.nets
            if first == second or net not in capacitor.nets:
                continue
            total += capacitor.value
            touched = True
        if not touched:
            raise NetcapError(f"{self.path}: no capacitor joins net {net!r} of {self.cell} to another net")
        return total


def _statements(text):
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"line {number}: continuation with nothing before it")
            first, body = statements[-1]
            statements[-1] = (first, f"{body} {line[1:]}")
        elif line and not line.startswith("*"):
            statements.append((number, line))
    return statements


def _tokens(statement):
    # Magic appends comments such as **FLOATING to an element line
    tokens = []
    for token in statement.split():
        if token[0] in "*$;":
            break
        tokens.append(token)
    return tokens


def _instance_parts(tokens):
    ends = [index for index, token in enumerate(tokens) if "=" in token]
    last = ends[0] if ends else len(tokens)
    parameters = {}
    for token in tokens[last:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"parameter {token!r} not understood")
        parameters[key.lower()] = value
    return tokens[1 : last - 1], tokens[last - 1], parameters


def read_subcircuit(path, cell):
    """Read subcircuit cell of a netlist: its nets and its capacitors."""
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"{path}: no netlist")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NetcapError(f"{path}: not a text netlist ({error})") from None

    try:
        statements = _statements(text)
    except ValueError as error:
        raise NetcapError(f"{path}: {error}") from None

    defined = set()
    inside = None
    found = closed = False
    nets = set()
    capacitors = []
    instances = []
    for number, statement in statements:
        tokens = _tokens(statement)
        if not tokens:
            continue
        keyword = tokens[0].lower()
        try:
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise ValueError("subcircuit without a name")
                if inside is not None:
                    raise ValueError(f"subcircuit inside subcircuit {inside}")
                inside = tokens[1]
                defined.add(inside)
                if inside == cell:
                    if found:
                        raise ValueError(f"subcircuit {cell} is defined twice")
                    found = True
                    nets.update(net_of(node) for node in tokens[2:])
            elif keyword == ".ends":
                if inside is None:
                    raise ValueError(".ends outside a subcircuit")
                closed = closed or inside == cell
                inside = None
            elif inside != cell:
                continue
            elif keyword.startswith("c"):
                if len(tokens) != 4:
                    raise ValueError("capacitor line not understood")
                value = parse_value(tokens[3])
                pair = (net_of(tokens[1]), net_of(tokens[2]))
                nets.update(pair)
                capacitors.append(Capacitor(tokens[0], pair, value, number))
            elif keyword.startswith("r"):
                if len(tokens) < 4:
                    raise ValueError("resistor line not understood")
                nets.update(net_of(node) for node in tokens[1:3])
            elif keyword.startswith("x"):
                nodes, model, parameters = _instance_parts(tokens)
                if not nodes:
                    raise ValueError("instance line not understood")
                nodes = tuple(net_of(node) for node in nodes)
                nets.update(nodes)
                instances.append(Instance(tokens[0], nodes, model, parameters, number))
            elif not keyword.startswith("."):
                raise ValueError("line not understood")
        except ValueError as error:
            raise NetcapError(f"{path}: line {number}: {error}: {statement}") from None

    if not found:
        raise NetcapError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise NetcapError(f"{path}: subcircuit {cell} has no .ends")

    # the capacitors of a child subcircuit would be left out of the sums
    for instance in instances:
        if instance.model in defined:
            raise NetcapError(f"{path}: line {instance.line}: {cell} instantiates subcircuit {instance.model}; "
                              "a flat netlist is needed")

    if not capacitors:
        raise NetcapError(f"{path}: subcircuit {cell} holds no capacitor")
    return Subcircuit(path=path, cell=cell, nets=frozenset(nets), capacitors=tuple(capacitors),
                      instances=tuple(instances))
