"""The booster bench's deck, and at tt and 27 C one booster's phase margin and two devices' headroom against
hand reads."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gumdrop_cells.sizing.runner import RunError, corners, deck, figures, run, with_probes
from gumdrop_cells.stage.probed import BOOSTED_NODES, probe_ports
from gumdrop_cells.stage.schematic import OTA_PORTS

from bench_edges import COMMON_MODE_EDGES
from headroom import check_hand_read, device_probes

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ".include build/benches/ota_fc_probed.cdl"
STAGE_CELLS = ("ota_bias", "booster_p", "booster_n", "cmfb_sc", "sw_input", "sw_dac", "sw_top", "sw_ca_reset",
               "sw_ca_connect", "sw_out_reset", "sw_cmfb")
PRIMITIVE_CELLS = ("cap_array", "cap_cmfb")
TEMP = 27
# the NMOS cascode's booster, whose unity frequency the study put above the main second pole
NODE = "sn"
# the tails of booster_p on fn and booster_n on sn, an NMOS and a PMOS device
TAILS = {"fn": {"d": "bt", "s": "vss"}, "sn": {"d": "bt", "s": "vdd"}}


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """The stage's schematics and the probed copy of ota_fc, written from design/residue_stage.toml"""
    out = tmp_path_factory.mktemp("generated")
    subprocess.run([sys.executable, "-m", "gumdrop_cells.stage", "--out", str(out)], cwd=ROOT, check=True)
    return out


def cell_text(generated):
    return "".join([*((generated / "cells" / f"{name}.cdl").read_text() for name in STAGE_CELLS),
                    *((ROOT / "cells" / f"{name}.cdl").read_text() for name in PRIMITIVE_CELLS)])


def with_probed_copy(text, generated):
    assert INCLUDE in text
    return text.replace(INCLUDE, f".include {generated / 'benches' / 'ota_fc_probed.cdl'}", 1)


def simulate(text, generated, folder):
    return run(deck(with_probed_copy(text, generated), corners()["tt"], TEMP, cell_text(generated)), folder)


# netlist reading

def elements(text):
    """Element lines of a deck, continuations joined, without its title, comments or control block"""
    lines = []
    for line in text.partition("\n.control\n")[0].splitlines()[1:]:
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith((".", "*")):
            lines.append(" ".join(line.split()))
    return lines


def instance(text, name):
    found = [line.split() for line in elements(text) if line.split()[0] == name]
    assert len(found) == 1, name
    return found[0]


def transistors(cdl):
    """{name: terminals and model} of every kit transistor of a subcircuit, named as ngspice names it"""
    found = {}
    for line in cdl.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "MX" and fields[5].startswith("sg13_lv_"):
            found[fields[0].lower().lstrip("x")] = dict(zip("dgsb", fields[1:5]), model=fields[5])
    return found


def devices(cdl, path):
    """The transistors of a subcircuit by their paths in the bench"""
    return {f"{path}.x{name}": device for name, device in transistors(cdl).items()}


def booster_kinds(generated):
    """{node: booster cell} from the probed copy"""
    text = (generated / "benches" / "ota_fc_probed.cdl").read_text()
    return {fields[0].lower().removeprefix("xboost"): fields[-1]
            for fields in map(str.split, text.splitlines()) if fields and fields[0].lower().startswith("xboost")}


def subcircuit_ports(cdl):
    return next(line.split()[2:] for line in cdl.splitlines() if line.upper().startswith(".SUBCKT "))


def bench_net(generated, node, net):
    """A net of the booster on node as the bench names it"""
    kind = booster_kinds(generated)[node]
    ports = subcircuit_ports((generated / "cells" / f"{kind}.cdl").read_text())
    if net not in ports:
        return f"xota.xboost{node}.{net}"
    probed = (generated / "benches" / "ota_fc_probed.cdl").read_text()
    booster = next(fields for fields in map(str.split, probed.splitlines())
                   if fields and fields[0].lower() == f"xboost{node}")
    net = dict(zip(ports, booster[1:-1]))[net]
    ota_ports = subcircuit_ports(probed)
    if net not in ota_ports:
        return f"xota.{net}"
    return dict(zip(ota_ports, instance(bench("booster"), "Xota")[1:-1]))[net]


