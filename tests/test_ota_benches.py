"""The OTA benches, each figure against a hand calculation from its own operating point."""

import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from gumdrop_cells.kit import pdk_root
from gumdrop_cells.sizing.runner import RunError, corners, deck, run, with_probes

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CELLS = ("ota_fc", "ota_bias", "cap_array", "cap_cmfb", "cmfb_sc", "sw_input", "sw_dac", "sw_top", "sw_ca_reset",
         "sw_ca_connect", "sw_out_reset", "sw_cmfb")
TEMP = 27

pytestmark = pytest.mark.slow


def cells(folder=ROOT / "cells"):
    return "".join((Path(folder) / f"{name}.cdl").read_text() for name in CELLS)


def bench(name, folder=ROOT / "benches"):
    return (Path(folder) / f"{name}.sp").read_text()


def simulate(text, folder, cell_text=None, temp=TEMP, seed=None, want=()):
    return run(deck(text, corners()["tt"], temp, cells() if cell_text is None else cell_text, seed), folder, want)


def roles():
    """Instance of each device of ota_fc on the vinp side, found by its nets"""
    found = {}
    for line in (ROOT / "cells" / "ota_fc.cdl").read_text().splitlines():
        if not line.startswith("M"):
            continue
        name, drain, gate, source, _, model = line.split()[:6]
        role = {("fn", "vinp"): "input", ("fn", "vbfold"): "fold", ("voutn", "vbfoldc"): "fold_cascode",
                ("voutn", "vbcasc"): "cascode", ("sn", "cmfb"): "sink"}.get((drain, gate))
        if role:
            parameters = dict(field.split("=") for field in line.split()[6:])
            found[role] = {"instance": f"xota.x{name.lower()}", "model": model,
                           "area": float(parameters["w"].rstrip("u")) * float(parameters["l"].rstrip("u"))}
    assert set(found) == {"input", "fold", "fold_cascode", "cascode", "sink"}
    return found


def probe(role, quantity):
    device = roles()[role]
    return f"@n.{device['instance']}.n{device['model']}[{quantity}]"


def patched(tmp_path, patch):
    """A copy of cells/ and benches/ with one deliberate test bug applied"""
    copy = tmp_path / "copy"
    for folder in ("cells", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / patch)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def cmim(side_um):
    """A square cap_cmim by the kit's cmim_core at cap_typ: 1.5 fF/um2 and 0.04 fF/um of edge"""
    return (1.5 * side_um ** 2 + 0.04 * 4 * side_um) * 1e-15


# DC gain

def test_dc_gain_against_gm_times_output_resistance(tmp_path):
    quantities = {"gm_in": ("input", "gm"), "gds_in": ("input", "gds"), "gds_fold": ("fold", "gds"),
                  "gm_fc": ("fold_cascode", "gm"), "gmb_fc": ("fold_cascode", "gmb"),
                  "gds_fc": ("fold_cascode", "gds"), "gm_c": ("cascode", "gm"), "gmb_c": ("cascode", "gmb"),
                  "gds_c": ("cascode", "gds"), "gds_sink": ("sink", "gds")}
    text = with_probes(bench("ota_ac"), {name: probe(*where) for name, where in quantities.items()})
    v = simulate(text, tmp_path, want=("dc_gain_db", *quantities))

    v = {name: abs(value) for name, value in v.items()}

    # each side: a cascode raises the resistance below it by its own gain
    fold_node = v["gds_in"] + v["gds_fold"]
    up = (1 + (v["gm_fc"] + v["gmb_fc"]) / v["gds_fc"]) / fold_node + 1 / v["gds_fc"]
    down = (1 + (v["gm_c"] + v["gmb_c"]) / v["gds_c"]) / v["gds_sink"] + 1 / v["gds_c"]
    # the signal current divides at the fold node between the cascode and the node's own conductance
    into_cascode = v["gm_fc"] + v["gmb_fc"] + v["gds_fc"]
    transconductance = v["gm_in"] * into_cascode / (into_cascode + fold_node)
    hand_db = 20 * math.log10(transconductance * up * down / (up + down))
    assert v["dc_gain_db"] == pytest.approx(hand_db, abs=1.5)


# phase margin

