"""The switch bench against device currents, a planted half-size switch, and runs that give no figure."""

import re
from pathlib import Path

import pytest

from gumdrop_cells.sizing.runner import RunError, corners, deck, run, with_probes
from test_ota_benches import probe

ROOT = Path(__file__).resolve().parents[1]
KINDS = ("input", "dac", "top", "ca_reset", "ca_connect", "out_reset", "cmfb")
CELLS = tuple(f"sw_{kind}" for kind in KINDS) + ("cap_array", "cap_cmfb", "ota_fc", "booster_n", "booster_p",
                                                 "ota_bias")
FIGURES = ("cs_ff", "ca_ff", "cc_ff", "cr_ff", "cin_sample_ff", "top_open_ff",
           *(f"{figure}_{kind}_{unit}" for kind in KINDS for figure, unit in (("ron", "ohm"), ("rc", "ns"))))
TEMP = 27

pytestmark = pytest.mark.slow


def cells(replaced=None):
    replaced = replaced or {}
    return "".join(replaced.get(name) or (ROOT / "cells" / f"{name}.cdl").read_text() for name in CELLS)


def bench():
    return (ROOT / "benches" / "switch_ron.sp").read_text()


def simulate(text, folder, cell_text=None, want=FIGURES):
    return run(deck(text, corners()["tt"], TEMP, cells() if cell_text is None else cell_text), folder, want)


def held_at(text, kind, level):
    """The bench with one switch's sweep pinned to a single level"""
    sweep = re.search(rf"^Bcen_{kind} cen_{kind} 0 v = .*$", text, flags=re.M)
    assert sweep, kind
    return text.replace(sweep.group(0), f"Bcen_{kind} cen_{kind} 0 v = {level} + 0 * v(vx)")


def cmim(side_um):
    """A square cap_cmim by the kit's cmim_core at cap_typ: 1.5 fF/um2 and 0.04 fF/um of edge"""
    return (1.5 * side_um ** 2 + 0.04 * 4 * side_um) * 1e-15


# on-resistance

def test_the_input_switch_at_mid_range_against_its_two_drain_currents(tmp_path):
    level, drop = 0.6, 0.01
    figure = simulate(held_at(bench(), "input", level), tmp_path / "bench")["ron_input_ohm"]

    # each device of sw_input alone, with the bench's 10 mV centred on the level
    devices = [line.split() for line in (ROOT / "cells" / "sw_input.cdl").read_text().splitlines()
               if line.startswith("M")]
    models = {fields[5]: " ".join(fields[5:]) for fields in devices}
    assert set(models) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    text = f"""drain currents of sw_input
Vdd vdd 0 {{vdd}}
Vnd nd 0 {level + drop / 2}
Vns ns 0 {level - drop / 2}
XMn nd vdd ns 0 {models["sg13_lv_nmos"]}
Vpd pd 0 {level + drop / 2}
Vps ps 0 {level - drop / 2}
XMp pd 0 ps vdd {models["sg13_lv_pmos"]}
.control
op
let id_n = abs(i(vnd))
let id_p = abs(i(vpd))
echo "id_n = $&id_n"
echo "id_p = $&id_p"
.endc
.end
"""
    currents = run(deck(text, corners()["tt"], TEMP, ""), tmp_path / "devices", want=("id_n", "id_p"))
    assert currents["id_n"] > 0 and currents["id_p"] > 0
    hand = drop / (currents["id_n"] + currents["id_p"])
    assert figure == pytest.approx(hand, rel=0.05)


def test_a_switch_of_half_the_width_reads_twice_the_resistance(tmp_path):
    full = simulate(bench(), tmp_path / "full")

    # half the fingers, so each finger stays as drawn
    def halved(line):
        if not line.startswith("M"):
            return line
        width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        fingers = int(re.search(r"\bng=(\d+)", line).group(1))
        assert fingers % 2 == 0, line
        line = re.sub(r"\bw=[\d.]+u", f"w={width / 2:g}u", line)
        return re.sub(r"\bng=\d+", f"ng={fingers // 2}", line)

    planted = "\n".join(halved(line) for line in (ROOT / "cells" / "sw_input.cdl").read_text().splitlines()) + "\n"
    assert planted != (ROOT / "cells" / "sw_input.cdl").read_text()
    half = simulate(bench(), tmp_path / "half", cell_text=cells({"sw_input": planted}))

    assert half["ron_input_ohm"] == pytest.approx(2 * full["ron_input_ohm"], rel=0.1)
    assert half["rc_input_ns"] == pytest.approx(2 * full["rc_input_ns"], rel=0.1)
    assert half["ron_dac_ohm"] == pytest.approx(full["ron_dac_ohm"], rel=0.001)


