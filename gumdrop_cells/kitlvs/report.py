"""Verdict of a kit LVS run, read from the deck's .lvsdb report and its log."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

MATCH = "MATCH"
MISMATCH = "MISMATCH"
ERROR = "ERROR"

# cross-reference status names as the klayout module prints them
GOOD_STATUSES = ("Match", "MatchWithWarning")
BAD_STATUSES = ("Mismatch", "NoMatch", "Skipped")

# verdict lines of the deck (sg13g2.lvs)
LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "Netlists don't match"

# klayout reads the short and the long keyword alike, even mixed in one file
XREF_KEYS = ("Z", "xref")
CIRCUIT_KEYS = ("X", "circuit")
LOG_KEYS = ("L", "log")
ENTRY_KEYS = ("M", "entry")
DESCRIPTION_KEYS = ("B", "description")
SEVERITIES = {
    "E": "error", "error": "error",
    "W": "warning", "warning": "warning",
    "I": "info", "info": "info",
}

DETAIL_MESSAGES = 3


@dataclass(frozen=True)
class Verdict:
    state: str
    detail: str = ""

    @property
    def ok(self):
        return self.state == MATCH

    def line(self, cell):
        if self.detail:
            return f"kit lvs {cell}: {self.state} ({self.detail})"
        return f"kit lvs {cell}: {self.state}"


@dataclass(frozen=True)
class CircuitPair:
    layout: str
    schematic: str
    status: str


@dataclass(frozen=True)
class LogEntry:
    circuit: str
    severity: str
    message: str


class ReportError(ValueError):
    pass


def _summary(items):
    shown = "; ".join(items[:DETAIL_MESSAGES])
    if len(items) > DETAIL_MESSAGES:
        shown += f"; {len(items) - DETAIL_MESSAGES} more"
    return shown


def judge(cell, pairs, entries):
    """Decide from the circuit pairs and the log entries of one report."""
    if not pairs:
        return Verdict(ERROR, "report holds no cross-reference")
    if not any(pair.layout == cell for pair in pairs):
        names = ", ".join(sorted({pair.layout or "-" for pair in pairs}))
        return Verdict(ERROR, f"cell {cell} is not in the report (it holds {names})")

    unknown = [pair for pair in pairs if pair.status not in GOOD_STATUSES + BAD_STATUSES]
    if unknown:
        listed = ", ".join(f"{pair.layout or '-'} {pair.status}" for pair in unknown)
        return Verdict(ERROR, f"circuits not compared: {listed}")

    problems = []
    for pair in pairs:
        if pair.status in BAD_STATUSES:
            problems.append(f"{pair.layout or '-'} vs {pair.schematic or '-'}: {pair.status}")
    problems += [entry.message for entry in entries if entry.severity == "error"]
    if problems:
        return Verdict(MISMATCH, _summary(problems))

    warnings = sum(pair.status == "MatchWithWarning" for pair in pairs)
    warnings += sum(entry.severity == "warning" for entry in entries)
    if warnings:
        return Verdict(MATCH, f"with {warnings} warning{'s' if warnings > 1 else ''}")
    return Verdict(MATCH)


# short lvsdb text

def _tokens(text):
    position = 0
    size = len(text)
    while position < size:
        char = text[position]
        if char.isspace():
            position += 1
        elif char == "#":
            # klayout ends a word at '#' and reads the rest of the line as a comment
            end = text.find("\n", position)
            position = size if end < 0 else end
        elif char in "()":
            yield char
            position += 1
        elif char in "'\"":
            chars = []
            position += 1
            while True:
                if position >= size:
                    raise ReportError("report ends inside a quoted string")
                if text[position] == "\\" and position + 1 < size:
                    chars.append(text[position + 1])
                    position += 2
                elif text[position] == char:
                    position += 1
                    break
                else:
                    chars.append(text[position])
                    position += 1
            yield ("string", "".join(chars))
        else:
            start = position
            while position < size and not text[position].isspace() and text[position] not in "()'\"#":
                position += 1
            yield ("word", text[start:position])


def parse_tree(text):
    """Nest the report into (name, items) nodes; an item is a node, a word or a string."""
    root = (None, [])
    stack = [root]
    pending = None
    for token in _tokens(text):
        if token == "(":
            node = (pending, [])
            pending = None
            stack[-1][1].append(node)
            stack.append(node)
            continue
        if pending is not None:
            stack[-1][1].append(("word", pending))
            pending = None
        if token == ")":
            if len(stack) == 1:
                raise ReportError("report has an unmatched ')'")
            stack.pop()
        elif token[0] == "word":
            pending = token[1]
        else:
            stack[-1][1].append(token)
    if pending is not None:
        stack[-1][1].append(("word", pending))
    if len(stack) != 1:
        raise ReportError("report ends inside an open '('")
    return root


def _nodes(node, names):
    return [item for item in node[1] if isinstance(item[1], list) and item[0] in names]


def _atoms(node):
    return [item[1] for item in node[1] if not isinstance(item[1], list)]


def _entries(log_node, circuit):
    entries = []
    for message in _nodes(log_node, ENTRY_KEYS):
        atoms = _atoms(message)
        if not atoms or atoms[0] not in SEVERITIES:
            raise ReportError(f"log entry of {circuit} has no known severity")
        texts = [_atoms(description) for description in _nodes(message, DESCRIPTION_KEYS)]
        text = texts[0][0] if texts and texts[0] else ""
        entries.append(LogEntry(circuit, SEVERITIES[atoms[0]], text))
    return entries


def xref_log_entries(text):
    """Log entries of the cross-reference section (Z), circuit by circuit.

    The klayout module does not hand these out, and the deck's port check
    (flag_missing_ports) leaves its findings only here while the circuit
    status still reads Match, so we read them from the text.
    """
    tree = parse_tree(text)
    sections = _nodes(tree, XREF_KEYS)
    if len(sections) != 1:
        raise ReportError(f"report has {len(sections)} cross-reference sections, expected 1")

    circuits = _nodes(sections[0], CIRCUIT_KEYS)
    entries = []
    for circuit in circuits:
        names = _atoms(circuit)
        label = names[0] if names else "-"
        for log_node in _nodes(circuit, LOG_KEYS):
            entries += _entries(log_node, label)
    return len(circuits), entries


def read_report(path, cell):
    """Verdict of one .lvsdb report for the layout cell named cell."""
    path = Path(path)
    if not path.is_file():
        return Verdict(ERROR, f"no report at {path}")

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        return Verdict(ERROR, f"cannot read {path}: {error}")
    xref = lvs.xref()
    if xref is None:
        return Verdict(ERROR, f"{path} holds no cross-reference")

    pairs = []
    for pair in xref.each_circuit_pair():
        first, second = pair.first(), pair.second()
        pairs.append(CircuitPair(
            first.name if first else None,
            second.name if second else None,
            str(pair.status()),
        ))

    try:
        circuit_count, entries = xref_log_entries(path.read_text(errors="replace"))
    except ReportError as error:
        return Verdict(ERROR, f"cannot read {path}: {error}")
    if circuit_count != len(pairs):
        return Verdict(ERROR, f"{path} lists {circuit_count} circuits, klayout read {len(pairs)}")

    # extraction errors of the layout side
    for entry in lvs.each_log_entry():
        severity = {db.LogEntryData.Error: "error", db.LogEntryData.Warning: "warning"}.get(
            entry.severity, "info")
        entries.append(LogEntry(cell, severity, f"extraction: {entry.message}"))

    return judge(cell, pairs, entries)


def read_deck_log(path):
    """MATCH or MISMATCH from the deck's verdict line, ERROR without exactly one."""
    path = Path(path)
    if not path.is_file():
        return Verdict(ERROR, f"no deck log at {path}")
    lines = path.read_text(errors="replace").splitlines()
    matches = sum(LOG_MATCH in line for line in lines)
    mismatches = sum(LOG_MISMATCH in line for line in lines)
    if matches + mismatches != 1:
        return Verdict(ERROR, f"{path} has {matches} match and {mismatches} mismatch lines, expected one line")
    return Verdict(MATCH) if matches else Verdict(MISMATCH, "deck log")


def combine(report, log):
    """Both the report and the deck's own verdict line must agree."""
    if report.state == ERROR:
        return report
    if log.state == ERROR:
        return log
    if report.state != log.state:
        return Verdict(ERROR, f"report says {report.state} but the deck log says {log.state}")
    return report


def read_run(run_dir, stem, cell):
    """Verdict of a finished run: stem.lvsdb and stem.log in run_dir."""
    run_dir = Path(run_dir)
    report = read_report(run_dir / f"{stem}.lvsdb", cell)
    log = read_deck_log(run_dir / f"{stem}.log")
    return combine(report, log)
