import os
import subprocess
import sys
from pathlib import Path

import pytest

import gumdrop_cells.primitives.__main__ as primitives_main
from gumdrop_cells.kit import KitError, check_kit
from gumdrop_cells.primitives.cells import common_centroid
from gumdrop_cells.primitives.draw import Canvas, mos_params
from gumdrop_cells.primitives.params import ParameterError, cell_parameters, length_um, read_library
from conftest import primitives_command

main = primitives_main.main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "primitives"


def pair(**changes):
    entry = {"generator": "pair", "device": "nmos", "w": 2.0, "l": 0.5, "fingers": 4}
    entry.update(changes)
    return entry


# parameter limits

def test_width_at_the_kit_least_passes_and_just_below_fails():
    assert cell_parameters("x", pair(w=0.15))["w"] == pytest.approx(0.15)
    with pytest.raises(ParameterError, match="below the kit's least"):
        cell_parameters("x", pair(w=0.145))


def test_length_at_the_kit_least_passes_and_just_below_fails():
    assert cell_parameters("x", pair(l=0.13))["l"] == pytest.approx(0.13)
    with pytest.raises(ParameterError, match="below the kit's least"):
        cell_parameters("x", pair(l=0.125))


def test_lengths_off_the_grid_fail():
    with pytest.raises(ParameterError, match="grid"):
        length_um(2.003, "w", 0.15)


def test_lengths_as_strings_with_unit():
    assert length_um("2u", "w", 0.15) == pytest.approx(2.0)
    assert length_um("0.5", "l", 0.13) == pytest.approx(0.5)


@pytest.mark.parametrize("value", ["wide", "-2u", "", None, True, float("nan"), -2.0])
def test_widths_that_are_no_length_fail(value):
    with pytest.raises(ParameterError):
        cell_parameters("x", pair(w=value))


@pytest.mark.parametrize("fingers", [2, 3, 6])
def test_pair_finger_counts_off_the_abba_baab_step_fail(fingers):
    with pytest.raises(ParameterError, match="multiple of 4"):
        cell_parameters("x", pair(fingers=fingers))


@pytest.mark.parametrize("fingers", [0, -4, None, 4.0, True])
def test_pair_finger_counts_that_are_no_count_fail(fingers):
    with pytest.raises(ParameterError, match="whole number"):
        cell_parameters("x", pair(fingers=fingers))


def test_pair_finger_counts_on_the_step_pass():
    assert cell_parameters("x", pair(fingers=4))["fingers"] == 4
    assert cell_parameters("x", pair(fingers=8))["fingers"] == 8


def test_unknown_device_generator_and_key_fail():
    with pytest.raises(ParameterError, match="device 'nfet' is unknown"):
        cell_parameters("x", pair(device="nfet"))
    with pytest.raises(ParameterError, match="generator"):
        cell_parameters("x", pair(generator="spiral"))
    with pytest.raises(ParameterError, match="unknown keys"):
        cell_parameters("x", pair(colour="red"))


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")


def test_library_table_errors():
    with pytest.raises(ParameterError, match="no such file"):
        read_library(CASES / "absent.toml")
    with pytest.raises(ParameterError, match="not valid TOML"):
        read_library(CASES / "garbled.toml")
    with pytest.raises(ParameterError, match="no cell"):
        read_library(ROOT / "design" / "library.toml", ["pair_cc_x"])


def test_the_committed_library_table_reads():
    names = [entry["name"] for entry in read_library(ROOT / "design" / "library.toml")]
    assert names == ["pair_cc_n", "pair_cc_p", "ring_ptap", "ring_ntap", "mirror_cascode_n", "mirror_cascode_p",
                     "primitives_abutted", "cap_array", "cap_cmfb"]


# abutted rows

LIBRARY = {"one": {"generator": "ringed_device", "device": "nmos", "w": 2.0, "l": 0.5},
           "two": {"generator": "ringed_device", "device": "pmos", "w": 2.0, "l": 0.5}}


def abutted(row, **changes):
    entry = {"generator": "abutted", "row": row}
    entry.update(changes)
    return entry


def test_abutted_row_reads_its_parts():
    checked = cell_parameters("r", abutted([{"cell": "one"}, {"cell": "two", "mirror": True}]), LIBRARY)
    assert checked["row"] == [("one", False), ("two", True)]
    assert sorted(checked["parts"]) == ["one", "two"]
    assert checked["parts"]["two"]["device"] == "pmos"


