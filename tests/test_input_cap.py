"""loop_gain's input capacitance and feedback factor at tt and 27 C, against a step of the same closed loop"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from gumdrop_cells.sizing.runner import corners, deck, run, with_probes
from test_ota_benches import _switch_node, cmim, probe
from test_residue_bench import TEMP, bench, cells, loop_gain_through_1g

pytestmark = pytest.mark.slow

# a differential step at the DAC levels, so the residue is 10 mV, read 20 ns after the step
STEP_V = 2.5e-3
STEP_NS, READ_NS = 5, 25
DESIGN_GAIN = 4


def small_step():
    """loop_gain as a transient of its closed loop.

    The DC paths take 1 Gohm. Beside Ca they take the output down with a time constant near 100 us,
    0.02 % in 20 ns, which is small beside a step error of 0.5 % or more.
    """
    text = loop_gain_through_1g()
    for old, new in (("Vdacp dacp vcm dc 0 ac 0", f"Vdacp dacp vcm pwl(0 0 {STEP_NS}n 0 {STEP_NS + 0.1}n {STEP_V / 2})"),
                     ("Vdacn dacn vcm dc 0 ac 0", f"Vdacn dacn vcm pwl(0 0 {STEP_NS}n 0 {STEP_NS + 0.1}n {-STEP_V / 2})")):
        assert old in text, old
        text = text.replace(old, new, 1)
    network, _, _ = text.partition("\n.control\n")
    return network + f"""
.control
tran 10p {READ_NS}n
let residue = v(voutp) - v(voutn)
meas tran residue_before find residue at = {STEP_NS - 0.1}n
meas tran residue_after find residue at = {READ_NS}n
.endc
.end
"""


def device_capacitance():
    return {"cgg_in": probe("input", "cgg"), "cgsol_in": probe("input", "cgsol"), "cgdol_in": probe("input", "cgdol"),
            "cgd_in": probe("input", "cgd"), **_switch_node("xtopp", "a")}


def with_fold_swing(text):
    """loop_gain also printing the fold nodes' differential swing over the summing nodes', in phase with it,
    at 100 kHz and at the loop's unity frequency"""
    anchor = "  let beta = feedback_cap / (sampling_cap + feedback_cap + input_cap + switch_cap)\n"
    assert anchor in text
    lines = ("  let fold_swing = real((v(xota.fn) - v(xota.fp)) / summing)\n"
             "  meas ac fold_swing_low find fold_swing at = 100e3\n"
             "  meas ac fold_swing_unity find fold_swing at = $unity_hz\n")
    return text.replace(anchor, anchor + lines, 1)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("input_cap")
    jobs = {"loop_gain": with_fold_swing(with_probes(bench("loop_gain"), device_capacitance())),
            "small_step": small_step(), "ota_ac": bench("ota_ac")}

    def simulate(name):
        return name, run(deck(jobs[name], corners()["tt"], TEMP, cells()), base / name, timeout=600)

    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(pool.map(simulate, jobs))


def femto(value):
    return value * 1e15


def step_error(runs):
    gain = (runs["small_step"]["residue_after"] - runs["small_step"]["residue_before"]) / STEP_V
    return 1 - abs(gain) / DESIGN_GAIN


def test_feedback_factor_against_the_gain_error_of_a_small_step(runs):
    # the step's residue misses 4 times the step by 1 / (1 + A beta), with A the OTA's DC gain
    error = step_error(runs)
    amplification = 10 ** (runs["ota_ac"]["dc_gain_db"] / 20)
    beta = (1 - error) / (amplification * error)
    assert 0 < error < 0.05
    assert runs["loop_gain"]["feedback_factor"] == pytest.approx(beta, rel=0.15, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: with the boosted OTA the small step misses by about 0.27 % at "
                   "tt and 27 C, under the 0.5 % that keeps the DC paths' 0.02 % small beside it")
def test_the_small_step_error_stands_clear_of_the_dc_paths(runs):
    assert step_error(runs) > 0.005


def test_the_branches_against_the_kit_units_and_the_operating_point(runs):
    figures = runs["loop_gain"]
    assert figures["sampling_cap_ff"] == pytest.approx(femto(8 * cmim(5.75)), rel=0.01, abs=0)
    assert figures["feedback_cap_ff"] == pytest.approx(femto(2 * cmim(5.75)), rel=0.01, abs=0)
    junctions = sum(abs(value) for name, value in figures.items() if name.startswith("switch_xtopp_a_"))
    assert figures["switch_cap_ff"] == pytest.approx(femto(junctions), rel=0.15, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: the plain OTA's gate carried over twice the pair's own gate and "
                   "overlap capacitance at 100 kHz; with the boosters holding the fold nodes it carries less than that")
def test_the_input_capacitance_is_over_twice_the_pairs_own(runs):
    figures = runs["loop_gain"]
    own = femto(sum(abs(figures[name]) for name in ("cgg_in", "cgsol_in", "cgdol_in")))
    assert figures["input_cap_ff"] > 2 * own


def test_the_fold_nodes_multiply_the_gate_drain_capacitance(runs):
    # The output reaches each fold node through its cascode, so in the closed loop the fold node swings
    # several times the summing node, against it, and the gate-drain capacitance carries the difference.
    # At the loop's unity frequency, where the OTA's gain has fallen, less of it is left.
    figures = runs["loop_gain"]
    own = femto(sum(abs(figures[name]) for name in ("cgg_in", "cgsol_in", "cgdol_in")))
    gate_drain = femto(abs(figures["cgdol_in"]) + abs(figures["cgd_in"]))
    assert figures["fold_swing_low"] < -1
    assert figures["input_cap_ff"] == pytest.approx(own - gate_drain * figures["fold_swing_low"], rel=0.1, abs=0)
    assert figures["input_cap_unity_ff"] == pytest.approx(own - gate_drain * figures["fold_swing_unity"], rel=0.1,
                                                          abs=0)
    assert own < figures["input_cap_unity_ff"] < figures["input_cap_ff"]
    beta = figures["feedback_cap_ff"] / (figures["sampling_cap_ff"] + figures["feedback_cap_ff"]
                                         + figures["input_cap_ff"] + figures["switch_cap_ff"])
    assert figures["feedback_factor"] == pytest.approx(beta, rel=1e-3, abs=0)
