import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "make"


def make(*arguments):
    return subprocess.run(["make", "-s", "--no-print-directory", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_pending_passes_on_an_empty_list():
    result = make("pending", f"PENDING={CASES / 'empty_pending'}")
    assert result.returncode == 0
    assert result.stdout.strip().endswith("holds no open item")


def test_pending_prints_each_row():
    result = make("pending", f"PENDING={CASES / 'one_row_pending'}")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "unbuilt:cell:x   not drawn yet"


def test_pending_fails_without_its_file(tmp_path):
    result = make("pending", f"PENDING={tmp_path / 'absent'}")
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_setup_installs_into_the_clone_own_environment():
    result = make("-n", "--always-make", "build/setup.stamp")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "python3 -m venv build/venv"
    installs = [line for line in lines if "pip install" in line]
    assert installs and all(line.startswith("build/venv/bin/python -m pip install") for line in installs)


@pytest.mark.parametrize("target", ["build", "test", "layout-check", "kit-lvs", "matched-cap"])
def test_project_commands_run_from_the_environment(target):
    result = make("-n", "--always-make", target)
    assert result.returncode == 0
    commands = [line for line in result.stdout.splitlines() if "python" in line and "venv" not in line]
    assert commands == []