@pytest.mark.parametrize("row, message", [
    ([{"cell": "one"}], "at least two"),
    ("one two", "at least two"),
    ([{"cell": "one"}, {"cell": "spiral"}], "no primitive"),
    ([{"cell": "one"}, {"cell": "r"}], "no primitive"),
    ([{"cell": "one"}, {"cell": "two", "mirror": "yes"}], "true or false"),
    ([{"cell": "one"}, {"cell": "two", "flip": True}], "table of cell"),
    ([{"cell": "one"}, "two"], "table of cell"),
])
def test_abutted_rows_that_fail(row, message):
    library = dict(LIBRARY, r=abutted([{"cell": "one"}, {"cell": "two"}]))
    with pytest.raises(ParameterError, match=message):
        cell_parameters("r", abutted(row), library)


def test_abutted_row_with_unknown_key_fails():
    with pytest.raises(ParameterError, match="unknown keys"):
        cell_parameters("r", abutted([{"cell": "one"}, {"cell": "two"}], pitch=3), LIBRARY)


# finger order

@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_common_centroid_order_has_equal_position_sums(fingers):
    slots = common_centroid(fingers)
    assert slots.count("a") == slots.count("b") == fingers
    positions = {name: [index for index, slot in enumerate(slots) if slot == name] for name in "ab"}
    assert sum(positions["a"]) == sum(positions["b"])


def test_common_centroid_of_two_fingers_is_abba():
    assert common_centroid(2) == ["a", "b", "b", "a"]
    assert common_centroid(4) == ["a", "b", "b", "a", "b", "a", "a", "b"]


# the command writes nothing when a parameter is wrong

@pytest.mark.parametrize("case", ["negative_w", "text_w", "odd_fingers", "two_fingers", "unknown_device", "nokit",
                                  "garbled", "abutted_unknown_part"])
def test_command_rejects_bad_tables_and_writes_nothing(case, tmp_path):
    out = tmp_path / "out"
    result = primitives_command(CASES / f"{case}.toml", out)
    assert result.returncode == 2
    assert result.stderr.startswith("error: ")
    assert not out.exists()


# the command fails, and writes nothing, when klayout does not deliver

@pytest.fixture
def stand_in(monkeypatch):
    def use(name):
        monkeypatch.setenv("PATH", f"{CASES / name}{os.pathsep}{os.environ['PATH']}")
    return use


@pytest.mark.parametrize("name, message", [
    ("klayout_fails", "klayout exited 3"),
    ("klayout_silent", "missing ring_ptap.gds ring_ptap.cdl ring_ptap.intent.toml"),
])
def test_command_fails_when_klayout_does_not_deliver(stand_in, tmp_path, capsys, name, message):
    stand_in(name)
    out = tmp_path / "out"
    assert main(["--out", str(out), "ring_ptap"]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_each_klayout_run_has_a_temporary_folder_of_its_own(stand_in, tmp_path, capfd):
    # the kit's PCell library keeps fixed file names there, so two runs must not share one
    stand_in("klayout_tells_tmpdir")
    folders = []
    for _ in range(2):
        assert main(["--out", str(tmp_path / "out"), "ring_ptap"]) == 1
        (line,) = [line for line in capfd.readouterr().err.splitlines() if line.startswith("TMPDIR=")]
        folders.append(line.removeprefix("TMPDIR="))
    assert all(Path(folder).name.startswith("primitives-") for folder in folders)
    assert folders[0] != folders[1]


def test_command_fails_when_klayout_stalls(stand_in, tmp_path, capsys, monkeypatch):
    stand_in("klayout_stalls")
    monkeypatch.setattr(primitives_main, "TIMEOUT_S", 0.5)
    out = tmp_path / "out"
    assert main(["--out", str(out), "ring_ptap"]) == 1
    assert "did not finish" in capsys.readouterr().err
    assert not out.exists()


# a missing SG13_dev library names the remedy of each place

def test_pcell_outside_klayout_names_the_klayout_command():
    with pytest.raises(RuntimeError) as error:
        Canvas("probe").pcell("nmos", mos_params("nmos", 1.0, 0.5))
    assert "klayout -zz -r" in str(error.value)
    assert "KLAYOUT_PATH" not in str(error.value)


def test_pcell_inside_klayout_without_the_kit_names_klayout_path(tmp_path):
    script = tmp_path / "probe.py"
    script.write_text("import sys\n"
                      "sys.path.insert(0, root)\n"
                      "from gumdrop_cells.primitives.draw import Canvas, mos_params\n"
                      "try:\n"
                      "    Canvas('probe').pcell('nmos', mos_params('nmos', 1.0, 0.5))\n"
                      "except RuntimeError as error:\n"
                      "    print(f'message: {error}')\n")
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = subprocess.run(["klayout", "-zz", "-rd", f"root={ROOT}", "-r", str(script)], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "message: " in result.stdout, result.stdout + result.stderr
    assert "KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout" in result.stdout
    assert "klayout -zz -r" not in result.stdout