def control(text):
    return text.partition("\n.control\n")[2].partition("\n.endc")[0].splitlines()


def saturation_loops(text):
    """{vector: {(node, device, model)}} of every device whose vds and vdss a let line reads"""
    found, nodes, names = {}, [], []
    for line in control(text):
        words = line.split()
        if words[:2] == ["foreach", "node"]:
            nodes = words[2:]
        elif words[:2] == ["foreach", "device"]:
            names = words[2:]
        elif "[vdss]" in line:
            reads = re.findall(r"\.x\{\$device\}\.n(\w+)\[(vdss?)\]", line)
            models, quantities = map(set, zip(*reads))
            assert words[0] == "let" and len(models) == 1 and quantities == {"vds", "vdss"}, line
            found.setdefault(words[1], set()).update((node, name, *models) for node in nodes for name in names)
    return found


# the deck, read without a run

def test_the_deck_includes_the_probed_copy_and_opens_each_booster_between_its_own_ports():
    text = bench("booster")
    assert INCLUDE in text.splitlines()
    ota = instance(text, "Xota")
    assert ota[-1] == "ota_fc_probed"
    names = (*OTA_PORTS, *probe_ports())
    assert len(ota) - 2 == len(names)
    ports = dict(zip(names, ota[1:-1]))
    probes = [f"{kind}probe{node}" for node in BOOSTED_NODES for kind in "VI"]
    for node in BOOSTED_NODES:
        assert instance(text, f"Vprobe{node}")[1:3] == [ports[f"g{node}"], ports[f"b{node}"]]
        assert instance(text, f"Iprobe{node}")[1:3] == ["0", ports[f"b{node}"]]
    # a probe net that met a net of the network would short the booster to it
    network = {net for line in elements(text) if line.split()[0] not in ("Xota", *probes) for net in line.split()[1:]}
    assert not {ports[name] for name in probe_ports()} & network
    assert f"foreach node {' '.join(BOOSTED_NODES)}" in [line.strip() for line in control(text)]


def test_the_deck_holds_the_loop_gain_network_and_operating_point_check():
    text, reference = bench("booster"), bench("loop_gain")
    assert instance(text, "Xota")[1:len(OTA_PORTS) + 1] == instance(reference, "Xota")[1:len(OTA_PORTS) + 1]
    missing = [line for line in elements(reference) if not line.startswith("Xota") and line not in elements(text)]
    assert not missing

    def check(lines):
        return lines[lines.index("op"):lines.index("if wrong = 0")]

    assert check(control(text)) == check(control(reference))


def test_every_booster_device_has_its_margin_and_ratio_with_its_own_model(generated):
    expected = set()
    for node, kind in booster_kinds(generated).items():
        cell = (generated / "cells" / f"{kind}.cdl").read_text()
        expected |= {(node, name, device["model"]) for name, device in transistors(cell).items()}
    assert set(booster_kinds(generated)) == set(BOOSTED_NODES)
    assert saturation_loops(bench("booster")) == {"margin": expected, "ratio": expected}


# one booster's phase margin against a hand estimate

def role(cell_devices, **nets):
    found = [path for path, device in cell_devices.items() if all(device[key] == net for key, net in nets.items())]
    assert len(found) == 1, nets
    return found[0]


def node_capacitance(cell_devices, net):
    """Probes of what each device puts on net. A capacitance between two terminals counts when exactly one
    of them is on net, and a terminal's own intrinsic capacitance counts when it is on net."""
    coupled = {("g", "d"): "cgdol", ("g", "s"): "cgsol", ("d", "b"): "cjd", ("s", "b"): "cjs"}
    own = {"d": "cdd", "s": "css", "g": "cgg"}
    probes = []
    for path, device in cell_devices.items():
        on = {terminal for terminal in "dgsb" if device[terminal] == net}
        parts = [own[terminal] for terminal in "dsg" if terminal in on]
        parts += [part for pair, part in coupled.items() if len(on & set(pair)) == 1]
        probes += [f"@n.{path}.n{device['model']}[{part}]" for part in parts]
    return probes


