import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from approx import just_past, near
from gumdrop_cells.kit import LAYERS, pdk_root
from gumdrop_cells.layoutcheck.intent import Group, Intent, Matched, read_intent
from gumdrop_cells.netcap import NetcapError, measure, net_of, parse_value, read_subcircuit, roles
from gumdrop_cells.netcap.__main__ import main

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "netcap"
PAIR = CASES / "pair.intent.toml"
FEMTO = 1e-15


def run(capsys, folder, *intents):
    code = main(["--netlists", str(folder), *(str(intent) for intent in intents)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def spread_lines(lines):
    return {line.split(":")[0]: line for line in lines if ": spread " in line}


# values and node names

@pytest.mark.parametrize(
    "text, value",
    [
        ("5.26945e-16", 5.26945e-16),
        ("1.2f", 1.2e-15),
        ("0.0005p", 5e-16),
        ("50a", 5e-17),
        ("0.05fF", 5e-17),
        (".6f", 6e-16),
        ("1F", 1e-15),
        ("2meg", 2e6),
        ("3k", 3e3),
        ("0.82166f", 0.82166e-15),
        ("4", 4.0),
    ],
)
def test_value(text, value):
    assert parse_value(text) == near(value, rel=1e-12)
    for past in just_past(value, 1e-12):
        assert past != near(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0,6f", "1.2x", "f", "", "1e", "1.2.3f", "-1f", "6e-16x"])
def test_garbled_value(text):
    with pytest.raises(ValueError):
        parse_value(text)


@pytest.mark.parametrize(
    "node, net",
    [
        ("da__label1xt0", "da"),
        ("s__label0xn15", "s"),
        ("vss", "vss"),
        ("sub!", "sub"),
        ("sub", "sub"),
        ("a_n12_34#", "a_n12_34#"),
    ],
)
def test_net_of_node(node, net):
    assert net_of(node) == net


def test_node_of_unknown_form():
    with pytest.raises(ValueError, match="da__n3"):
        net_of("da__n3")


# sums

def test_capacitance_of_each_net():
    subcircuit = read_subcircuit(CASES / "past_a" / "pair.spice", "pair")
    expected = {"da": 2.042, "db": 2.0, "ga": 2.042, "gb": 2.0}
    for net, value in expected.items():
        assert subcircuit.capacitance(net) == near(value * FEMTO, rel=1e-9)
        for past in just_past(value * FEMTO, 1e-9):
            assert past != near(value * FEMTO, rel=1e-9)


def test_capacitors_within_one_net_are_left_out():
    subcircuit = read_subcircuit(CASES / "past_a" / "pair.spice", "pair")
    within = {capacitor.name for capacitor in subcircuit.capacitors if capacitor.nets[0] == capacitor.nets[1]}
    assert within == {"Cw4", "Cw8"}
    assert subcircuit.capacitance("da") < 2.1 * FEMTO


def test_scaled_values_give_the_same_sums():
    scaled = read_subcircuit(CASES / "inside_b" / "pair.spice", "pair")
    assert scaled.capacitance("da") == near(2.0 * FEMTO, rel=1e-9)
    assert scaled.capacitance("db") == near(2.038 * FEMTO, rel=1e-9)
    for value in (2.0, 2.038):
        for past in just_past(value * FEMTO, 1e-9):
            assert past != near(value * FEMTO, rel=1e-9)

    # the two nets' sums, each against the other
    assert scaled.capacitance("da") != near(2.038 * FEMTO, rel=1e-9)
    assert scaled.capacitance("db") != near(2.0 * FEMTO, rel=1e-9)


def test_substrate_written_with_and_without_bang():
    subcircuit = read_subcircuit(CASES / "substrate" / "line.spice", "line")
    assert subcircuit.nets == {"wire", "sub"}
    assert subcircuit.capacitance("wire") == near(0.75 * FEMTO, rel=1e-9)
    assert subcircuit.capacitance("sub") == near(0.75 * FEMTO, rel=1e-9)
    for past in just_past(0.75 * FEMTO, 1e-9):
        assert past != near(0.75 * FEMTO, rel=1e-9)


def test_continued_port_line():
    subcircuit = read_subcircuit(CASES / "mirror" / "mirror.spice", "mirror")
    assert {"da", "db", "g", "s", "vss"} <= subcircuit.nets


# comparisons

@pytest.mark.parametrize("case, largest, least", [("past_a", "da", "db"), ("past_b", "db", "da")])
def test_spread_in_both_orders(case, largest, least):
    comparisons = measure(read_intent(PAIR), CASES / case)
    diffusion = next(comparison for comparison in comparisons if comparison.role == "drain")
    assert diffusion.largest.net == largest
    assert diffusion.least.net == least
    assert diffusion.spread == pytest.approx(0.021, rel=1e-6)
    assert not diffusion.passed


@pytest.mark.parametrize("case", ["past_a", "past_b"])
def test_just_past_the_limit(capsys, case):
    code, lines, _ = run(capsys, CASES / case, PAIR)
    assert code == 1
    assert lines[-1] == "matched capacitance: FAIL (2 findings)"
    spreads = spread_lines(lines)
    assert set(spreads) == {"pair pair gate", "pair pair drain"}
    for line in spreads.values():
        assert "spread 2.10 %" in line
        assert line.endswith("limit 2 %: FAIL")


@pytest.mark.parametrize("case", ["inside_a", "inside_b"])
def test_just_inside_the_limit(capsys, case):
    code, lines, _ = run(capsys, CASES / case, PAIR)
    assert code == 0
    assert lines[-1] == "matched capacitance: PASS"
    for line in spread_lines(lines).values():
        assert "spread 1.90 %" in line
        assert line.endswith("limit 2 %: PASS")


def test_table(capsys):
    _, lines, _ = run(capsys, CASES / "past_a", PAIR)
    assert lines[0].split() == ["cell", "matched", "set", "role", "net", "capacitance", "fF", "per", "unit", "fF"]
    rows = [line.split() for line in lines[1:5]]
    assert rows == [
        ["pair", "pair", "gate", "ga", "2.0420", "1.0210"],
        ["pair", "pair", "gate", "gb", "2.0000", "1.0000"],
        ["pair", "pair", "drain", "da", "2.0420", "1.0210"],
        ["pair", "pair", "drain", "db", "2.0000", "1.0000"],
    ]


def test_mirror_compared_per_unit():
    # a 1:2 mirror sketched here, with groups of unequal unit counts
    intent = sketch_intent(("a", "g", ["da", "s"]), ("b", "g", ["db", "s"]), units=[1, 2], cell="mirror")
    comparisons = measure(intent, CASES / "mirror")
    # both groups share the gate, so only the drains are compared
    assert [comparison.role for comparison in comparisons] == ["drain"]
    assert comparisons[0].spread == pytest.approx(0, abs=1e-12)


def test_two_intents_count_findings_together(capsys):
    folder = CASES / "past_a"
    code, lines, _ = run(capsys, folder, PAIR, PAIR)
    assert code == 1
    assert lines[-1] == "matched capacitance: FAIL (4 findings)"


# inputs that stop the measurement

@pytest.mark.parametrize(
    "case, message",
    [
        ("other_subckt", "no subcircuit pair"),
        ("missing_net", "net 'gb' of group b is not in subcircuit pair"),
        ("garbled_line", "capacitor line not understood"),
        ("garbled_value", "'0,6f' is not a SPICE number"),
        ("no_capacitor", "holds no capacitor"),
        ("unknown_node", "'da__n3' is not a net name"),
        ("no_ends", "has no .ends"),
        ("hierarchy", "a flat netlist is needed"),
        ("uncoupled_net", "no capacitor joins net 'gb'"),
    ],
)
def test_input_that_cannot_be_measured(capsys, case, message):
    code, lines, error = run(capsys, CASES / case, PAIR)
    assert code == 2
    assert lines == []
    assert message in error
    assert error.startswith("matched capacitance: cannot run:")


def test_missing_netlist(capsys, tmp_path):
    code, lines, error = run(capsys, tmp_path, PAIR)
    assert code == 2
    assert lines == []
    assert "pair.spice: no netlist" in error


def test_missing_intent(capsys, tmp_path):
    code, _, error = run(capsys, CASES / "past_a", tmp_path / "pair.intent.toml")
    assert code == 2
    assert "no such intent file" in error


def test_intent_without_matched_set(capsys):
    code, _, error = run(capsys, CASES / "past_a", CASES / "device.intent.toml")
    assert code == 2
    assert "no matched set with wiring = true" in error


def sketch_intent(*groups, units=None, cell="sketch"):
    units = units or [1] * len(groups)
    members = [Group(name, "nmos", (("gate", gate), ("drain", drain), ("source", source)), count)
               for (name, gate, (drain, source)), count in zip(groups, units)]
    return Intent(
        path=Path(f"{cell}.intent.toml"),
        cell=cell,
        generator="pair",
        kit="ihp-sg13g2",
        groups=tuple(members),
        matched=(Matched("set", tuple(group.name for group in members), True),),
        dummies=(),
        rings=(),
    )


def test_roles_of_a_pair():
    intent = read_intent(PAIR)
    found = roles(intent, intent.matched[0])
    assert [(role, [net for _, net in members]) for role, members in found] == [
        ("gate", ["ga", "gb"]),
        ("drain", ["da", "db"]),
    ]


def test_gate_shared_by_some_groups_only():
    intent = sketch_intent(("a", "g1", ["da", "s"]), ("b", "g1", ["db", "s"]), ("c", "g2", ["dc", "s"]))
    with pytest.raises(NetcapError, match="some groups share their gate net"):
        roles(intent, intent.matched[0])


def test_sources_shared_by_some_groups_only():
    intent = sketch_intent(("a", "ga", ["da", "s"]), ("b", "gb", ["db", "s"]), ("c", "gc", ["dc", "s2"]))
    with pytest.raises(NetcapError, match="some groups share their source net"):
        roles(intent, intent.matched[0])


def test_drain_and_source_of_their_own():
    # a cascode's groups own both their source and their drain, and each is compared
    intent = sketch_intent(("a", "g", ["da", "xa"]), ("b", "g", ["db", "xb"]), units=[2, 2])
    found = roles(intent, intent.matched[0])
    assert [(role, [net for _, net in members]) for role, members in found] == [
        ("drain", ["da", "db"]),
        ("source", ["xa", "xb"]),
    ]


def test_groups_with_nothing_of_their_own():
    intent = sketch_intent(("a", "g", ["d", "s"]), ("b", "g", ["d", "s"]))
    with pytest.raises(NetcapError, match="no net of their own"):
        roles(intent, intent.matched[0])


def test_command_line():
    command = [sys.executable, "-m", "gumdrop_cells.netcap", "--netlists", str(CASES / "past_b"), str(PAIR)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "matched capacitance: FAIL (2 findings)"

    result = subprocess.run(command[:3] + [str(PAIR)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


# one Metal2 line extracted by Magic against area and fringe capacitance

# Magic technology ihp-sg13g2, extract section, style ngspice, nominal values for metal2:
# defaultareacap allm2 metal2 in aF/um^2 and defaultperimeter allm2 metal2 in aF/um
METAL2_AREA_AF_UM2 = 18.180
METAL2_FRINGE_AF_UM = 34.798

LINE_WIDTH_UM = 0.5
LINE_LENGTH_UM = 10.0
MAGIC_TIMEOUT_S = 60


@pytest.mark.slow
def test_metal2_line_against_hand_calculation(tmp_path):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    rcfile = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert rcfile.is_file(), f"no Magic set-up at {rcfile}"

    # labelled line over bare substrate
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("line")
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.DBox(0, 0, LINE_WIDTH_UM, LINE_LENGTH_UM))
    text = db.DText("wire", db.DTrans(LINE_WIDTH_UM / 2, LINE_LENGTH_UM / 2))
    cell.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(text)
    layout.write(str(tmp_path / "line.gds"))

    shutil.copy(CASES / "extract_line.tcl", tmp_path)
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract_line.tcl"],
        cwd=tmp_path,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=MAGIC_TIMEOUT_S,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = tmp_path / "line.spice"
    assert netlist.is_file() and netlist.stat().st_size > 0, "Magic wrote no netlist"

    subcircuit = read_subcircuit(netlist, "line")
    # Magic names the unlabelled substrate sub! and ext2spice writes it as sub
    assert subcircuit.nets == {"wire", "sub"}

    area = LINE_WIDTH_UM * LINE_LENGTH_UM
    perimeter = 2 * (LINE_WIDTH_UM + LINE_LENGTH_UM)
    hand = (area * METAL2_AREA_AF_UM2 + perimeter * METAL2_FRINGE_AF_UM) * 1e-18
    assert subcircuit.capacitance("wire") == near(hand, rel=1e-3)
    for past in just_past(hand, 1e-3):
        assert past != near(hand, rel=1e-3)


def capacitor_intent(*groups, wiring=True):
    members = [Group(name, "cmim", (("top", top), ("bottom", bottom)), units) for name, top, bottom, units in groups]
    return Intent(path=Path("caps.intent.toml"), cell="caps", generator="cap_array", kit="ihp-sg13g2",
                  groups=tuple(members), matched=(Matched("set", tuple(group.name for group in members), wiring),),
                  dummies=(), rings=())


def test_capacitor_roles():
    # two sides' sampling capacitors: top and bottom plates both their own
    intent = capacitor_intent(("csp", "sp", "bsp", 8), ("csn", "sn", "bsn", 8))
    found = roles(intent, intent.matched[0])
    assert [(role, [net for _, net in members]) for role, members in found] == [
        ("top", ["sp", "sn"]),
        ("bottom", ["bsp", "bsn"]),
    ]


def test_capacitors_of_one_summing_node():
    # Cs and Ca of one side share the top plate, so only their bottoms are compared
    intent = capacitor_intent(("csp", "sp", "bsp", 8), ("cap", "sp", "bap", 2))
    found = roles(intent, intent.matched[0])
    assert [role for role, _ in found] == ["bottom"]


def test_set_of_two_kinds_of_device():
    members = (Group("a", "nmos", (("gate", "ga"), ("drain", "da"), ("source", "s")), 1),
               Group("c", "cmim", (("top", "t"), ("bottom", "b")), 1))
    intent = Intent(path=Path("mixed.intent.toml"), cell="mixed", generator="pair", kit="ihp-sg13g2", groups=members,
                    matched=(Matched("set", ("a", "c"), True),), dummies=(), rings=())
    with pytest.raises(NetcapError, match="different devices"):
        roles(intent, intent.matched[0])


def test_sets_without_matched_wiring_are_not_measured():
    intent = capacitor_intent(("csp", "sp", "bsp", 8), ("csn", "sn", "bsn", 8), wiring=False)
    with pytest.raises(NetcapError, match="no matched set with wiring = true"):
        measure(intent, CASES / "past_a")


def test_instances_read_with_their_parameters(tmp_path):
    netlist = tmp_path / "caps.spice"
    netlist.write_text(".subckt caps sp bsp vss\nX0 sp__label0xt0 bsp cap_cmim w=5.75u l=5.75u\n"
                       "C0 sp vss 1.5f\n.ends\n")
    (instance,) = read_subcircuit(netlist, "caps").instances
    assert (instance.name, instance.nets, instance.model) == ("X0", ("sp", "bsp"), "cap_cmim")
    assert instance.parameters == {"w": "5.75u", "l": "5.75u"}


def test_garbled_instance_parameter(tmp_path):
    netlist = tmp_path / "caps.spice"
    netlist.write_text(".subckt caps sp bsp vss\nX0 sp bsp cap_cmim w=5.75u =2\nC0 sp vss 1.5f\n.ends\n")
    with pytest.raises(NetcapError, match="line 2: parameter '=2' not understood"):
        read_subcircuit(netlist, "caps")
