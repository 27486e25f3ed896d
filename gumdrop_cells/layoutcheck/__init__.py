"""Layout check of the matched primitives: membership, centroids, dummies and rings."""

from gumdrop_cells.layoutcheck.check import check, run
from gumdrop_cells.layoutcheck.intent import LayoutCheckError, read_intent

__all__ = ["check", "run", "LayoutCheckError", "read_intent"]
