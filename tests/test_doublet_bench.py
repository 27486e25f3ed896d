"""The residue bench's doublet figures at tt and 27 C, against a doublet planted behind the stage's outputs."""

import math
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gumdrop_cells.sizing.runner import bench_post, corners, deck, run
from gumdrop_cells.stage.clocks import crossings, read_waveform
from gumdrop_cells.stage.foldcurrent import stage_cells
from gumdrop_cells.stage.residue import REQUIRED, at, cycles, pick

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
TEMP = 27

# the doublet of residue_doublet.patch: a differential step that decays, timed from clk's falling edge
PLANTED_V = 4e-3
DECAY_S = 3e-9
AFTER_FALL_S = 15e-9
# clk falls in 50 ps, so it crosses vdd/2 25 ps after the deck's edge
HALF_FALL_S = 25e-12

pytestmark = pytest.mark.slow


def patched_bench(folder):
    """benches/residue.sp of a copy of benches/ with the planted doublet"""
    shutil.copytree(ROOT / "benches", folder / "benches")
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / "residue_doublet.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "benches" / "residue.sp").read_text()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("doublet")
    jobs = {"clean": (ROOT / "benches" / "residue.sp").read_text(), "planted": patched_bench(base / "patched")}
    cells = stage_cells()
    post = bench_post("residue")

    def simulate(name):
        return name, run(deck(jobs[name], corners()["tt"], TEMP, cells), base / name, timeout=1800, post=post)

    with ThreadPoolExecutor(max_workers=2) as pool:
        values = dict(pool.map(simulate, jobs))
    values["folder"] = base
    return values


def long_phase(runs, name):
    """(time, differential residue, long cycle, clk's last fall before it) of one run's waveform"""
    columns = read_waveform(runs["folder"] / name / "residue.txt", REQUIRED)
    time = columns["time"]
    long = pick(cycles(columns))[-1]
    vdd = statistics.fmean(columns["vdd"])
    fall = max(edge for edge in crossings(time, columns["clk"], vdd / 2, False) if edge < long.start)
    residue = [p - n for p, n in zip(columns["voutp"], columns["voutn"])]
    return time, residue, long, fall


def test_the_planted_doublet_is_read_at_its_size_and_time(runs):
    time, residue, long, fall = long_phase(runs, "planted")
    planted = fall - HALF_FALL_S + AFTER_FALL_S
    assert 12e-9 < planted - long.start < 20e-9

    # the stage's own departure at that instant, from the clean run, plus the step less what is left at the end
    clean_time, clean_residue, clean_long, _ = long_phase(runs, "clean")
    own = at(clean_time, clean_residue, planted) - clean_long.residue
    left = PLANTED_V * math.exp(-(long.end - planted) / DECAY_S)
    expected_pct = 100 * abs(own + PLANTED_V - left) / abs(long.residue)

    figures = runs["planted"]
    assert figures["doublet_at_ns"] == pytest.approx((planted - long.start) * 1e9, abs=0.05)
    assert figures["doublet_pct"] == pytest.approx(expected_pct, rel=0.02)
    assert runs["clean"]["doublet_pct"] < 0.25 * figures["doublet_pct"]


def test_the_planted_doublet_leaves_the_stage_alone(runs):
    clean, planted = runs["clean"], runs["planted"]
    for name in ("gain_error_pct", "stage_gain", "stage_offset_mv", "supply_current_ma", "output_cm_error_mv"):
        assert planted[name] == pytest.approx(clean[name], rel=1e-3, abs=1e-3), name
    # the table before 12 ns moves only by the step left at the end, 27 uV of 0.4 V
    for after in (4, 5, 6, 7, 8):
        name = f"residue_{after}ns_pct"
        assert planted[name] == pytest.approx(clean[name], abs=0.02), name