class Booster:
    """The devices and nets of the booster on one boosted node, as paths in the bench"""

    def __init__(self, generated, node):
        self.node = node
        kind = booster_kinds(generated)[node]
        path = f"xota.xboost{node}"
        self.ota = devices((generated / "benches" / "ota_fc_probed.cdl").read_text(), "xota")
        cell = (generated / "cells" / f"{kind}.cdl").read_text()
        self.cell = devices(cell, path)
        capacitor = next(line.split()[0] for line in cell.splitlines() if re.match(r"C\S* out ", line))
        self.compensation = f"@c.{path}.x{capacitor.lower()}.c1[capacitance]"
        self.cascode = role(self.ota, g=f"g{node}")
        self.follower = role(self.cell, g="node", s="sa")
        self.follower_load = role(self.cell, d="sa", g="vbias")
        self.pair = role(self.cell, d="out", g="sa")
        self.diode = role(self.cell, d="bd", g="bd")

    def probe(self, path, quantity):
        model = (self.ota.get(path) or self.cell[path])["model"]
        return f"@n.{path}.n{model}[{quantity}]"

    def quantities(self):
        """Every operating-point quantity that the estimate reads, by a name of its own"""
        nets = {"out": node_capacitance(self.ota, f"g{self.node}") + node_capacitance(self.cell, "out"),
                "held": node_capacitance(self.ota, self.node) + node_capacitance(self.cell, "node"),
                "mirror": node_capacitance(self.cell, "bd"), "follower": node_capacitance(self.cell, "sa")}
        found = {f"{net}_cap_{index}": probe for net, probes in nets.items() for index, probe in enumerate(probes)}
        found["compensation"] = self.compensation
        for name, path, quantity in (("pair_gm", self.pair, "gm"), ("follower_gm", self.follower, "gm"),
                                     ("follower_gmb", self.follower, "gmb"), ("follower_gds", self.follower, "gds"),
                                     ("load_gds", self.follower_load, "gds"), ("diode_gm", self.diode, "gm"),
                                     ("cascode_gm", self.cascode, "gm"), ("cascode_gmb", self.cascode, "gmb")):
            found[name] = self.probe(path, quantity)
        return found

    def follower_has_body_effect(self):
        device = self.cell[self.follower]
        return device["b"] != device["s"]


def capacitance(values, net):
    return sum(abs(value) for name, value in values.items() if name.startswith(f"{net}_cap_"))


def loop_parts(booster, values):
    """Transconductance reaching the output and the conductance and capacitance of each node"""
    v = {name: abs(value) for name, value in values.items()}
    body = v["follower_gmb"] if booster.follower_has_body_effect() else 0
    follower_conductance = v["follower_gm"] + body + v["follower_gds"] + v["load_gds"]
    # held node: the cascode works as a source follower from its gate
    cascode = v["cascode_gm"] + v["cascode_gmb"]
    gain = v["pair_gm"] * v["follower_gm"] / follower_conductance * v["cascode_gm"] / cascode
    return {"gm": gain, "out_cap": capacitance(v, "out") + v["compensation"], "held_cap": capacitance(v, "held"),
            "held_conductance": cascode, "mirror": v["diode_gm"] / capacitance(v, "mirror"),
            "follower": follower_conductance / capacitance(v, "follower")}


def margin_estimate(parts, inner_nodes, gm=None, out_cap=None, held_cap=None):
    """Phase margin of gm / (s out_cap) with the held node's pole; inner_nodes adds the mirror's
    pole-zero pair (half the signal passes the mirror) and the follower's pole"""
    gm = parts["gm"] if gm is None else gm
    out_cap = parts["out_cap"] if out_cap is None else out_cap
    held_cap = parts["held_cap"] if held_cap is None else held_cap
    held = parts["held_conductance"] / held_cap

    def lag(w):
        angle = math.atan(w / held)
        if inner_nodes:
            angle += math.atan(w / parts["mirror"]) - math.atan(w / (2 * parts["mirror"]))
            angle += math.atan(w / parts["follower"])
        return angle

    def magnitude(w):
        value = gm / (w * out_cap) / math.hypot(1, w / held)
        if inner_nodes:
            value *= math.hypot(1, w / (2 * parts["mirror"])) / math.hypot(1, w / parts["mirror"])
            value /= math.hypot(1, w / parts["follower"])
        return value

    low, high = 1e3, 1e13
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 90 - math.degrees(lag(low))


