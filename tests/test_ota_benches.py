"""The OTA benches, each figure against a hand calculation from its own operating point."""

import cmath
import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from gumdrop_cells.kit import pdk_root
from gumdrop_cells.sizing.runner import RunError, corners, deck, run, with_probes
from gumdrop_cells.stage.schematic import BIAS_PORTS

from bench_edges import COMMON_MODE_EDGES

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CELLS = ("ota_fc", "booster_n", "booster_p", "ota_bias", "cap_array", "cap_cmfb", "cmfb_sc", "sw_input", "sw_dac",
         "sw_top", "sw_ca_reset", "sw_ca_connect", "sw_out_reset", "sw_cmfb")
TEMP = 27
# every bias net of ota_bias; ibias is ota_fc's vbtail
HELD_NETS = tuple(port for port in BIAS_PORTS if port not in ("vdd", "vss"))

pytestmark = pytest.mark.slow


def cells(folder=ROOT / "cells"):
    return "".join((Path(folder) / f"{name}.cdl").read_text() for name in CELLS)


def bench(name, folder=ROOT / "benches"):
    return (Path(folder) / f"{name}.sp").read_text()


def simulate(text, folder, cell_text=None, temp=TEMP, seed=None, want=()):
    return run(deck(text, corners()["tt"], temp, cells() if cell_text is None else cell_text, seed), folder, want)


# devices of ota_fc on the vinp side by (drain, gate, source), None for any net. The sink is the share
# on cmfb and, unless cmfb drives every unit, the rest on vbsink.
ROLES = {("fn", "vinp", "tail"): "input", ("fn", "vbfold", "vdd"): "fold", ("voutn", None, "fn"): "fold_cascode",
         ("voutn", None, "sn"): "cascode", ("sn", "cmfb", "vss"): "sink", ("sn", "vbsink", "vss"): "sink_bias"}


def roles():
    """Instance of each device of ota_fc on the vinp side, found by its nets"""
    found = {}
    for line in (ROOT / "cells" / "ota_fc.cdl").read_text().splitlines():
        if not line.startswith("M"):
            continue
        name, drain, gate, source, _, model = line.split()[:6]
        role = ROLES.get((drain, gate, source)) or ROLES.get((drain, None, source))
        if role:
            assert role not in found, role
            parameters = dict(field.split("=") for field in line.split()[6:])
            found[role] = {"instance": f"xota.x{name.lower()}", "model": model,
                           "area": float(parameters["w"].rstrip("u")) * float(parameters["l"].rstrip("u"))}
    assert {"input", "fold", "fold_cascode", "cascode", "sink"} <= set(found)
    return found


def sinks():
    """The roles of the sink devices under one side"""
    return [role for role in ("sink", "sink_bias") if role in roles()]


def probe(role, quantity):
    device = roles()[role]
    return f"@n.{device['instance']}.n{device['model']}[{quantity}]"


# devices of a booster by (drain, gate), None for any net
BOOSTER_ROLES = {(None, "node"): "follower", ("sa", "vbias"): "follower_bias", ("out", "sa"): "pair",
                 ("out", "bd"): "load", ("bd", "bd"): "diode", ("bd", "sb"): "pair_ref"}


def booster(node):
    """Each device of the booster on one node of ota_fc (fn or sn) by its role, and the booster's compensation
    capacitor as (w, l) in um"""
    rows = [line.split() for line in (ROOT / "cells" / "ota_fc.cdl").read_text().splitlines() if line.startswith("X")]
    ((instance, cell),) = [(fields[0].lower(), fields[-1]) for fields in rows if fields[1] == node]
    found, compensation = {}, None
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        fields = line.split()
        parameters = dict(field.split("=") for field in fields[4:] if "=" in field)
        if line.startswith("C") and fields[1] == "out":
            compensation = (float(parameters["w"].rstrip("u")), float(parameters["l"].rstrip("u")))
        if not line.startswith("M"):
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        role = BOOSTER_ROLES.get((drain, gate)) or BOOSTER_ROLES.get((None, gate))
        if role:
            found[role] = {"probe": f"@n.xota.{instance}.x{name.lower()}.n{model}", "tied": bulk == source,
                           "model": model,
                           "area": float(parameters["w"].rstrip("u")) * float(parameters["l"].rstrip("u"))}
    assert set(found) == set(BOOSTER_ROLES.values()) and compensation, cell
    return found, compensation


def booster_probes(node, parts):
    """name = vector of each part of each booster device, named node_role_part"""
    devices, _ = booster(node)
    return {f"{node}_{role}_{part}": f"{device['probe']}[{part}]" for role, device in devices.items()
            for part in parts}


