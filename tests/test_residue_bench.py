"""The residue bench at tt and 27 C, each figure against a hand calculation or a second simulation."""

import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gumdrop_cells.sizing.runner import bench_post, corners, deck, run, with_probes
from gumdrop_cells.stage.clocks import read_waveform
from gumdrop_cells.stage.residue import REQUIRED, cycles, pick

from test_ota_benches import _switch_node, cmim, probe

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CELLS = ("ota_fc", "booster_n", "booster_p", "ota_bias", "clock_gen", "cap_array", "cmfb_sc", "sw_input", "sw_dac",
         "sw_top", "sw_ca_reset", "sw_ca_connect", "sw_out_reset", "sw_cmfb", "residue_stage")
TEMP = 27

pytestmark = pytest.mark.slow


def cells(folder=ROOT / "cells"):
    return "".join((Path(folder) / f"{name}.cdl").read_text() for name in CELLS)


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def patched(folder, patch):
    """A copy of cells/ with one deliberate test bug applied"""
    shutil.copytree(ROOT / "cells", folder / "cells")
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / patch)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "cells"


def booster_instances():
    """(cell, instance, name) of each booster of ota_fc in the stage"""
    found = []
    for line in (ROOT / "cells" / "ota_fc.cdl").read_text().splitlines():
        fields = line.split()
        if line.startswith("X") and fields[-1] in ("booster_n", "booster_p"):
            found.append((fields[-1], f"xdut.xota.{fields[0].lower()}", f"ota_fc_{fields[0].lower()}"))
    return found


def supply_probes():
    """ids of every device of the OTA, its boosters and its bias with its source or drain on vdd"""
    probes = {}
    for cell, instance, name in (("ota_fc", "xdut.xota", "ota_fc"), ("ota_bias", "xdut.xbias", "ota_bias"),
                                 *booster_instances()):
        for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
            fields = line.split()
            if line.startswith("M") and "vdd" in (fields[1], fields[3]):
                probes[f"{name}_{fields[0].lower()}"] = f"@n.{instance}.x{fields[0].lower()}.n{fields[5]}[ids]"
    return probes


def with_line_after(text, anchor, addition):
    assert anchor in text, anchor
    return text.replace(anchor, anchor + addition, 1)


def loop_gain_through_1g():
    """loop_gain with its summing nodes taking their DC through 1 Gohm.

    At 27 C the open top-plate switch leaks little, so the summing nodes stay within a few mV of vcmi,
    and at 100 kHz that path carries under 2 % of Ca's current.
    """
    text = bench("loop_gain")
    for side in ("p", "n"):
        old = f"Rdc{side} dc{side} vin{side} 10meg"
        assert old in text, old
        text = text.replace(old, f"Rdc{side} dc{side} vin{side} 1g", 1)
    return text


def loop_gain():
    """loop_gain with its loop gain at 100 kHz and the capacitance that the pair puts on a summing node.
    The OTA's own pole lies near 1 MHz, so its gain there is its DC gain."""
    text = with_line_after(loop_gain_through_1g(), "  meas ac loop_unity_hz when vdb(loop) = 0 fall = 1\n",
                           "  meas ac loop_low_db find vdb(loop) at = 100e3\n")
    return with_probes(text, input_capacitance())


def input_capacitance():
    return {"cgg_in": probe("input", "cgg"), "cgsol_in": probe("input", "cgsol"), "cgdol_in": probe("input", "cgdol"),
            **_switch_node("xtopp", "a")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every simulation of this file, eight at a time"""
    base = tmp_path_factory.mktemp("residue")
    residue_post = bench_post("residue")
    operating_point = bench("residue").replace("\n.control\nrun\n", "\n.control\nop\n", 1)
    jobs = {
        "nominal": (bench("residue"), cells(), residue_post),
        "added": (bench("residue"), cells(patched(base / "added", "cs_unit_added.patch")), residue_post),
        "removed": (bench("residue"), cells(patched(base / "removed", "cs_unit_removed.patch")), residue_post),
        "skewed": (bench("residue"), cells(patched(base / "skewed", "ota_input_skewed.patch")), residue_post),
        "offset_skewed": (bench("offset"), cells(base / "skewed" / "cells"), None),
        "loop_gain": (loop_gain(), cells(), None),
        "ota_ac": (bench("ota_ac"), cells(), None),
        "operating_point": (with_probes(operating_point, supply_probes()), cells(), None),
        "clocks": (with_line_after(bench("clocks"), "tran 5p 86n\n",
                                   "meas tran clock_supply avg i(vdd) from=41n to=81n\n"
                                   'echo "clock_supply = $&clock_supply"\n'), cells(), None),
    }

    def simulate(name):
        text, cell_text, post = jobs[name]
        return name, run(deck(text, corners()["tt"], TEMP, cell_text), base / name, timeout=1800, post=post)

    with ThreadPoolExecutor(max_workers=8) as pool:
        values = dict(pool.map(simulate, jobs))
    values["folder"] = base
    return values


def waveform_cycles(runs):
    return pick(cycles(read_waveform(runs["folder"] / "nominal" / "residue.txt", REQUIRED)))


def feedback_factor(runs):
    """beta of the amplify-phase loop: its loop gain at 100 kHz over the OTA's DC gain"""
    return 10 ** ((runs["loop_gain"]["loop_low_db"] - runs["ota_ac"]["dc_gain_db"]) / 20)


def test_the_residue_rows_are_printed_with_a_gain_near_4(runs):
    figures = runs["nominal"]
    for name in ("settling_error_pct", "gain_error_pct", "supply_current_ma", "output_cm_error_mv", "clock_gap_ns",
                 "stage_gain", "stage_offset_mv"):
        assert name in figures
    assert 3.6 < figures["stage_gain"] < 4.1


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the boosted OTA the error at 8 ns (0.049 % at tt and 27 C with two of ten sink units on "
    "cmfb) is a slow tail of the boosters and the common-mode loop, three times what the main loop's two poles "
    "leave from the error at 6 ns"))
