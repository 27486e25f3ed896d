import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gumdrop_cells.kit import klayout_path
from gumdrop_cells.kitlvs import ERROR, MATCH, MISMATCH, Verdict, judge, read_deck_log, read_report, read_run, run_deck
from gumdrop_cells.kitlvs.report import CircuitPair, LogEntry, ReportError, combine, parse_tree, xref_log_entries

REPO = Path(__file__).resolve().parents[1]
FIXTURES = REPO / "tests" / "fixtures" / "kitlvs"
CASES = REPO / "tests" / "cases" / "kitlvs"
CELL = "tiny_nmos"

MATCH_LINE = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : INFO : Congratulations! Netlists match."
MISMATCH_LINE = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : ERROR : Netlists don't match"
OTHER_LINE = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : Starting SG13G2 LVS Comparison"


def write_log(folder, *lines, stem=CELL):
    path = folder / f"{stem}.log"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def report_text(name):
    return (FIXTURES / f"{CELL}_{name}.lvsdb").read_text()


# reports of real deck runs

def test_match_report():
    verdict = read_report(FIXTURES / "tiny_nmos_match.lvsdb", CELL)
    assert verdict == Verdict(MATCH)
    assert verdict.line(CELL) == "kit lvs tiny_nmos: MATCH"


def test_wrong_width_report():
    verdict = read_report(FIXTURES / "tiny_nmos_wide.lvsdb", CELL)
    assert verdict.state == MISMATCH
    assert "NoMatch" in verdict.detail
    assert verdict.line(CELL).startswith("kit lvs tiny_nmos: MISMATCH (")


def test_swapped_nets_report_fails_on_port_entries():
    # the circuit status alone would pass this one
    lvs = db.LayoutVsSchematic()
    lvs.read(str(FIXTURES / "tiny_nmos_swap.lvsdb"))
    assert [str(pair.status()) for pair in lvs.xref().each_circuit_pair()] == ["Match"]

    verdict = read_report(FIXTURES / "tiny_nmos_swap.lvsdb", CELL)
    assert verdict.state == MISMATCH
    assert "Port mismatch 'G' vs. 'S'" in verdict.detail


def test_report_of_another_cell():
    verdict = read_report(FIXTURES / "tiny_nmos_match.lvsdb", "tiny_pmos")
    assert verdict.state == ERROR
    assert "tiny_pmos is not in the report" in verdict.detail


# missing and broken reports

def test_missing_report(tmp_path):
    verdict = read_report(tmp_path / "tiny_nmos.lvsdb", CELL)
    assert verdict.state == ERROR
    assert "no report" in verdict.detail


def test_garbled_report():
    verdict = read_report(CASES / "garbled.lvsdb", CELL)
    assert verdict.state == ERROR
    assert "cannot read" in verdict.detail


def test_truncated_report(tmp_path):
    text = report_text("match")
    path = tmp_path / "tiny_nmos.lvsdb"
    path.write_text(text[: len(text) // 2])
    assert read_report(path, CELL).state == ERROR


def test_report_cut_inside_cross_reference(tmp_path):
    text = report_text("match")
    path = tmp_path / "tiny_nmos.lvsdb"
    path.write_text(text[: text.index("Z(\n   N(")])
    assert read_report(path, CELL).state == ERROR


def test_report_without_cross_reference(tmp_path):
    text = report_text("match")
    path = tmp_path / "tiny_nmos.lvsdb"
    path.write_text(text[: text.index("\nZ(\n")] + "\n")
    verdict = read_report(path, CELL)
    assert verdict.state == ERROR
    assert "no cross-reference" in verdict.detail


@pytest.mark.parametrize("text", ["", "hello world\n", "#%lvsdb-klayout\n"])
def test_report_with_nothing_in_it(tmp_path, text):
    path = tmp_path / "tiny_nmos.lvsdb"
    path.write_text(text)
    assert read_report(path, CELL).state == ERROR


def test_log_entry_of_unknown_severity(tmp_path):
    text = report_text("swap").replace("M(E B('Port mismatch \\'G\\'", "M(Q B('Port mismatch \\'G\\'")
    assert "M(Q B(" in text
    path = tmp_path / "tiny_nmos.lvsdb"
    path.write_text(text)
    verdict = read_report(path, CELL)
    assert verdict.state == ERROR
    assert "severity" in verdict.detail


def test_log_entries_of_swapped_report():
    circuits, entries = xref_log_entries(report_text("swap"))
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


def test_long_detail_is_cut():
    entries = [LogEntry(CELL, "error", f"net n{index}") for index in range(5)]
    verdict = judge(CELL, pairs_of("Match"), entries)
    assert verdict.detail == "net n0; net n1; net n2; 2 more"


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


@pytest.mark.parametrize("name, line, state", [
    ("match", MATCH_LINE, MATCH),
    ("wide", MISMATCH_LINE, MISMATCH),
    ("swap", MISMATCH_LINE, MISMATCH),
    ("match", MISMATCH_LINE, ERROR),
    ("swap", MATCH_LINE, ERROR),
])
def test_read_run(tmp_path, name, line, state):
    shutil.copy(FIXTURES / f"{CELL}_{name}.lvsdb", tmp_path / f"{CELL}.lvsdb")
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


def test_stale_report_is_not_read(tmp_path, inputs):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    shutil.copy(FIXTURES / "tiny_nmos_match.lvsdb", run_dir / "tiny_nmos.lvsdb")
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


# the real deck on the tiny layout (about 5 s a run)

@pytest.mark.slow
def test_kit_deck_on_tiny_nmos(tmp_path):
    gds = tmp_path / "tiny_nmos.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    subprocess.run(
        ["klayout", "-zz", "-rd", f"out={gds}", "-r", str(CASES / "draw_tiny_nmos.py")],
        env=environment, check=True, capture_output=True)

    result = subprocess.run(
        [sys.executable, "-m", "gumdrop_cells.kitlvs", "--gds", str(gds),
         "--netlist", str(CASES / "tiny_nmos.cdl"), "--cell", CELL, "--run-dir", str(tmp_path / "match")],
        cwd=REPO, capture_output=True, text=True)
    assert result.stdout == "kit lvs tiny_nmos: MATCH\n", result.stdout + result.stderr
    assert result.returncode == 0

    verdict = run_deck(gds, CASES / "tiny_nmos_swap.cdl", CELL, tmp_path / "swap")
    assert verdict.state == MISMATCH
    assert "Port mismatch" in verdict.detail