def tail(generated, node):
    """Path and terminals of the tail of the booster on node"""
    kind = booster_kinds(generated)[node]
    cell = devices((generated / "cells" / f"{kind}.cdl").read_text(), f"xota.xboost{node}")
    path = role(cell, **TAILS[node])
    return path, cell[path]


def tail_quantities(generated):
    """What a hand read of each tail's headroom needs: its drain and source nets, id, gm and vds"""
    found = {}
    for node in TAILS:
        path, device = tail(generated, node)
        found |= device_probes(f"tail_{node}", bench_net(generated, node, device["d"]),
                               bench_net(generated, node, device["s"]), path, device["model"])
    return found


@pytest.fixture(scope="module")
def nominal(generated, tmp_path_factory):
    booster = Booster(generated, NODE)
    text = with_probes(bench("booster"), {**booster.quantities(), **tail_quantities(generated)})
    return booster, simulate(text, generated, tmp_path_factory.mktemp("booster") / "nominal")


def estimates(reason):
    return [pytest.param(True, id="with_inner_nodes"),
            pytest.param(False, id="two_nodes", marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}"))]


@pytest.mark.slow
@pytest.mark.parametrize("inner_nodes", estimates(
    "the held node's pole lies far above the booster's crossover, so the margin is set by the booster's own "
    "mirror and follower nodes, which a two-node estimate leaves out"))
def test_phase_margin_against_a_hand_estimate(nominal, inner_nodes):
    booster, values = nominal
    estimate = margin_estimate(loop_parts(booster, values), inner_nodes)
    printed = values[f"booster_{NODE}_phase_margin_deg"]
    assert abs(printed - estimate) <= 10, (printed, estimate)


@pytest.mark.slow
@pytest.mark.parametrize("inner_nodes", [
    pytest.param(True, id="with_inner_nodes", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with the committed sizes a swap of the two node capacitances moves the estimate by only "
        "7.2 deg (56.6 against 49.4 deg), because booster_n's margin is set mostly by its mirror and follower "
        "nodes"))),
    pytest.param(False, id="two_nodes", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with the held node's pole far above the crossover, a two-node estimate sits near 80 deg, "
        "where a swap of the two capacitances moves it by less than 10 deg")))])
def test_the_estimate_tells_swapped_nodes_and_a_doubled_gm(nominal, inner_nodes):
    booster, values = nominal
    parts = loop_parts(booster, values)
    estimate = margin_estimate(parts, inner_nodes)
    swapped = margin_estimate(parts, inner_nodes, out_cap=parts["held_cap"], held_cap=parts["out_cap"])
    doubled = margin_estimate(parts, inner_nodes, gm=2 * parts["gm"])
    assert abs(swapped - estimate) > 10, (estimate, swapped)
    assert abs(doubled - estimate) > 10, (estimate, doubled)


# the tails' headroom against a hand read



@pytest.mark.slow
@pytest.mark.parametrize("node", TAILS)
def test_a_tail_headroom_against_a_hand_read(nominal, generated, node):
    _, values = nominal
    path, device = tail(generated, node)
    assert device["model"] == {"fn": "sg13_lv_nmos", "sn": "sg13_lv_pmos"}[node]
    check_hand_read(values, f"tail_{node}", values[f"booster_{node}_{path.rpartition('.x')[2]}_vds_over_vdsat"])


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason=(
    "listed miss: booster_p's tail (M5) sits below its saturation voltage, 0.81 of it at tt and 27 C and 0.50 at ss "
    "and 0 C (0.35 at 1.14 V), and booster_n's at 0.64 at ss and 0 C; three attempts to mend it are in "
    "runs/low_supply.md, and the optimiser takes it as a constraint"))
