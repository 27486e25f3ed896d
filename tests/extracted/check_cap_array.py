"""Capacitance of one side's Cs in signoff's extracted cap_array, against the kit's cmim model.

Run after `signoff run` by `make extracted`; the netlist is not there before it."""

import re
from pathlib import Path

import pytest

from approx import just_past, near
from gumdrop_cells.netcap import read_subcircuit
from gumdrop_cells.primitives.params import read_library

REPO = Path(__file__).resolve().parents[2]
NETLIST = REPO / "build" / "signoff" / "residue_stage" / "netlists" / "cap_array.spice"

# cmim_core of the kit's capacitor models at cap_typ: area and perimeter capacitance
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18


def model_capacitance(w_um, l_um):
    return AREA_F_PER_UM2 * w_um * l_um + PERIMETER_F_PER_UM * 2 * (w_um + l_um)


def length_um(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)u", text)
    assert match, f"length {text!r} not in um"
    return float(match.group(1))


def between(subcircuit, first, second):
    """Capacitance between two nets: cap_cmim devices at their model value, and the parasitics."""
    devices = [instance for instance in subcircuit.instances
               if instance.model == "cap_cmim" and set(instance.nets) == {first, second}]
    total = sum(model_capacitance(length_um(device.parameters["w"]), length_um(device.parameters["l"]))
                for device in devices)
    total += sum(capacitor.value for capacitor in subcircuit.capacitors if set(capacitor.nets) == {first, second})
    return len(devices), total


def test_hand_calculation_of_one_unit():
    # 5.75 um square: 1.5 fF/um2 x 33.0625 um2 + 0.04 fF/um x 23 um = 49.59375 + 0.92 fF
    assert model_capacitance(5.75, 5.75) == near(50.51375e-15, rel=1e-9)
    for past in just_past(50.51375e-15, 1e-9):
        assert past != near(50.51375e-15, rel=1e-9)


@pytest.mark.parametrize("top, bottom", [("sp", "bsp"), ("sn", "bsn")])
def test_sampling_capacitor_against_eight_units(top, bottom):
    (entry,) = read_library(REPO / "design" / "library.toml", ["cap_array"])
    subcircuit = read_subcircuit(NETLIST, "cap_array")
    count, capacitance = between(subcircuit, top, bottom)
    expected = entry["cs"] * model_capacitance(entry["unit"], entry["unit"])
    assert count == entry["cs"] == 8
    assert capacitance == near(expected, rel=0.05)
    for past in (0.0, *just_past(expected, 0.05)):
        assert past != near(expected, rel=0.05)
