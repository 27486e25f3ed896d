import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from gumdrop_cells.kit import klayout_path
from gumdrop_cells.kitlvs import ERROR, MATCH, MISMATCH, Verdict, judge, read_deck_log, read_report, read_run, run_deck
from gumdrop_cells.kitlvs import report as kitlvs_report
from gumdrop_cells.kitlvs.report import CircuitPair, LogEntry, ReportError, combine, parse_tree, xref_log_entries

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "kitlvs"
CELL = "tiny_nmos"

# well past the 5 s of a deck run on the tiny cell
DRAW_LIMIT_S = 60
DECK_LIMIT_S = 120

MATCH_LINE = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : INFO : Congratulations! Netlists match."
MISMATCH_LINE = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : ERROR : Netlists don't match"
OTHER_LINE = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : Starting SG13G2 LVS Comparison"


def write_log(folder, *lines, stem=CELL):
    path = folder / f"{stem}.log"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def write_report(folder, text):
    path = folder / f"{CELL}.lvsdb"
    path.write_text(text)
    return path


# real deck runs on the tiny layout

@dataclass(frozen=True)
class DeckRun:
    verdict: Verdict
    report: Path

    def text(self):
        return self.report.read_text()


@pytest.fixture(scope="module")
def tiny_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tiny_nmos.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    result = subprocess.run(
        ["klayout", "-zz", "-rd", f"out={gds}", "-r", str(CASES / "draw_tiny_nmos.py")],
        env=environment, capture_output=True, text=True, timeout=DRAW_LIMIT_S)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds


def deck_run(tmp_path_factory, gds, name, netlist):
    run_dir = tmp_path_factory.mktemp(name)
    verdict = run_deck(gds, CASES / netlist, CELL, run_dir, timeout=DECK_LIMIT_S)
    return DeckRun(verdict, run_dir / f"{CELL}.lvsdb")


@pytest.fixture(scope="module")
def match_run(tmp_path_factory, tiny_gds):
    return deck_run(tmp_path_factory, tiny_gds, "match", "tiny_nmos.cdl")


@pytest.fixture(scope="module")
def swap_run(tmp_path_factory, tiny_gds):
    return deck_run(tmp_path_factory, tiny_gds, "swap", "tiny_nmos_swap.cdl")


@pytest.fixture(scope="module")
def wide_run(tmp_path_factory, tiny_gds):
    return deck_run(tmp_path_factory, tiny_gds, "wide", "tiny_nmos_wide.cdl")


@pytest.mark.slow
def test_deck_on_matching_netlist(match_run):
    assert match_run.verdict == Verdict(MATCH)
    assert match_run.verdict.line(CELL) == "kit lvs tiny_nmos: MATCH"


@pytest.mark.slow
def test_deck_on_swapped_netlist(swap_run):
    assert swap_run.verdict.state == MISMATCH
    assert "Port mismatch" in swap_run.verdict.detail


@pytest.mark.slow
def test_deck_on_wide_netlist(wide_run):
    assert wide_run.verdict.state == MISMATCH
    assert "NoMatch" in wide_run.verdict.detail


# reports of the real deck runs

@pytest.mark.slow
def test_match_report(match_run):
    verdict = read_report(match_run.report, CELL)
    assert verdict == Verdict(MATCH)
    assert verdict.line(CELL) == "kit lvs tiny_nmos: MATCH"


@pytest.mark.slow
def test_wrong_width_report(wide_run):
    verdict = read_report(wide_run.report, CELL)
    assert verdict.state == MISMATCH
    assert "NoMatch" in verdict.detail
    assert verdict.line(CELL).startswith("kit lvs tiny_nmos: MISMATCH (")


@pytest.mark.slow
def test_swapped_nets_report_fails_on_port_entries(swap_run):
    # both netlists have the same topology, so the circuit status alone would pass this one
    lvs = db.LayoutVsSchematic()
    lvs.read(str(swap_run.report))
    assert [str(pair.status()) for pair in lvs.xref().each_circuit_pair()] == ["Match"]

    verdict = read_report(swap_run.report, CELL)
    assert verdict.state == MISMATCH
    assert "Port mismatch 'G' vs. 'S'" in verdict.detail


@pytest.mark.slow
def test_report_of_another_cell(match_run):
    verdict = read_report(match_run.report, "tiny_pmos")
    assert verdict.state == ERROR
    assert "tiny_pmos is not in the report" in verdict.detail