def test_every_booster_device_is_saturated_at_tt(nominal):
    _, values = nominal
    assert values["booster_headroom_min"] >= 1.0, values["booster_headroom_min"]


# figures and their absence

def margins(values):
    return {name: value for name, value in values.items() if re.fullmatch(r"booster_(\w+)_m\d+_sat_margin_mv", name)}


def ratios(values):
    return {name: value for name, value in values.items() if re.fullmatch(r"booster_(\w+)_m\d+_vds_over_vdsat", name)}


@pytest.mark.slow
def test_the_least_margin_and_ratio_are_the_least_printed_in_either_order(nominal, generated, tmp_path):
    _, values = nominal
    text = bench("booster")
    # the same loops run backwards
    for line in control(text):
        words = line.split()
        if words[:1] == ["foreach"] and words[1] in ("node", "device"):
            text = text.replace(line + "\n", line.replace(" ".join(words[2:]), " ".join(reversed(words[2:]))) + "\n")
    assert text != bench("booster")
    backwards = simulate(text, generated, tmp_path)
    expected = sum(len(transistors((generated / "cells" / f"{kind}.cdl").read_text()))
                   for kind in booster_kinds(generated).values())
    for printed in (values, backwards):
        assert len(margins(printed)) == len(ratios(printed)) == expected
        assert printed["booster_sat_margin_min_mv"] == min(margins(printed).values())
        assert printed["booster_headroom_min"] == min(ratios(printed).values())
    assert margins(backwards) == margins(values)
    assert ratios(backwards) == ratios(values)
    assert len(set(margins(values).values())) > 2
    assert len(set(ratios(values).values())) > 2


@pytest.mark.slow
@pytest.mark.parametrize("old, new, wrong", COMMON_MODE_EDGES)
def test_a_wrong_operating_point_gives_no_figure(generated, tmp_path, old, new, wrong):
    text = bench("booster")
    assert old in text, old
    text = text.replace(old, new)
    if wrong:
        with pytest.raises(RunError, match=f"wrong operating point: .*{wrong}"):
            simulate(text, generated, tmp_path)
        printed = figures((tmp_path / "run.log").read_text())
        assert set(printed) == {"output_cm_v", "input_cm_v"}
    else:
        printed = simulate(text, generated, tmp_path)
        assert all(f"booster_{node}_phase_margin_deg" in printed for node in BOOSTED_NODES)


@pytest.mark.slow
def test_a_failed_crossing_gives_no_margin(generated, tmp_path):
    # deliberate test bug: every sweep stops at 1 MHz, below each crossover
    text = bench("booster").replace("ac dec 20 1k 20g", "ac dec 20 1k 1meg")
    with pytest.raises(RunError):
        simulate(text, generated, tmp_path)
    printed = figures((tmp_path / "run.log").read_text())
    resting = ["main_unity_hz", "main_phase_margin_deg", "main_second_pole_hz",
               *(f"booster_{node}_{name}" for node in BOOSTED_NODES for name in ("unity_hz", "phase_margin_deg"))]
    assert not [name for name in resting if name in printed]
    assert "booster_sat_margin_min_mv" in printed
    assert "booster_headroom_min" in printed


@pytest.mark.slow
def test_a_failed_device_probe_leaves_out_the_least_margin_and_ratio(generated, tmp_path):
    # deliberate test bug: one device loop names a device that no booster has
    text = bench("booster")
    old = "    foreach device m8 m9\n"
    assert text.count(old) == 2
    text = text.replace(old, "    foreach device m8 m90\n", 1)
    with pytest.raises(RunError):
        simulate(text, generated, tmp_path)
    printed = figures((tmp_path / "run.log").read_text())
    assert "booster_fn_m8_sat_margin_mv" in printed
    assert "booster_fn_m90_sat_margin_mv" not in printed
    assert "booster_sat_margin_min_mv" not in printed
    assert "booster_fn_m8_vds_over_vdsat" in printed
    assert "booster_fn_m90_vds_over_vdsat" not in printed
    assert "booster_headroom_min" not in printed
