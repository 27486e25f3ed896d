import argparse
import subprocess
import sys

import pytest

import gumdrop_cells.primitives.__main__ as primitives_main
import gumdrop_cells.stage.__main__ as stage_main
from gumdrop_cells.primitives.params import GENERATORS, read_library
from gumdrop_cells.stage.schematic import CELLS
from conftest import ROOT


def help_text(module):
    result = subprocess.run([sys.executable, "-m", module, "--help"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def words(text):
    """Help text with argparse's line breaks undone"""
    return " ".join(text.split())


def options(parser):
    return [action for action in parser._actions
            if action.option_strings and not isinstance(action, argparse._HelpAction)]


# every cell

def test_primitives_help_names_every_cell_of_the_library_and_every_generator():
    text = help_text("gumdrop_cells.primitives")
    for entry in read_library(ROOT / "design" / "library.toml"):
        assert f"  {entry['name']} " in text, entry["name"]
    listed = [line for line in text.splitlines() if line.startswith("generators: ")]
    assert len(listed) == 1
    assert listed[0].removeprefix("generators: ").split(", ") == list(GENERATORS)


def test_stage_help_names_every_stage_cell():
    names = set(words(help_text("gumdrop_cells.stage").split("stage cells:")[-1]).replace(",", " ").split())
    assert set(CELLS) <= names, sorted(set(CELLS) - names)


# every option's default

@pytest.mark.parametrize("command", [primitives_main, stage_main], ids=["primitives", "stage"])
def test_help_gives_every_option_default(command):
    parser = command.build_parser()
    text = words(help_text(command.__spec__.parent))
    assert options(parser)
    for action in options(parser):
        assert action.help.split("(default")[0].strip(), action.dest
        assert f"{action.option_strings[-1]} {action.metavar}" in text, action.dest
        assert f"(default: {action.default})" in text, action.dest
    assert "(default: every" in text