@pytest.mark.slow
def test_skipped_circuit_in_report(tmp_path, match_run):
    text = match_run.text().replace("X(tiny_nmos TINY_NMOS 1\n", "X(tiny_nmos TINY_NMOS S\n")
    assert "TINY_NMOS S\n" in text
    verdict = read_report(write_report(tmp_path, text), CELL)
    assert verdict == Verdict(MISMATCH, "tiny_nmos vs TINY_NMOS: Skipped")


def with_extraction_entries(source, folder, *severities):
    lvs = db.LayoutVsSchematic()
    lvs.read(str(source))
    for severity in severities:
        entry = db.LogEntryData()
        entry.severity = getattr(db.LogEntryData, severity)
        entry.message = f"{severity.lower()} on net G"
        lvs.add_log_entry(entry)
    path = folder / f"{CELL}.lvsdb"
    lvs.write(str(path), True)
    return path


@pytest.mark.slow
@pytest.mark.parametrize("severities", [("Error", "Warning"), ("Warning", "Error")])
def test_extraction_error_in_log(tmp_path, match_run, severities):
    verdict = read_report(with_extraction_entries(match_run.report, tmp_path, *severities), CELL)
    assert verdict == Verdict(MISMATCH, "extraction: error on net G")


@pytest.mark.slow
def test_extraction_warning_still_matches(tmp_path, match_run):
    verdict = read_report(with_extraction_entries(match_run.report, tmp_path, "Warning", "Info"), CELL)
    assert verdict == Verdict(MATCH, "with 1 warning")


@pytest.mark.slow
@pytest.mark.parametrize("circuits", [0, 2])
def test_circuit_count_differs_from_klayout(match_run, monkeypatch, circuits):
    # the text reader and klayout must agree on the circuits, or the log entries may be missed
    monkeypatch.setattr(kitlvs_report, "xref_log_entries", lambda text: (circuits, []))
    verdict = read_report(match_run.report, CELL)
    assert verdict == Verdict(ERROR, f"{match_run.report} lists {circuits} circuits, klayout read 1")


@pytest.mark.slow
def test_long_format_report(tmp_path, swap_run):
    lvs = db.LayoutVsSchematic()
    lvs.read(str(swap_run.report))
    path = tmp_path / f"{CELL}.lvsdb"
    lvs.write(str(path))
    assert "\nxref(\n" in path.read_text()
    verdict = read_report(path, CELL)
    assert verdict == Verdict(MISMATCH, "Port mismatch 'G' vs. 'S'; Port mismatch 'S' vs. 'G'")


# klayout reads a long keyword in a short report as well
@pytest.mark.slow
@pytest.mark.parametrize("short, long", [
    ("  L(\n   M(E", "  log(\n   M(E"),
    ("M(E B('Port", "entry(E B('Port"),
    ("M(E B('Port", "M(E description('Port"),
    ("M(E B('Port", "M(error B('Port"),
])
def test_long_keyword_in_short_report(tmp_path, swap_run, short, long):
    text = swap_run.text()
    assert short in text
    verdict = read_report(write_report(tmp_path, text.replace(short, long)), CELL)
    assert verdict.state == MISMATCH
    assert "Port mismatch 'G' vs. 'S'" in verdict.detail


@pytest.mark.slow
@pytest.mark.parametrize("comment", [
    "Z(\n # X(inner INNER X)\n",
    "Z( # X(inner INNER X)\n",
    "Z(\n # (\n",
])
def test_comment_in_cross_reference(tmp_path, match_run, comment):
    text = match_run.text().replace("\nZ(\n", "\n" + comment, 1)
    assert comment in text
    assert read_report(write_report(tmp_path, text), CELL) == Verdict(MATCH)


# missing and broken reports

def test_missing_report(tmp_path):
    verdict = read_report(tmp_path / "tiny_nmos.lvsdb", CELL)
    assert verdict.state == ERROR
    assert "no report" in verdict.detail


def test_garbled_report():
    verdict = read_report(CASES / "garbled.lvsdb", CELL)
    assert verdict.state == ERROR
    assert "cannot read" in verdict.detail