def _node(role, terminal):
    """Capacitance that a device puts on its drain or source node, from its operating point"""
    side = {"drain": ("cdd", "cjd", "cgdol"), "source": ("css", "cjs", "cgsol")}[terminal]
    return {f"{role}_{terminal}_{part}": probe(role, part) for part in side}


def _switch_node(instance, terminal):
    """Capacitance that both devices of a transmission gate put on its terminal a or b"""
    side = {"a": ("cdd", "cjd", "cgdol"), "b": ("css", "cjs", "cgsol")}[terminal]
    return {f"switch_{instance.replace('.', '_')}_{terminal}_{model}_{part}":
            f"@n.{instance}.x{device}.n{model}[{part}]"
            for device, model in (("m1", "sg13_lv_nmos"), ("m2", "sg13_lv_pmos")) for part in side}


def test_phase_margin_against_a_two_pole_estimate(tmp_path):
    # the switches' own capacitance on the summing node vinp and on the output voutp
    summing = _switch_node("xtopp", "a")
    output = {**_switch_node("xresp", "a"), **_switch_node("xcacn", "b"), **_switch_node("xcmfb.x4", "b")}
    quantities = {"gm_in": probe("input", "gm"), "cgg_in": probe("input", "cgg"),
                  "cgsol_in": probe("input", "cgsol"), "cgdol_in": probe("input", "cgdol"),
                  "gds_in": probe("input", "gds"), "gds_fold": probe("fold", "gds"),
                  "gm_fc": probe("fold_cascode", "gm"), "gmb_fc": probe("fold_cascode", "gmb"),
                  **_node("input", "drain"), **_node("fold", "drain"), **_node("fold_cascode", "source"),
                  **_node("fold_cascode", "drain"), **_node("cascode", "drain"), **summing, **output}
    text = with_probes(bench("loop_gain"), quantities)
    v = simulate(text, tmp_path, want=("phase_margin_deg", "loop_unity_hz", *quantities))
    v = {name: abs(value) for name, value in v.items()}

    cs, ca = 8 * cmim(5.75), 2 * cmim(5.75)
    cin = v["cgg_in"] + v["cgsol_in"] + v["cgdol_in"] + sum(v[name] for name in summing)
    beta = ca / (ca + cs + cin)
    load = cmim(17.3) + 2 * cmim(4.0) + ca * (1 - beta) + sum(v[name] for name in output)
    load += sum(value for name, value in v.items() if name.startswith(("fold_cascode_drain", "cascode_drain")))
    fold = sum(value for name, value in v.items()
               if name.startswith(("input_drain", "fold_drain", "fold_cascode_source")))

    cascode = v["gm_fc"] + v["gmb_fc"]
    transconductance = v["gm_in"] * cascode / (cascode + v["gds_in"] + v["gds_fold"])
    single_pole = beta * transconductance / load
    second_pole = cascode / fold
    # crossover of a dominant pole and the fold node's pole: w sqrt(1 + (w / p2)^2) = wu
    crossover = second_pole * math.sqrt((math.sqrt(1 + 4 * (single_pole / second_pole) ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossover / second_pole))
    assert v["loop_unity_hz"] == pytest.approx(crossover / (2 * math.pi), rel=0.25)
    assert v["phase_margin_deg"] == pytest.approx(margin, abs=8)


def test_common_mode_margin_with_held_bias_nets_against_a_two_pole_estimate(tmp_path):
    # the shared bias nets move with the output common mode, and the estimate leaves that out, so the
    # bench is run with each of them held by 1 F (finding O5 of doc/design_review.rst)
    quantities = {"gm_sink": probe("sink", "gm"), "cgg_sink": probe("sink", "cgg"),
                  "cgsol_sink": probe("sink", "cgsol"), "cgdol_sink": probe("sink", "cgdol"),
                  "cgg_in": probe("input", "cgg"), "cgsol_in": probe("input", "cgsol"),
                  "cgdol_in": probe("input", "cgdol"),
                  "gm_c": probe("cascode", "gm"), "gmb_c": probe("cascode", "gmb"),
                  **_node("sink", "drain"), **_node("cascode", "source"),
                  **_node("fold_cascode", "drain"), **_node("cascode", "drain")}
    held = "".join(f"Cheld{net} {net} 0 1\n" for net in ("ibias", "vbfold", "vbfoldc", "vbcasc"))
    text = with_probes(bench("loop_gain").replace("\n.control\n", "\n" + held + ".control\n", 1), quantities)
    v = simulate(text, tmp_path, want=("cm_phase_margin_deg", "cm_unity_hz", *quantities))
    v = {name: abs(value) for name, value in v.items()}

    # cmfb holds both sinks' gates; each output reaches it through its own Cc and Cr
    sense = 2 * cmim(4.0)
    gates = 2 * (v["cgg_sink"] + v["cgsol_sink"] + v["cgdol_sink"])
    feedback = 2 * sense / (2 * sense + gates)
    cs, ca = 8 * cmim(5.75), 2 * cmim(5.75)
    beta = ca / (ca + cs + v["cgg_in"] + v["cgsol_in"] + v["cgdol_in"])
    load = cmim(17.3) + sense * (1 - feedback) + ca * (1 - beta)
    load += sum(value for name, value in v.items() if name.startswith(("fold_cascode_drain", "cascode_drain")))
    sink_node = sum(value for name, value in v.items() if name.startswith(("sink_drain", "cascode_source")))

    single_pole = feedback * v["gm_sink"] / load
    second_pole = (v["gm_c"] + v["gmb_c"]) / sink_node
    crossover = second_pole * math.sqrt((math.sqrt(1 + 4 * (single_pole / second_pole) ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossover / second_pole))
    assert v["cm_unity_hz"] == pytest.approx(crossover / (2 * math.pi), rel=0.3)
    assert v["cm_phase_margin_deg"] == pytest.approx(margin, abs=8)



@pytest.mark.xfail(strict=True, reason="listed miss, finding O5: each bias net is held by one diode, so the "
                   "common-mode loop crosses lower than with the nets held")
def test_the_bias_nets_do_not_slow_the_common_mode_loop(tmp_path):
    text = bench("loop_gain")
    held = "".join(f"Cheld{net} {net} 0 1\n" for net in ("ibias", "vbfold", "vbfoldc", "vbcasc"))
    free = simulate(text, tmp_path / "free", want=("cm_unity_hz",))["cm_unity_hz"]
    fixed = simulate(text.replace("\n.control\n", "\n" + held + ".control\n", 1), tmp_path / "held",
                     want=("cm_unity_hz",))["cm_unity_hz"]
    assert free == pytest.approx(fixed, rel=0.2)

# supply rejection

def tran_amplitude(text, source, signal, probe_expression, folder):
    """Half the swing of one output expression over the last two of five 1 MHz periods"""
    old_source, new_source = source
    old_signal, new_signal = signal
    assert old_source in text and old_signal in text
    text = text.replace(old_source, new_source).replace(old_signal, new_signal)
    control = f"""
.control
tran 2n 5u
let watched = {probe_expression}
meas tran top max watched from=3u to=5u
meas tran bottom min watched from=3u to=5u
let amplitude = (top - bottom) / 2
echo "amplitude = $&amplitude"
.endc
"""
    text = text[:text.index("\n.control\n")] + control + ".end\n"
    return simulate(text, folder, want=("amplitude",))["amplitude"]


def test_supply_rejection_against_a_transient_of_each_path(tmp_path):
    text = bench("ota_psrr")
    figure = simulate(text, tmp_path / "bench", want=("psrr_db",))["psrr_db"]
    supply = tran_amplitude(text, ("Vdd vdd 0 dc {vdd} ac 0", "Vdd vdd 0 dc {vdd} sin({vdd} 0.01 1meg)"),
                            ("Vdap dap vcm dc 0 ac 0", "Vdap dap vcm dc 0"), "v(voutp)", tmp_path / "supply")
    signal = tran_amplitude(text, ("Vdap dap vcm dc 0 ac 0", "Vdap dap vcm dc 0 sin(0 0.005 1meg)"),
                            ("Vdan dan vcm dc 0 ac 0", "Vdan dan vcm dc 0 sin(0 -0.005 1meg)"),
                            "v(voutp) - v(voutn)", tmp_path / "signal")
    transient_db = 20 * math.log10((signal / 0.01) / (supply / 0.01))
    assert figure == pytest.approx(transient_db, abs=1.5)


# offset

def kit_mismatch():
    """delvto and factuo sigmas of the kit's mismatch models, at 1 um2"""
    text = (pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    values = dict(re.findall(r"^\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*(\S+)", text, flags=re.M))
    return {kind: (float(values[f"sg13g2_lv_{kind}_delvto_mm"]), float(values[f"sg13g2_lv_{kind}_factuo_mm"]))
            for kind in ("nmos", "pmos")}


def test_offset_sigma_against_the_kit_threshold_and_current_mismatch(tmp_path):
    devices = ("input", "fold", "sink")
    quantities = {f"{role}_{q}": probe(role, q) for role in devices for q in ("gm", "ids")}
    nominal = simulate(with_probes(bench("offset"), quantities), tmp_path / "nominal", want=tuple(quantities))
    offsets = [simulate(bench("offset"), tmp_path / f"sample_{seed}", seed=seed, want=("offset_mv",))["offset_mv"]
               for seed in range(1, 41)]

    mismatch = kit_mismatch()
    gm_in = abs(nominal["input_gm"])
    variance = 0
    for role in devices:
        device = roles()[role]
        threshold, current = mismatch[device["model"].removeprefix("sg13_lv_")]
        scale = 1 / math.sqrt(device["area"])
        gm, ids = abs(nominal[f"{role}_gm"]), abs(nominal[f"{role}_ids"])
        # both halves of the circuit add, each referred to the input through gm
        variance += 2 * ((gm / gm_in * threshold * scale) ** 2 + (ids / gm_in * current * scale) ** 2)
    hand_mv = 1e3 * math.sqrt(variance)
    assert statistics.stdev(offsets) == pytest.approx(hand_mv, rel=0.3)


def test_a_planted_skew_of_the_vinp_device_prints_a_negative_offset(tmp_path):
    clean = simulate(bench("offset"), tmp_path / "clean", want=("offset_mv",))["offset_mv"]
    copy = patched(tmp_path, "ota_input_skewed.patch")
    skewed = simulate(bench("offset"), tmp_path / "skewed", cell_text=cells(copy / "cells"),
                      want=("offset_mv",))["offset_mv"]
    assert abs(clean) < 0.05
    assert skewed < -1.0


# operating point

@pytest.mark.parametrize("patch, says", [
    ("ota_ac_output_cm_low.patch", "output common mode 0.3"),
    ("ota_ac_inputs_at_output_cm.patch", r"input common mode 0\.(59|60)"),
])
def test_a_wrong_operating_point_gives_no_figure(tmp_path, patch, says):
    copy = patched(tmp_path, patch)
    with pytest.raises(RunError, match=f"wrong operating point: .*{says}"):
        simulate(bench("ota_ac", copy / "benches"), tmp_path / "run")
    assert "dc_gain_db" not in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("name", ["ota_ac", "loop_gain", "offset", "ota_psrr"])
def test_every_bench_prints_both_common_modes_at_vcmi_and_vcm(tmp_path, name):
    v = simulate(bench(name), tmp_path)
    assert v["output_cm_v"] == pytest.approx(0.6, abs=0.005)
    assert v["input_cm_v"] == pytest.approx(0.75, abs=0.005)


@pytest.mark.parametrize("old, new, wrong", [
    # the bench amplifier puts the outputs at vcm, and the shifts keep the inputs at vcmi
    (".param vcm = 0.6 ", ".param vcm = 0.395 ", "output common mode"),
    (".param vcm = 0.6 ", ".param vcm = 0.405 ", None),
    (".param vcm = 0.6 ", ".param vcm = 0.795 ", None),
    (".param vcm = 0.6 ", ".param vcm = 0.805 ", "output common mode"),
    # both inputs moved below vcmi, just past and just inside the 20 mV window
    ("{vcmi - vcm}", "{vcmi - vcm - 0.025}", "input common mode"),
    ("{vcmi - vcm}", "{vcmi - vcm - 0.015}", None),
])
def test_the_common_mode_windows_hold_at_their_edges(tmp_path, old, new, wrong):
    text = bench("ota_ac")
    assert old in text, old
    text = text.replace(old, new)
    if wrong:
        with pytest.raises(RunError, match=f"wrong operating point: .*{wrong}"):
            simulate(text, tmp_path)
    else:
        assert "dc_gain_db" in simulate(text, tmp_path, want=("dc_gain_db",))
