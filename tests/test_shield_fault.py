import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gumdrop_cells.kit import LAYERS

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tests" / "faults" / "remove_shield.py"
BUILT = ROOT / "build" / "gds" / "pair_cc_n.gds"


def counts(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("pair_cc_n")
    cell.flatten(-1, True)
    return {name: cell.shapes(layout.layer(*LAYERS[name])).size() for name in ("Metal2", "Via1")}


def remove(tmp_path, *arguments):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copy(BUILT, tmp_path / "build" / "gds")
    return subprocess.run([sys.executable, str(TOOL), "build/gds/pair_cc_n.gds", *arguments], cwd=tmp_path,
                          capture_output=True, text=True)


def test_one_shield_line_and_its_two_vias_go(tmp_path):
    before = counts(BUILT)
    result = remove(tmp_path, "pair_cc_n", "-3.4")
    assert result.returncode == 0, result.stderr
    after = counts(tmp_path / "build" / "gds" / "pair_cc_n.gds")
    assert after == {"Metal2": before["Metal2"] - 1, "Via1": before["Via1"] - 2}


@pytest.mark.parametrize("arguments, message", [
    (("pair_cc_n", "-1.8"), "0 shield lines at y = -1.8 um"),
    (("pair_cc_n", "-3.395"), "0 shield lines at y = -3.395 um"),
    (("pair_cc_n", "low"), "'low' is not a number"),
    (("nocell", "-3.4"), "no cell 'nocell'"),
    (("pair_cc_n",), "usage"),
])
def test_a_wrong_place_or_input_changes_nothing(tmp_path, arguments, message):
    result = remove(tmp_path, *arguments)
    assert result.returncode == 2
    assert message in result.stderr
    assert counts(tmp_path / "build" / "gds" / "pair_cc_n.gds") == counts(BUILT)