@pytest.mark.slow
def test_truncated_report(tmp_path, match_run):
    text = match_run.text()
    assert read_report(write_report(tmp_path, text[: len(text) // 2]), CELL).state == ERROR


@pytest.mark.slow
def test_report_cut_inside_cross_reference(tmp_path, match_run):
    text = match_run.text()
    assert read_report(write_report(tmp_path, text[: text.index("Z(\n   N(")]), CELL).state == ERROR


@pytest.mark.slow
def test_report_without_cross_reference(tmp_path, match_run):
    text = match_run.text()
    verdict = read_report(write_report(tmp_path, text[: text.index("\nZ(\n")] + "\n"), CELL)
    assert verdict.state == ERROR
    assert "no cross-reference" in verdict.detail


@pytest.mark.parametrize("text", ["", "hello world\n", "#%lvsdb-klayout\n"])
def test_report_with_nothing_in_it(tmp_path, text):
    path = tmp_path / "tiny_nmos.lvsdb"
    path.write_text(text)
    assert read_report(path, CELL).state == ERROR


@pytest.mark.slow
def test_log_entry_of_unknown_severity(tmp_path, swap_run):
    text = swap_run.text().replace("M(E B('Port mismatch \\'G\\'", "M(Q B('Port mismatch \\'G\\'")
    assert "M(Q B(" in text
    verdict = read_report(write_report(tmp_path, text), CELL)
    assert verdict.state == ERROR
    assert "severity" in verdict.detail


@pytest.mark.slow
def test_log_entries_of_swapped_report(swap_run):
    circuits, entries = xref_log_entries(swap_run.text())
    assert circuits == 1
    assert entries == [
        LogEntry(CELL, "error", "Port mismatch 'G' vs. 'S'"),
        LogEntry(CELL, "error", "Port mismatch 'S' vs. 'G'"),
    ]


@pytest.mark.parametrize("text", ["Z(X(a b 1)", "Z(X(a b 1)))", "Z(X(a 'b 1))"])
def test_unbalanced_text(text):
    with pytest.raises(ReportError):
        parse_tree(text)


# judging circuit pairs and log entries

def pairs_of(*statuses):
    return [CircuitPair(name, name.upper(), status) for name, status in zip([CELL, "inner"], statuses)]


@pytest.mark.parametrize("statuses", [("Match", "NoMatch"), ("NoMatch", "Match")])
def test_one_bad_circuit_in_either_order(statuses):
    verdict = judge(CELL, pairs_of(*statuses), [])
    assert verdict.state == MISMATCH
    assert "NoMatch" in verdict.detail


@pytest.mark.parametrize("statuses", [("Match", "None"), ("None", "Mismatch")])
def test_circuit_not_compared(statuses):
    assert judge(CELL, pairs_of(*statuses), []).state == ERROR


def test_error_entry_under_matching_circuits():
    entries = [LogEntry(CELL, "warning", "ambiguous"), LogEntry(CELL, "error", "Port mismatch 'A' vs. 'B'")]
    verdict = judge(CELL, pairs_of("Match", "Match"), entries)
    assert verdict == Verdict(MISMATCH, "Port mismatch 'A' vs. 'B'")


def test_warnings_still_match():
    entries = [LogEntry(CELL, "warning", "ambiguous"), LogEntry(CELL, "info", "note")]
    assert judge(CELL, pairs_of("MatchWithWarning", "Match"), entries) == Verdict(MATCH, "with 2 warnings")


def test_no_pairs():
    assert judge(CELL, [], []).state == ERROR


@pytest.mark.parametrize("statuses", [("Match", "Skipped"), ("Skipped", "Match")])
def test_skipped_circuit(statuses):
    verdict = judge(CELL, pairs_of(*statuses), [])
    assert verdict.state == MISMATCH
    assert "Skipped" in verdict.detail


@pytest.mark.parametrize("count, detail", [
    (3, "net n0; net n1; net n2"),
    (4, "net n0; net n1; net n2; 1 more"),
    (5, "net n0; net n1; net n2; 2 more"),
])
def test_long_detail_is_cut(count, detail):
    entries = [LogEntry(CELL, "error", f"net n{index}") for index in range(count)]
    assert judge(CELL, pairs_of("Match"), entries) == Verdict(MISMATCH, detail)


# the deck's verdict line

def test_log_match(tmp_path):
    assert read_deck_log(write_log(tmp_path, OTHER_LINE, MATCH_LINE)) == Verdict(MATCH)


def test_log_mismatch(tmp_path):
    assert read_deck_log(write_log(tmp_path, OTHER_LINE, MISMATCH_LINE)).state == MISMATCH


@pytest.mark.parametrize("lines", [
    [OTHER_LINE],
    [],
    [MATCH_LINE, MISMATCH_LINE],
    [MISMATCH_LINE, MATCH_LINE],
    [MATCH_LINE, MATCH_LINE],
])
def test_log_without_one_verdict_line(tmp_path, lines):
    assert read_deck_log(write_log(tmp_path, *lines)).state == ERROR


def test_missing_log(tmp_path):
    assert read_deck_log(tmp_path / "tiny_nmos.log").state == ERROR


@pytest.mark.parametrize("report, log", [
    (Verdict(MATCH), Verdict(MISMATCH, "deck log")),
    (Verdict(MISMATCH, "net a"), Verdict(MATCH)),
    (Verdict(MATCH), Verdict(ERROR, "no deck log")),
    (Verdict(ERROR, "no report"), Verdict(MATCH)),
])
def test_report_and_log_must_agree(report, log):
    assert combine(report, log).state == ERROR


@pytest.mark.slow
@pytest.mark.parametrize("name, line, state", [
    ("match", MATCH_LINE, MATCH),
    ("wide", MISMATCH_LINE, MISMATCH),
    ("swap", MISMATCH_LINE, MISMATCH),
    ("match", MISMATCH_LINE, ERROR),
    ("swap", MATCH_LINE, ERROR),
])
def test_read_run(tmp_path, request, name, line, state):
    shutil.copy(request.getfixturevalue(f"{name}_run").report, tmp_path / f"{CELL}.lvsdb")
    write_log(tmp_path, OTHER_LINE, line)
    assert read_run(tmp_path, CELL, CELL).state == state


# running the deck

@pytest.fixture
def inputs(tmp_path):
    # the stand-in decks never open the GDS
    gds = tmp_path / "tiny_nmos.gds"
    gds.write_bytes(b"\0" * 16)
    return gds, CASES / "tiny_nmos.cdl"


def test_missing_gds(tmp_path):
    verdict = run_deck(tmp_path / "none.gds", CASES / "tiny_nmos.cdl", CELL, tmp_path / "run")
    assert verdict.state == ERROR
    assert "no GDS" in verdict.detail


def test_missing_netlist(tmp_path, inputs):
    verdict = run_deck(inputs[0], tmp_path / "none.cdl", CELL, tmp_path / "run")
    assert verdict.state == ERROR
    assert "no netlist" in verdict.detail


def test_missing_kit(tmp_path, inputs, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    verdict = run_deck(*inputs, CELL, tmp_path / "run")
    assert verdict == Verdict(ERROR, "PDK_ROOT is not set")


def test_missing_deck(tmp_path, inputs):
    verdict = run_deck(*inputs, CELL, tmp_path / "run", script=tmp_path / "run_lvs.py")
    assert verdict.state == ERROR
    assert "no LVS deck" in verdict.detail


def test_deck_exits_nonzero(tmp_path, inputs):
    verdict = run_deck(*inputs, CELL, tmp_path / "run", script=CASES / "failing_deck.py")
    assert verdict.state == ERROR
    assert "status 3" in verdict.detail


def test_deck_writes_no_report(tmp_path, inputs):
    verdict = run_deck(*inputs, CELL, tmp_path / "run", script=CASES / "silent_deck.py")
    assert verdict.state == ERROR
    assert "no report" in verdict.detail


@pytest.mark.slow
def test_stale_report_is_not_read(tmp_path, inputs, match_run):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    shutil.copy(match_run.report, run_dir / "tiny_nmos.lvsdb")
    write_log(run_dir, MATCH_LINE)
    assert read_run(run_dir, CELL, CELL) == Verdict(MATCH)

    verdict = run_deck(*inputs, CELL, run_dir, script=CASES / "silent_deck.py")
    assert verdict.state == ERROR
    assert not (run_dir / "tiny_nmos.lvsdb").exists()


def test_deck_time_out(tmp_path, inputs):
    verdict = run_deck(*inputs, CELL, tmp_path / "run", script=CASES / "stalled_deck.py", timeout=1)
    assert verdict.state == ERROR
    assert "time-out" in verdict.detail


def test_command_line_error(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "gumdrop_cells.kitlvs", "--gds", str(tmp_path / "none.gds"),
         "--netlist", str(CASES / "tiny_nmos.cdl"), "--cell", CELL, "--run-dir", str(tmp_path / "run")],
        cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("kit lvs tiny_nmos: ERROR (no GDS at ")

