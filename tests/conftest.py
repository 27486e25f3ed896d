import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of design/library.toml, drawn once for the session."""
    out = tmp_path_factory.mktemp("built")
    subprocess.run([sys.executable, "-m", "gumdrop_cells.primitives", "--out", str(out)], cwd=ROOT, check=True)
    return out


def primitives_command(library, out):
    """The primitives command on a library table, writing into out."""
    return subprocess.run([sys.executable, "-m", "gumdrop_cells.primitives", "--library", str(library), "--out",
                           str(out)], cwd=ROOT, capture_output=True, text=True)