def follower_conductance(v, node):
    """What the follower's source sees: its gm, its gmb unless its bulk is tied to its source, both gds"""
    devices, _ = booster(node)
    body = 0 if devices["follower"]["tied"] else v[f"{node}_follower_gmb"]
    return v[f"{node}_follower_gm"] + body + v[f"{node}_follower_gds"] + v[f"{node}_follower_bias_gds"]


def booster_gain(v, node):
    """DC gain from node to out: the follower, then the pair's gm into its own and the load's gds"""
    follower = v[f"{node}_follower_gm"] / follower_conductance(v, node)
    return follower * v[f"{node}_pair_gm"] / (v[f"{node}_pair_gds"] + v[f"{node}_load_gds"])


def patched(tmp_path, patch):
    """A copy of cells/ and benches/ with one deliberate test bug applied"""
    copy = tmp_path / "copy"
    for folder in ("cells", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / patch)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def cmim(side_um, length_um=None):
    """A cap_cmim, square unless a length is given, by the kit's cmim_core at cap_typ: 1.5 fF/um2 and
    0.04 fF/um of edge"""
    length_um = side_um if length_um is None else length_um
    return (1.5 * side_um * length_um + 0.04 * 2 * (side_um + length_um)) * 1e-15


# DC gain

def test_dc_gain_against_gm_times_output_resistance(tmp_path):
    quantities = {"gm_in": ("input", "gm"), "gds_in": ("input", "gds"), "gds_fold": ("fold", "gds"),
                  "gm_fc": ("fold_cascode", "gm"), "gmb_fc": ("fold_cascode", "gmb"),
                  "gds_fc": ("fold_cascode", "gds"), "gm_c": ("cascode", "gm"), "gmb_c": ("cascode", "gmb"),
                  "gds_c": ("cascode", "gds"), **{f"gds_{role}": (role, "gds") for role in sinks()}}
    probes = {name: probe(*where) for name, where in quantities.items()}
    for node in ("fn", "sn"):
        probes.update(booster_probes(node, ("gm", "gmb", "gds")))
    v = simulate(with_probes(bench("ota_ac"), probes), tmp_path, want=("dc_gain_db", *probes))

    v = {name: abs(value) for name, value in v.items()}

    # each side: a cascode raises the resistance below it by its own gain, and its booster multiplies
    # the gm of its gate by one plus the booster's gain
    fold_node = v["gds_in"] + v["gds_fold"]
    gm_fc = v["gm_fc"] * (1 + booster_gain(v, "fn")) + v["gmb_fc"]
    gm_c = v["gm_c"] * (1 + booster_gain(v, "sn")) + v["gmb_c"]
    sink = sum(v[f"gds_{role}"] for role in sinks())
    up = (1 + gm_fc / v["gds_fc"]) / fold_node + 1 / v["gds_fc"]
    down = (1 + gm_c / v["gds_c"]) / sink + 1 / v["gds_c"]
    # the signal current divides at the fold node between the cascode and the node's own conductance
    into_cascode = gm_fc + v["gds_fc"]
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


