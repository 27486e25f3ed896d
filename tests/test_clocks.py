"""The clock measurement on drawn waveforms, and the clocks bench against a second simulation."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gumdrop_cells.sizing.runner import corners, deck, run
from gumdrop_cells.stage.clockcheck import clock_figures, order_faults
from gumdrop_cells.stage.clockcheck import main as clockcheck_main
from gumdrop_cells.stage.clocks import WaveformError, main, measure, read_waveform
from gumdrop_cells.stage.design import read_design
from gumdrop_cells.stage.schematic import clock_gen

from drawn import level, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clocks"
FAULTS = ROOT / "tests" / "faults"
DESIGN = ROOT / "design" / "residue_stage.toml"
FIGURES = ("clock_gap_ns", "p1e_advance_ns", "p1_duty", "p2_duty", "slowest_edge_ns")

PERIOD_NS = 20.0
RAMP_NS = 0.02
# edges in ns after the clk edge that starts each change of phase, at half the supply
AFTER_RISE = {"p2": 0.5, "p2b": 0.55, "p1e": 0.9, "p1eb": 0.95, "p1": 1.1, "p1b": 1.15}
AFTER_FALL = {"p1e": 0.5, "p1eb": 0.55, "p1": 0.7, "p1b": 0.75, "p2": 1.1, "p2b": 1.05}


def waveform(path, after_rise=None, after_fall=None, stuck=None, end_ns=86.0, step_ns=0.005, ramps=None):
    """wrdata text of four clock periods; stuck names a signal that keeps its level after 30 ns, and ramps
    gives a signal edges of its own length in ns"""
    ramps = ramps or {}
    after_rise = {**AFTER_RISE, **(after_rise or {})}
    after_fall = {**AFTER_FALL, **(after_fall or {})}
    rises = [1.0 + PERIOD_NS * index for index in range(5)]
    falls = [rise + PERIOD_NS / 2 for rise in rises]
    edges = {"clk": sorted(rises + falls)}
    for name in AFTER_RISE:
        # p1 and p1e are high in the sample phase, p2b too; the others start the first period high
        on_after_rise = name in ("p1", "p1e", "p2b")
        times = sorted([rise + after_rise[name] for rise in rises] + [fall + after_fall[name] for fall in falls])
        if stuck == name:
            times = [time for time in times if time < 30.0]
        edges[name] = times
        edges[name + "_start_high"] = not on_after_rise
    rows = []
    for index in range(int(end_ns / step_ns) + 1):
        time = index * step_ns
        values = [level(time, edges["clk"], False, RAMP_NS), 1.2]
        values += [level(time, edges[name], edges[name + "_start_high"], ramps.get(name, RAMP_NS))
                   for name in AFTER_RISE]
        rows.append([time * 1e-9, *values])
    return wrdata(Path(path), [f"v({name})" for name in ("clk", "vdd", *AFTER_RISE)], rows)


def figures(path):
    return measure(read_waveform(path), 20e-9)


# the measurement on drawn waveforms

def test_figures_of_a_drawn_waveform(tmp_path):
    result = figures(waveform(tmp_path / "clocks.txt"))
    # p1 to p2: p2b falls 1.05 ns after clk, p1b rises 0.75 ns after; p2 to p1 gives 0.35 ns
    assert result.clock_gap_ns == pytest.approx(0.30, abs=1e-3)
    assert result.p1e_advance_ns == pytest.approx(0.70 - 0.55, abs=1e-3)
    assert result.p1_duty == pytest.approx((10 - 1.1 + 0.7) / 20, abs=1e-4)
    assert result.p2_duty == pytest.approx((10 - 1.1 + 0.5) / 20, abs=1e-4)
    assert result.slowest_edge_ns == pytest.approx(0.6 * RAMP_NS, abs=1e-4)


@pytest.mark.parametrize("ramps", [{"p1eb": 0.2, "p2": 0.1}, {"p1eb": 0.1, "p2": 0.2}])
def test_the_slowest_edge_is_picked_from_unequal_edges_in_both_orders(tmp_path, ramps):
    result = figures(waveform(tmp_path / "clocks.txt", ramps=ramps))
    assert result.slowest_edge_ns == pytest.approx(0.6 * 0.2, abs=1e-3)


@pytest.mark.parametrize("after_rise, after_fall, gap", [
    # p2 to p1 is the shorter change, then p1 to p2
    ({"p1e": 0.7}, {}, 0.15),
    ({}, {"p2b": 0.85}, 0.10),
    # the complement lags its true phase, then the true phase lags its complement
    ({}, {"p1b": 0.95}, 0.10),
    ({}, {"p1": 0.95, "p1b": 0.7}, 0.10),
    ({"p2b": 0.75}, {}, 0.15),
    ({"p2": 0.75, "p2b": 0.5}, {}, 0.15),
])
def test_the_least_gap_is_picked_from_unequal_pairs_in_both_orders(tmp_path, after_rise, after_fall, gap):
    result = figures(waveform(tmp_path / "clocks.txt", after_rise, after_fall))
    assert result.clock_gap_ns == pytest.approx(gap, abs=1e-3)


def test_an_overlap_is_a_negative_gap(tmp_path):
    result = figures(waveform(tmp_path / "clocks.txt", after_fall={"p2": 0.6, "p2b": 0.65}))
    assert result.clock_gap_ns == pytest.approx(0.6 - 0.75, abs=1e-3)


def test_p1e_falling_after_p1_is_a_negative_advance(tmp_path):
    result = figures(waveform(tmp_path / "clocks.txt", after_fall={"p1e": 0.8, "p1eb": 0.85}))
    assert result.p1e_advance_ns == pytest.approx(0.70 - 0.85, abs=1e-3)


@pytest.mark.parametrize("stuck", ["p1", "p1eb", "p2b"])
def test_a_clock_that_stops_switching_fails(tmp_path, stuck):
    with pytest.raises(WaveformError, match=f"{stuck} does not (rise|fall)"):
        figures(waveform(tmp_path / "clocks.txt", stuck=stuck))


def test_a_waveform_shorter_than_two_clock_periods_fails(tmp_path):
    with pytest.raises(WaveformError, match="clk rises fewer than twice"):
        figures(waveform(tmp_path / "clocks.txt", end_ns=30.0))


@pytest.mark.parametrize("case, message", [
    ("not_a_number.txt", "line 3: not a number"),
    ("short_row.txt", "line 4: 8 fields where the header names 9"),
    ("no_p1eb.txt", "no column p1eb"),
    ("empty.txt", "empty"),
    ("time_backwards.txt", "time must rise"),
    ("nan.txt", "not a finite number"),
])
def test_a_garbled_waveform_fails_with_its_line(case, message):
    with pytest.raises(WaveformError, match=message):
        read_waveform(CASES / case)


def test_the_command_prints_no_figure_for_a_garbled_or_missing_file(tmp_path, capsys):
    assert main([str(CASES / "not_a_number.txt")]) == 1
    assert main([str(tmp_path / "none.txt")]) == 1
    output = capsys.readouterr()
    assert "clock_gap_ns" not in output.out
    assert "not a number" in output.err and "none.txt" in output.err


def test_the_command_reads_the_run_folder_and_prints_every_figure(tmp_path, monkeypatch):
    waveform(tmp_path / "clocks.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "gumdrop_cells.stage.clocks", "--from-ns", "20"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == set(FIGURES)
    assert float(printed["clock_gap_ns"]) == pytest.approx(0.30, abs=1e-3)


# the bench

def copied_cells(tmp_path, clock_text=None):
    folder = tmp_path / "copy" / "cells"
    shutil.copytree(ROOT / "cells", folder)
    if clock_text:
        (folder / "clock_gen.cdl").write_text(clock_text)
    return folder


@pytest.mark.slow
def test_a_planted_order_swap_prints_a_negative_advance_and_fails_the_order_check(tmp_path):
    folder = copied_cells(tmp_path)
    result = subprocess.run(["patch", "-p1", "-d", str(folder.parent), "-i",
                             str(FAULTS / "clock_p1e_after_p1.patch")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    clean = clock_figures(tmp_path / "clean")
    swapped = clock_figures(tmp_path / "swapped", cells_folder=folder)
    assert clean["p1e_advance_ns"] > 0.1 and order_faults(clean) == []
    assert swapped["p1e_advance_ns"] < -0.1
    assert order_faults(swapped)[0] == f"p1e falls after p1 (advance {swapped['p1e_advance_ns']:.3f} ns)"


@pytest.mark.parametrize("gap, advance, found", [
    (0.2, 0.0, ["p1e falls after p1 (advance 0.000 ns)"]),
    (0.2, 0.001, []),
    (0.0, 0.1, ["the phases overlap (gap 0.000 ns)"]),
    (-0.001, -0.001, ["p1e falls after p1 (advance -0.001 ns)", "the phases overlap (gap -0.001 ns)"]),
])
def test_the_order_check_just_past_and_just_inside_each_bound(gap, advance, found):
    assert order_faults({"clock_gap_ns": gap, "p1e_advance_ns": advance}) == found


def test_the_order_check_refuses_a_corner_that_the_specification_lacks(capsys):
    assert clockcheck_main(["--corner", "nocorner"]) == 2
    assert "nocorner" in capsys.readouterr().err


INVERTER_DELAY = """single inverter of the clock chain, driven and loaded by its own kind
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
Xshape in a vdd vss inverter
Xstage a y vdd vss inverter
Xload y z vdd vss inverter
Vss vss 0 0
.subckt inverter in out vdd vss
XMN out in vss vss sg13_lv_nmos w=@WN@u l=@L@u ng=1
XMP out in vdd vdd sg13_lv_pmos w=@WP@u l=@L@u ng=1
.ends
.control
tran 2p 12n
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
let inverter_delay_ps = 1e12 * (rise_delay + fall_delay) / 2
echo "inverter_delay_ps = $&inverter_delay_ps"
.endc
.end
"""


@pytest.mark.slow
def test_two_more_chain_stages_add_two_inverter_delays_to_the_gap(tmp_path):
    design = read_design(DESIGN)
    longer = DESIGN.read_text().replace(f"chain_pairs = {design.chain_pairs}\n",
                                        f"chain_pairs = {design.chain_pairs + 1}\n", 1)
    assert longer != DESIGN.read_text()
    (tmp_path / "longer.toml").write_text(longer)
    base = clock_figures(tmp_path / "base", cells_folder=copied_cells(tmp_path / "base", clock_gen(design)))
    longer_cells = copied_cells(tmp_path / "extended", clock_gen(read_design(tmp_path / "longer.toml")))
    extended = clock_figures(tmp_path / "extended", cells_folder=longer_cells)

    delay = design.clocks["delay"]
    text = INVERTER_DELAY.replace("@WN@", str(delay.wn * delay.fingers)).replace("@WP@", str(delay.wp * delay.fingers))
    text = text.replace("@L@", str(delay.l))
    inverter = run(deck(text, corners()["tt"], 27, ""), tmp_path / "inverter", want=("inverter_delay_ps",))
    added_ns = extended["clock_gap_ns"] - base["clock_gap_ns"]
    assert added_ns == pytest.approx(2 * inverter["inverter_delay_ps"] * 1e-3, rel=0.3)
