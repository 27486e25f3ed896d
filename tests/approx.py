"""Relative comparisons for values far below one in their unit, such as capacitances in farads."""

import pytest


def near(expected, rel):
    # pytest.approx keeps abs=1e-12 beside rel, which alone lets any capacitance in farads through
    return pytest.approx(expected, rel=rel, abs=0)


def just_past(expected, rel):
    """Values a tenth beyond rel of expected, below and above; near(expected, rel) must refuse both."""
    return expected * (1 - 1.1 * rel), expected * (1 + 1.1 * rel)