def test_settling_against_the_decay_of_the_loop_gain_crossover(runs):
    # two poles at the crossover and phase margin of loop_gain: the closed loop decays at p2 / 2 once complex.
    # At 73 deg that is 1.5 times the crossover, and a single pole at the crossover alone would
    # overstate the error at 8 ns by more than two.
    unity = 2 * math.pi * runs["loop_gain"]["loop_unity_hz"]
    second = unity / math.tan(math.radians(90 - runs["loop_gain"]["phase_margin_deg"]))
    decay = second / 2 if second < 4 * unity else (second - math.sqrt(second ** 2 - 4 * unity * second)) / 2

    # the error 6 ns after p2 rises, past the slewing, carried on to 8 ns
    _, positive, _, long = waveform_cycles(runs)
    columns = read_waveform(runs["folder"] / "nominal" / "residue.txt", REQUIRED)
    time = columns["time"]
    residue = [p - n for p, n in zip(columns["voutp"], columns["voutn"])]
    index = min(range(len(time)), key=lambda i: abs(time[i] - positive.start - 6e-9))
    early_pct = 100 * abs(residue[index] - long.residue) / abs(long.residue)
    estimate = early_pct * math.exp(-decay * (positive.start + 8e-9 - time[index]))
    assert runs["nominal"]["settling_error_pct"] == pytest.approx(estimate, rel=0.35)


def test_gain_error_against_the_loop_gain_at_low_frequency(runs):
    # the long phase has settled, so its slope from zero residue misses 4 by 1 / (A beta)
    zero, _, _, long = waveform_cycles(runs)
    static_pct = 100 * abs((long.residue - zero.residue) / (long.vin - zero.vin) / 4 - 1)
    loop = 10 ** (runs["loop_gain"]["loop_low_db"] / 20)
    assert 0.05 < feedback_factor(runs) < 0.2
    assert static_pct == pytest.approx(100 / loop, rel=0.35)
    # at the end of p2 the settling left adds to the static part
    assert runs["nominal"]["gain_error_pct"] >= static_pct


def test_supply_current_against_the_branches_and_the_clock_generator(runs):
    branches = sum(abs(value) for name, value in runs["operating_point"].items() if name.startswith("ota_"))
    clocks = abs(runs["clocks"]["clock_supply"])
    hand_ma = 1e3 * (branches + clocks) + 0.020
    assert runs["nominal"]["supply_current_ma"] == pytest.approx(hand_ma, rel=0.05)


def test_stage_offset_of_a_planted_skew_against_the_offset_bench_through_the_feedback_factor(runs):
    # the OTA holds its offset across its inputs, so its fold nodes stay where they are and the pair's
    # gate-drain capacitance is not multiplied: the offset sees the pair's own capacitance only
    cs, ca = 8 * cmim(5.75), 2 * cmim(5.75)
    cin = sum(abs(runs["loop_gain"][name]) for name in input_capacitance())
    beta = ca / (ca + cs + cin)
    # the stage's own offset (charge injection) is taken off, then the OTA's offset reaches the residue
    # through 1 / beta with its sign turned, because the summing node of Csp is the OTA's inverting input
    planted = runs["skewed"]["stage_offset_mv"] - runs["nominal"]["stage_offset_mv"]
    expected = -runs["offset_skewed"]["offset_mv"] / (4 * beta)
    assert planted == pytest.approx(expected, rel=0.2)


@pytest.mark.parametrize("name, units", [("added", 9), ("removed", 7)])
def test_a_planted_gain_error_of_either_sign(runs, name, units):
    # one side's gain becomes units / 2, the other stays 8 / 2, and the stage prints their mean
    ratio = (units / 2 + 8 / 2) / 2
    measured = runs[name]["stage_gain"] / runs["nominal"]["stage_gain"] * 4
    assert abs(measured / ratio - 1) < 0.015
