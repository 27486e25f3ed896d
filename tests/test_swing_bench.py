"""The swing bench's deck, and at tt and 27 C its headroom figures against hand reads."""

import itertools
import re
from pathlib import Path

import pytest

from gumdrop_cells.sizing.runner import RunError, corners, deck, figures, run

from bench_edges import COMMON_MODE_EDGES
from headroom import check_hand_read, device_probes
from test_booster_bench import control, elements, instance, subcircuit_ports, transistors

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ota_fc", "ota_bias", "booster_p", "booster_n")
TEMP = 27
SIDES = ("neg", "mid", "pos")
# the tail self-cascode's lower device, printed but kept out of the least
OUTSIDE_LEAST = {"m1"}
# ota_bias's sink replica and its cascode
BIAS_DEVICES = {"m15", "m16"}
RATIO = re.compile(r"abs\(@n\.(\w+)\.x(\{\$device\}|\w+)\.n(\w+)\[vds\]\) / abs\(@n\.\1\.x\2\.n\3\[vdss\]\)")


def bench():
    return (ROOT / "benches" / "swing.sp").read_text()


def cell(name):
    return (ROOT / "cells" / f"{name}.cdl").read_text()


def simulate(text, folder):
    return run(deck(text, corners()["tt"], TEMP, "".join(map(cell, CELLS))), folder)


def ratio_reads(text):
    """{(instance, device, model)} of every vds over vdss that the control block reads"""
    found, blocks = set(), []
    for line in control(text):
        words = line.split()
        if words[:1] in (["foreach"], ["if"]):
            blocks.append(words)
        elif words == ["end"]:
            blocks.pop()
        for path, device, model in RATIO.findall(line):
            if device == "{$device}":
                names = next(block[2:] for block in reversed(blocks) if block[:2] == ["foreach", "device"])
            else:
                names = [device]
            found |= {(path, name, model) for name in names}
    return found


def bench_net(net):
    """An ota_fc net as the bench names it"""
    ports = dict(zip(subcircuit_ports(cell("ota_fc")), instance(bench(), "Xota")[1:-1]))
    return ports.get(net, f"xota.{net}")


def with_target_probes(text, probes):
    """The bench that also prints, at every target, quantities of the operating point that its figures read"""
    lines = "".join(f'    unlet probe\n    let probe = {vector}\n    echo "{name}_{{$side}} = $&probe"\n'
                    for name, vector in probes.items())
    assert text.count("\n    op\n") == 1
    return text.replace("\n    op\n", "\n    op\n" + lines, 1)


def ratios(values, devices=None):
    """{(device, side): ratio} of ota_fc's printed ratios, or of devices alone"""
    found = {}
    for name, value in values.items():
        match = re.fullmatch(r"swing_(m\d+)_vds_over_vdsat_(\w+)", name)
        if match and (devices is None or match.group(1) in devices):
            found[match.groups()] = value
    return found


def counted(values):
    return {key: value for key, value in ratios(values).items() if key[0] not in OUTSIDE_LEAST}


def operating_point_names():
    return {f"{name}_{side}" for name in ("output_cm_v", "input_cm_v", "output_diff_v") for side in SIDES}


# the deck, read without a run

def test_every_main_device_has_its_ratio_with_its_own_model():
    expected = {("xota", name, device["model"]) for name, device in transistors(cell("ota_fc")).items()}
    expected |= {("xbias", name, device["model"])
                 for name, device in transistors(cell("ota_bias")).items() if name in BIAS_DEVICES}
    assert len(expected) == 16
    assert ratio_reads(bench()) == expected


def test_the_common_mode_amplifier_is_that_of_the_booster_bench():
    text, reference = bench(), (ROOT / "benches" / "booster.sp").read_text()
    for name in ("Ecm", "Rcm"):
        assert instance(text, name) == instance(reference, name)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [line for line in reference.splitlines() if line.startswith(".nodeset")]
    assert instance(text, "Xota")[-1] == "ota_fc"
    assert not [line for line in elements(text) if line.split()[0].startswith("Xota") and line.split()[0] != "Xota"]


# one device's headroom against a hand read

# (device, side) pairs: the PMOS fold cascode on fn and the one on fp, which carries voutp at 0.8 V,
# and a sink of the cmfb share
HAND_READS = [("m7", "pos"), ("m8", "pos"), ("m13", "pos")]



def hand_probes():
    probes = {}
    devices = transistors(cell("ota_fc"))
    for name, _ in HAND_READS:
        device = devices[name]
        probes |= device_probes(name, bench_net(device["d"]), bench_net(device["s"]), f"xota.x{name}", device["model"])
    return probes


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(with_target_probes(bench(), hand_probes()), tmp_path_factory.mktemp("swing") / "nominal")


@pytest.mark.slow
@pytest.mark.parametrize("name, side", HAND_READS)
def test_a_device_headroom_against_a_hand_read(nominal, name, side):
    values = nominal
    check_hand_read(values, name, values[f"swing_{name}_vds_over_vdsat_{side}"], suffix=f"_{side}")


