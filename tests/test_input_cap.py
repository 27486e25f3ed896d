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
    0.02 % in 20 ns, under 2 % of the gain error.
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
            **_switch_node("xtopp", "a")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("input_cap")
    jobs = {"loop_gain": with_probes(bench("loop_gain"), device_capacitance()), "small_step": small_step(),
            "ota_ac": bench("ota_ac")}

    def simulate(name):
        return name, run(deck(jobs[name], corners()["tt"], TEMP, cells()), base / name, timeout=600)

    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(pool.map(simulate, jobs))


def femto(value):
    return value * 1e15


def test_feedback_factor_against_the_gain_error_of_a_small_step(runs):
    # the step's residue misses 4 times the step by 1 / (1 + A beta), with A the OTA's DC gain
    gain = (runs["small_step"]["residue_after"] - runs["small_step"]["residue_before"]) / STEP_V
    error = 1 - abs(gain) / DESIGN_GAIN
    amplification = 10 ** (runs["ota_ac"]["dc_gain_db"] / 20)
    beta = (1 - error) / (amplification * error)
    assert 0.005 < error < 0.05
    assert runs["loop_gain"]["feedback_factor"] == pytest.approx(beta, rel=0.15, abs=0)


def test_the_branches_against_the_kit_units_and_the_operating_point(runs):
    figures = runs["loop_gain"]
    assert figures["sampling_cap_ff"] == pytest.approx(femto(8 * cmim(5.75)), rel=0.01, abs=0)
    assert figures["feedback_cap_ff"] == pytest.approx(femto(2 * cmim(5.75)), rel=0.01, abs=0)
    junctions = sum(abs(value) for name, value in figures.items() if name.startswith("switch_xtopp_a_"))
    assert figures["switch_cap_ff"] == pytest.approx(femto(junctions), rel=0.15, abs=0)


def test_the_fold_nodes_multiply_the_gate_drain_capacitance(runs):
    # at low frequency the loop sees far more than the device's own gate and overlap capacitance, and at
    # the loop's unity frequency, where the OTA's gain has fallen, less of the multiplied part
    figures = runs["loop_gain"]
    own = femto(sum(abs(figures[name]) for name in ("cgg_in", "cgsol_in", "cgdol_in")))
    assert figures["input_cap_ff"] > 2 * own
    assert own < figures["input_cap_unity_ff"] < figures["input_cap_ff"]
    beta = figures["feedback_cap_ff"] / (figures["sampling_cap_ff"] + figures["feedback_cap_ff"]
                                         + figures["input_cap_ff"] + figures["switch_cap_ff"])
    assert figures["feedback_factor"] == pytest.approx(beta, rel=1e-3, abs=0)
