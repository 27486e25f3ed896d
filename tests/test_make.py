import os
import shutil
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
    result = make("-n", "--always-make", "build/setup.stamp", "PYTHON311=python3.11")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line for line in lines if " venv " in line] == ["python3.11 -m venv --clear build/venv"]
    installs = [line for line in lines if "pip install" in line]
    assert installs and all(line.startswith("build/venv/bin/python -m pip install") for line in installs)


@pytest.mark.parametrize("target", ["build", "test", "layout-check", "kit-lvs", "matched-cap"])
def test_project_commands_run_from_the_environment(target):
    result = make("-n", "--always-make", "-o", "build/setup.stamp", target)
    assert result.returncode == 0
    commands = [line for line in result.stdout.splitlines() if "python" in line and "venv" not in line]
    assert commands == []


# setup in a copy of the Makefile, with stand-in interpreters that log their calls and install nothing
@pytest.fixture
def setup_copy(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    shutil.copy(ROOT / "pyproject.toml", project)
    shutil.copy(ROOT / "Makefile", project)
    interpreters = tmp_path / "interpreters"
    interpreters.mkdir()
    for name in ("python3", "python3.11", "python3.13"):
        shutil.copy(CASES / "fake_python", interpreters / name)
    return project, interpreters


def setup(project, interpreters, python311, version="3.11"):
    log = project / "calls.log"
    log.write_text("")
    environment = {"PATH": f"{interpreters}:/usr/bin:/bin", "FAKE_VERSION": version, "FAKE_LOG": str(log),
                   "HOME": str(project)}
    # the system's python3 is not 3.11 here, as on this machine
    if python311 is None:
        environment["FAKE_VERSION"] = "3.13"
    arguments = ["make", "-s", "--no-print-directory", "setup"]
    if python311 is not None:
        arguments.append(f"PYTHON311={python311}")
    result = subprocess.run(arguments, cwd=project, env=environment, capture_output=True, text=True)
    return result, log.read_text().splitlines()


def made_venv(project, made_by):
    venv = project / "build" / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "pyvenv.cfg").write_text(f"home = {Path(made_by).parent}\nexecutable = {made_by}\n")
    stamp = project / "build" / "setup.stamp"
    stamp.touch()
    later = (project / "pyproject.toml").stat().st_mtime + 10
    os.utime(stamp, (later, later))


def test_setup_names_the_interpreter_it_wants_when_it_is_missing(setup_copy):
    project, interpreters = setup_copy
    result, calls = setup(project, interpreters, project / "absent" / "python3.11")
    assert result.returncode != 0
    assert "absent/python3.11 not found; install Python 3.11" in result.stderr
    assert not (project / "build").exists()


def test_setup_refuses_an_interpreter_of_another_version(setup_copy):
    project, interpreters = setup_copy
    result, calls = setup(project, interpreters, interpreters / "python3.13", version="3.13")
    assert result.returncode != 0
    assert "python3.13 is Python 3.13, and the project needs 3.11" in result.stderr
    assert not (project / "build").exists()


def test_setup_remakes_a_venv_of_another_interpreter(setup_copy):
    project, interpreters = setup_copy
    made_venv(project, "/usr/bin/python3.13")
    result, calls = setup(project, interpreters, interpreters / "python3.11")
    assert result.returncode == 0, result.stderr
    assert f"{interpreters / 'python3.11'} -m venv --clear build/venv" in calls
    assert f"executable = {interpreters / 'python3.11'}" in (project / "build/venv/pyvenv.cfg").read_text()


def test_setup_reuses_a_venv_of_its_own_interpreter(setup_copy):
    project, interpreters = setup_copy
    made_venv(project, interpreters / "python3.11")
    result, calls = setup(project, interpreters, interpreters / "python3.11")
    assert result.returncode == 0, result.stderr
    assert not [call for call in calls if " -m venv " in call or " -m pip " in call]


def test_setup_takes_python311_from_the_path_by_default(setup_copy):
    project, interpreters = setup_copy
    result, calls = setup(project, interpreters, None)
    assert result.returncode != 0
    assert "python3.11 is Python 3.13, and the project needs 3.11" in result.stderr