@pytest.mark.slow
def test_the_upper_output_is_the_tighter_pmos_cascode(nominal):
    # voutp - voutn = +0.4 V puts voutp, on M8's drain, at 0.8 V
    values = nominal
    assert values["swing_m8_vds_over_vdsat_pos"] < values["swing_m7_vds_over_vdsat_pos"]
    assert values["swing_m7_vds_over_vdsat_neg"] < values["swing_m8_vds_over_vdsat_neg"]


# figures and their absence

def reordered(text, sides, backwards):
    """The bench with its targets in the order sides, and its device loops backwards when asked"""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["foreach", "side"]:
            line = line.replace(" ".join(words[2:]), " ".join(sides))
        elif words[:2] == ["foreach", "device"] and backwards:
            line = line.replace(" ".join(words[2:]), " ".join(reversed(words[2:])))
        lines.append(line)
    return "\n".join(lines) + "\n"


def rotations(sides):
    return [(*sides[start:], *sides[:start]) for start in range(len(sides))]


# every order of the three targets, the device loops backwards whenever the targets run backwards
ORDERS = [pytest.param(sides, backwards, id="-".join(sides) + ("-backwards" if backwards else ""))
          for backwards, first in ((False, SIDES), (True, SIDES[::-1])) for sides in rotations(first)]


@pytest.mark.slow
@pytest.mark.parametrize("sides, backwards", ORDERS)
def test_the_least_ratio_is_the_least_printed_in_every_order(tmp_path, sides, backwards):
    text = reordered(bench(), sides, backwards)
    if sides != SIDES or backwards:
        assert text != bench()
    printed = simulate(text, tmp_path)
    assert set(ratios(printed)) == {(name, side) for name in transistors(cell("ota_fc")) for side in SIDES}
    for side in SIDES:
        least = min(value for (name, where), value in counted(printed).items() if where == side)
        assert printed[f"swing_headroom_min_{side}"] == least
    assert printed["swing_headroom_min"] == min(counted(printed).values())
    # unequal values, so a least that took the first or the last would show
    assert len(set(counted(printed).values())) > 2
    assert len({printed[f"swing_headroom_min_{side}"] for side in SIDES}) > 1


@pytest.mark.slow
def test_a_failed_device_probe_leaves_out_the_least(tmp_path):
    # deliberate test bug: the PMOS loop names a device that ota_fc does not have
    text = bench()
    old = "    foreach device m5 m6 m7 m8\n"
    assert text.count(old) == 1
    text = text.replace(old, "    foreach device m5 m6 m7 m80\n")
    with pytest.raises(RunError):
        simulate(text, tmp_path)
    printed = figures((tmp_path / "run.log").read_text())
    for side in SIDES:
        assert f"swing_m7_vds_over_vdsat_{side}" in printed
        assert f"swing_m80_vds_over_vdsat_{side}" not in printed
        assert f"swing_headroom_min_{side}" not in printed
        assert f"swing_bias_m15_vds_over_vdsat_{side}" in printed
    assert "swing_headroom_min" not in printed


# The input common-mode edges of the OTA benches move their DC paths, which this bench has not.
# Here the ideal loop's two sources are moved instead, and the loop's own target is shifted.
SWING_EDGES = [
    *(edge for edge in COMMON_MODE_EDGES if "{vcmi - vcm}" not in edge[0]),
    ("v = v(vcmi) ", "v = v(vcmi) - 0.025 ", "input common mode"),
    ("v = v(vcmi) ", "v = v(vcmi) - 0.015 ", None),
    ("v(target)) / 2", "v(target) - 0.011) / 2", "differential output"),
    ("v(target)) / 2", "v(target) - 0.009) / 2", None),
]


@pytest.mark.slow
@pytest.mark.parametrize("old, new, wrong", SWING_EDGES)
def test_a_wrong_operating_point_gives_no_figure(tmp_path, old, new, wrong):
    text = bench()
    assert old in text, old
    text = text.replace(old, new)
    if wrong:
        with pytest.raises(RunError, match=f"wrong operating point: .*{wrong}"):
            simulate(text, tmp_path)
        printed = figures((tmp_path / "run.log").read_text())
        assert set(printed) == operating_point_names()
    else:
        printed = simulate(text, tmp_path)
        assert "swing_headroom_min" in printed


def test_the_edges_reach_both_loop_sources():
    text = bench()
    for old in ("v = v(vcmi) ", "v(target)) / 2"):
        assert text.count(old) == 2, old


# the design review's G1: at 85 C the PMOS cascode of the output at 0.8 V leaves saturation

@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason=(
    "listed miss (design review G1): at tt and 85 C the PMOS fold cascode of the output at 0.8 V sits at 0.95 "
    "of its saturation voltage (0.66 at 1.14 V), because vrefp is a difference of two gate voltages and "
    "leaves it 0.13 to 0.22 V; the optimiser's issue budgets the upper headroom"))
def test_every_main_device_is_saturated_across_the_swing_at_85_c(tmp_path):
    printed = run(deck(bench(), corners()["tt"], 85, "".join(map(cell, CELLS))), tmp_path)
    assert printed["swing_headroom_min"] >= 1.0, printed["swing_headroom_min"]
