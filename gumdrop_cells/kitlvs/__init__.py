"""Kit LVS of the primitives: the kit's KLayout deck in deep mode and its verdict."""

from gumdrop_cells.kitlvs.deck import DECK_TIMEOUT_S, run_deck
from gumdrop_cells.kitlvs.report import (
    ERROR,
    MATCH,
    MISMATCH,
    Verdict,
    judge,
    read_deck_log,
    read_report,
    read_run,
)

__all__ = [
    "DECK_TIMEOUT_S",
    "ERROR",
    "MATCH",
    "MISMATCH",
    "Verdict",
    "judge",
    "read_deck_log",
    "read_report",
    "read_run",
    "run_deck",
]