def test_phase_margin_against_the_fold_node_and_its_booster(tmp_path):
    # the switches' own capacitance on the summing node vinp and on the output voutp
    summing = _switch_node("xtopp", "a")
    output = {**_switch_node("xresp", "a"), **_switch_node("xcacn", "b"), **_switch_node("xcmfb.x4", "b")}
    quantities = {"gm_in": probe("input", "gm"), "cgg_in": probe("input", "cgg"), "cgd_in": probe("input", "cgd"),
                  "cgsol_in": probe("input", "cgsol"), "cgdol_in": probe("input", "cgdol"),
                  "gds_in": probe("input", "gds"), "gds_fold": probe("fold", "gds"),
                  "gm_fc": probe("fold_cascode", "gm"), "gmb_fc": probe("fold_cascode", "gmb"),
                  "cgg_fc": probe("fold_cascode", "cgg"), "cgsol_fc": probe("fold_cascode", "cgsol"),
                  "cgdol_fc": probe("fold_cascode", "cgdol"),
                  **_node("input", "drain"), **_node("fold", "drain"), **_node("fold_cascode", "source"),
                  **_node("fold_cascode", "drain"), **_node("cascode", "drain"), **summing, **output,
                  **booster_probes("fn", ("gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "css", "cjs"))}
    text = with_probes(bench("loop_gain"), quantities)
    v = simulate(text, tmp_path, want=("phase_margin_deg", "loop_unity_hz", *quantities))
    v = {name: abs(value) for name, value in v.items()}

    def booster_sum(*terms):
        return sum(v[f"fn_{role}_{part}"] for role, parts in terms for part in parts)

    gate, drain = ("cgg", "cgsol", "cgdol"), ("cdd", "cjd", "cgdol")
    fold = sum(value for name, value in v.items()
               if name.startswith(("input_drain", "fold_drain", "fold_cascode_source")))
    fold += booster_sum(("follower", gate))

    # booster_p: its output pole with the compensation capacitor and the cascode's gate, the pole and
    # zero of its mirror, and the pole of the follower that feeds its pair
    _, compensation = booster("fn")
    out = cmim(*compensation) + v["cgg_fc"] + v["cgsol_fc"] + v["cgdol_fc"]
    out += booster_sum(("pair", drain), ("load", drain))
    out_pole = (v["fn_pair_gds"] + v["fn_load_gds"]) / out
    mirror = booster_sum(("diode", gate + ("cdd", "cjd")), ("load", gate), ("pair_ref", drain))
    mirror_pole = (v["fn_diode_gm"] + v["fn_diode_gds"] + v["fn_pair_ref_gds"]) / mirror
    follower = booster_sum(("pair", gate), ("follower", ("css", "cjs")), ("follower_bias", ("cdd", "cjd")))
    follower_pole = follower_conductance(v, "fn") / follower
    gain = booster_gain(v, "fn")

    cs, ca = 8 * cmim(5.75), 2 * cmim(5.75)

    def loop(omega):
        s = 1j * omega
        boost = gain / (1 + s / out_pole) / (1 + s / follower_pole)
        boost *= (1 + s / (2 * mirror_pole)) / (1 + s / mirror_pole)
        cascode = v["gm_fc"] * (1 + boost) + v["gmb_fc"]
        fold_node = cascode + v["gds_in"] + v["gds_fold"] + s * fold
        # the fold node's swing reaches the summing node through the pair's gate-drain capacitance
        cin = v["cgg_in"] + v["cgsol_in"] + v["cgdol_in"] + (v["cgdol_in"] + v["cgd_in"]) * v["gm_in"] / fold_node
        beta = ca / (ca + cs + cin + sum(v[name] for name in summing))
        load = cmim(17.3) + 2 * cmim(4.0) + ca * (1 - beta) + sum(v[name] for name in output)
        load += sum(value for name, value in v.items() if name.startswith(("fold_cascode_drain", "cascode_drain")))
        return beta * v["gm_in"] * cascode / fold_node / (s * load)

    # first fall through unity on a fine grid, then bisection
    grid = [2 * math.pi * 10 ** (6 + step / 100) for step in range(401)]
    low, high = next((low, high) for low, high in zip(grid, grid[1:]) if abs(loop(low)) >= 1 > abs(loop(high)))
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) >= 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(loop(low)))
    assert v["loop_unity_hz"] == pytest.approx(low / (2 * math.pi), rel=0.25)
    assert v["phase_margin_deg"] == pytest.approx(margin, abs=8)


def test_common_mode_margin_with_held_bias_nets_against_a_two_pole_estimate(tmp_path):
    # the shared bias nets move with the output common mode, and the estimate leaves that out, so the
    # bench is run with each of them held by 1 F (finding O5 of the design review)
    # The switches' own capacitance counts too. In p2, Cr's top plate is cmfb and its bottom plate voutp,
    # each with the diffusions of the switch that joins it and of the open switch that refreshes it.
    on_cmfb = {**_switch_node("xcmfb.x1", "a"), **_switch_node("xcmfb.x3", "a"), **_switch_node("xcmfb.x3", "b")}
    output = {**_switch_node("xresp", "a"), **_switch_node("xcacn", "b"), **_switch_node("xcmfb.x2", "a"),
              **_switch_node("xcmfb.x4", "a"), **_switch_node("xcmfb.x4", "b")}
    quantities = {"gm_sink": probe("sink", "gm"), "cgg_sink": probe("sink", "cgg"),
                  "cgsol_sink": probe("sink", "cgsol"), "cgdol_sink": probe("sink", "cgdol"),
                  "cgg_in": probe("input", "cgg"), "cgsol_in": probe("input", "cgsol"),
                  "cgdol_in": probe("input", "cgdol"),
                  "gm_c": probe("cascode", "gm"), "gmb_c": probe("cascode", "gmb"),
                  **{name: vector for role in sinks() for name, vector in _node(role, "drain").items()},
                  **_node("cascode", "source"), **_node("fold_cascode", "drain"), **_node("cascode", "drain"),
                  **on_cmfb, **output}
    held = "".join(f"Cheld{net} {net} 0 1\n" for net in HELD_NETS)
    text = with_probes(bench("loop_gain").replace("\n.control\n", "\n" + held + ".control\n", 1), quantities)
    v = simulate(text, tmp_path, want=("cm_phase_margin_deg", "cm_unity_hz", *quantities))
    v = {name: abs(value) for name, value in v.items()}

    # cmfb holds the gates of each side's share of the sink and the switches' diffusions; each output
    # reaches it through its own Cc and Cr
    sense = 2 * cmim(4.0)
    cmfb_node = 2 * (v["cgg_sink"] + v["cgsol_sink"] + v["cgdol_sink"] + sum(v[name] for name in on_cmfb))
    feedback = 2 * sense / (2 * sense + cmfb_node)
    cs, ca = 8 * cmim(5.75), 2 * cmim(5.75)
    beta = ca / (ca + cs + v["cgg_in"] + v["cgsol_in"] + v["cgdol_in"])
    load = cmim(17.3) + sense * (1 - feedback) + ca * (1 - beta) + sum(v[name] for name in output)
    load += sum(value for name, value in v.items() if name.startswith(("fold_cascode_drain", "cascode_drain")))
    sink_node = sum(value for name, value in v.items()
                    if name.startswith(("cascode_source", *(f"{role}_drain" for role in sinks()))))

    single_pole = feedback * v["gm_sink"] / load
    second_pole = (v["gm_c"] + v["gmb_c"]) / sink_node
    crossover = second_pole * math.sqrt((math.sqrt(1 + 4 * (single_pole / second_pole) ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossover / second_pole))
    assert v["cm_unity_hz"] == pytest.approx(crossover / (2 * math.pi), rel=0.3)
    assert v["cm_phase_margin_deg"] == pytest.approx(margin, abs=8)



def test_the_bias_nets_do_not_slow_the_common_mode_loop(tmp_path):
    text = bench("loop_gain")
    held = "".join(f"Cheld{net} {net} 0 1\n" for net in HELD_NETS)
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


def mismatch_variance(device, gm, ids, referred):
    """Variance of one device's threshold and current-factor mismatch, referred to a voltage through the
    transconductance referred"""
    threshold, current = kit_mismatch()[device["model"].removeprefix("sg13_lv_")]
    scale = 1 / math.sqrt(device["area"])
    return (gm / referred * threshold * scale) ** 2 + (ids / referred * current * scale) ** 2


def booster_offset_variance(v, node):
    """Offset variance of the booster on node, at its node input. Each device has a twin on the ref side.
    A follower's error is its own gate-source voltage; the pair's and the mirror's reach node back
    through the follower's gain."""
    devices, _ = booster(node)
    follower = v[f"{node}_follower_gm"] / follower_conductance(v, node)
    referred = {"follower": v[f"{node}_follower_gm"], "follower_bias": v[f"{node}_follower_gm"],
                "pair": v[f"{node}_pair_gm"] * follower, "load": v[f"{node}_pair_gm"] * follower}
    return 2 * sum(mismatch_variance(devices[role], v[f"{node}_{role}_gm"], v[f"{node}_{role}_ids"], gm)
                   for role, gm in referred.items())


def test_offset_sigma_against_the_kit_threshold_and_current_mismatch(tmp_path):
    devices = ("input", "fold", *sinks())
    quantities = {f"{role}_{q}": probe(role, q) for role in devices for q in ("gm", "ids", "gds")}
    for node in ("fn", "sn"):
        quantities.update(booster_probes(node, ("gm", "gmb", "gds", "ids")))
    nominal = simulate(with_probes(bench("offset"), quantities), tmp_path / "nominal", want=tuple(quantities))
    offsets = [simulate(bench("offset"), tmp_path / f"sample_{seed}", seed=seed, want=("offset_mv",))["offset_mv"]
               for seed in range(1, 41)]

    v = {name: abs(value) for name, value in nominal.items()}
    gm_in = v["input_gm"]
    # both halves of the circuit add, each referred to the input through gm
    variance = sum(2 * mismatch_variance(roles()[role], v[f"{role}_gm"], v[f"{role}_ids"], gm_in) for role in devices)
    # A booster's offset moves the node that it holds, and the devices on that node turn the step into
    # current through their gds.
    held = {"fn": v["input_gds"] + v["fold_gds"], "sn": sum(v[f"{role}_gds"] for role in sinks())}
    variance += sum(2 * (conductance / gm_in) ** 2 * booster_offset_variance(v, node)
                    for node, conductance in held.items())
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


@pytest.mark.parametrize("old, new, wrong", COMMON_MODE_EDGES)
def test_the_common_mode_windows_hold_at_their_edges(tmp_path, old, new, wrong):
    text = bench("ota_ac")
    assert old in text, old
    text = text.replace(old, new)
    if wrong:
        with pytest.raises(RunError, match=f"wrong operating point: .*{wrong}"):
            simulate(text, tmp_path)
    else:
        assert "dc_gain_db" in simulate(text, tmp_path, want=("dc_gain_db",))