# capacitances

def test_the_capacitances_are_the_units_of_the_array_and_the_cmfb(tmp_path):
    v = simulate(bench(), tmp_path)
    assert v["cs_ff"] == pytest.approx(8 * cmim(5.75) * 1e15, rel=0.02)
    assert v["ca_ff"] == pytest.approx(2 * cmim(5.75) * 1e15, rel=0.02)
    assert v["cc_ff"] == pytest.approx(cmim(4.0) * 1e15, rel=0.02)
    assert v["cr_ff"] == pytest.approx(cmim(4.0) * 1e15, rel=0.02)
    assert v["rc_ca_reset_ns"] == pytest.approx(v["ron_ca_reset_ohm"] * v["ca_ff"] * 1e-6, rel=0.001)


# runs that give no figure

@pytest.mark.parametrize("old, new, says", [
    ('echo "rc_{$kind}_ns = $&rc"', 'echo "rc_{$kind}_time = $&rc"', "no figure rc_input_ns"),
    ('echo "rc_{$kind}_ns = $&rc"', 'echo "rc_{$kind}_ns = $&rc ns"', "no figure rc_input_ns"),
    ('echo "cin_sample_ff = $&value"', 'echo "cin_sample_ff = $&cin_sample"', "ngspice failed"),
    ("foreach kind input dac top ca_reset ca_connect out_reset cmfb", "foreach kind input dac top ca_reset",
     "no figure ron_ca_connect_ohm"),
    # a capacitor that the AC source no longer reaches would read zero and pass any budget
    ("Vcs cs_bottom 0 dc 0 ac 1", "Vcs cs_bottom 0 dc 0 ac 0", "no figure ron_input_ohm"),
])
def test_a_run_with_a_missing_or_garbled_figure_fails(tmp_path, old, new, says):
    text = bench()
    assert old in text, old
    with pytest.raises(RunError, match=says):
        simulate(text.replace(old, new), tmp_path)



def node_swing(text, nodes):
    """The bench printing the real part of each node's voltage in its AC run, as node_ac"""
    anchor = 'echo "cin_sample_ff = $&value"\n'
    assert anchor in text
    lines = "".join(f'let {name}_ac = real(v(xota.{name}))\necho "{name}_ac = ${"&"}{name}_ac"\n' for name in nodes)
    return text.replace(anchor, anchor + lines, 1)


def test_the_open_top_switch_and_the_sample_phase_input_against_their_devices(tmp_path):
    # the open switch: junction and overlap of both devices on terminal a; the input: its gate's intrinsic
    # capacitance to each terminal and both overlaps
    switch = {f"{device}_{part}": f"@n.xtop_open.x{device}.n{model}[{part}]"
              for device, model in (("m1", "sg13_lv_nmos"), ("m2", "sg13_lv_pmos")) for part in ("cjd", "cgdol")}
    pair = {f"input_{part}": probe("input", part) for part in ("cgs", "cgd", "cgb", "cgsol", "cgdol")}
    text = node_swing(with_probes(bench(), {**switch, **pair}), ("tail", "fn"))
    v = simulate(text, tmp_path, want=FIGURES + tuple(switch) + tuple(pair) + ("tail_ac", "fn_ac"))
    assert v["top_open_ff"] == pytest.approx(1e15 * sum(abs(v[name]) for name in switch), rel=0.05)

    # Only vinp is driven, so the tail follows it by about half and the gate-source capacitance sees the
    # rest. The booster holds the fold node, and the gate-drain capacitance sees vinp less the fold node.
    part = {name: abs(v[f"input_{name}"]) for name in ("cgs", "cgd", "cgb", "cgsol", "cgdol")}
    hand = ((part["cgs"] + part["cgsol"]) * (1 - v["tail_ac"]) + (part["cgd"] + part["cgdol"]) * (1 - v["fn_ac"])
            + part["cgb"])
    assert 0.3 < v["tail_ac"] < 0.6 and abs(v["fn_ac"]) < 0.2
    assert v["cin_sample_ff"] == pytest.approx(1e15 * hand, rel=0.1)
