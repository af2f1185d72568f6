# ============================================================================
# test_wells.py: analog and switch devices kept to separate NWells
# ============================================================================

import os
import sys

import klayout.db as db
import pytest

from goose_bias.checks import wells
from goose_bias.checks.layout import Device, trace

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "rings"))

import cases  # noqa: E402

ANALOG = {"gate": "VCAS", "source": "VDD", "drain": "VT", "kind": "pmos"}
SWITCH = {"gate": "D0", "source": "VT", "drain": "IOUT", "kind": "pmos"}
DUMMY = {"gate": "VDD", "source": "VDD", "drain": "VDD", "kind": "pmos"}


def verdict(path):
    try:
        return wells.check_layout(str(path))
    except wells.WellError as error:
        return error


def one_well(name, left, right):
    case = cases.Case(name)
    case.well(0, 0, 8.0, 5.0)
    case.device(2.0, 2.0, **left)
    case.device(5.0, 2.0, **right)
    return case


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

def test_built_pmos_cell():
    assert wells.check_cell("guard_ring_nwell", BUILD) == (
        "wells guard_ring_nwell: 1 NWell, 1 pmos device (1 analog), each NWell of one class")


def test_built_cell_without_nwell():
    assert wells.check_cell("mirror_n3_r1", BUILD) == (
        "wells mirror_n3_r1: no NWell, 11 devices, so no well can mix classes")


# ----------------------------------------------------------------------------
# Drawn cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("left, right, analog_x, switch_x", [
    (ANALOG, SWITCH, "2.250", "5.250"),
    (SWITCH, ANALOG, "5.250", "2.250"),
])
def test_analog_and_switch_in_one_well_fail(tmp_path, left, right, analog_x, switch_x):
    error = verdict(one_well("shared", left, right).write(tmp_path / "shared.gds"))
    assert isinstance(error, wells.WellError)
    assert str(error).splitlines() == [
        "wells shared: 1 NWell, 2 pmos devices (1 analog, 1 switch)",
        "  fault: NWell at 0.000, 0.000 to 8.000, 5.000 um holds 1 analog device and 1 switch device, among them "
        f"analog pmos (gate VCAS) at {analog_x}, 2.500 um and switch pmos (gate D0) at {switch_x}, 2.500 um"]


def test_first_device_of_each_class_is_named_in_either_order(tmp_path):
    case = cases.Case("crowded")
    case.well(0, 0, 14.0, 5.0)
    for x, nets in ((2.0, ANALOG), (5.0, SWITCH), (8.0, ANALOG), (11.0, SWITCH)):
        case.device(x, 2.0, **nets)
    traced = trace(case.write(tmp_path / "crowded.gds"))
    forward = wells.judge(traced.regions, traced.devices)[2]
    backward = wells.judge(traced.regions, traced.devices[::-1])[2]
    assert forward == backward
    assert forward[0].endswith("among them analog pmos (gate VCAS) at 2.250, 2.500 um and "
                               "switch pmos (gate D0) at 5.250, 2.500 um")


def test_each_class_in_its_own_well_passes(tmp_path):
    case = cases.Case("split")
    case.well(0, 0, 4.0, 5.0)
    case.well(4.5, 0, 8.5, 5.0)
    case.device(2.0, 2.0, **ANALOG)
    case.device(5.5, 2.0, **SWITCH)
    assert verdict(case.write(tmp_path / "split.gds")) == (
        "wells split: 2 NWells, 2 pmos devices (1 analog, 1 switch), each NWell of one class")


def test_dummies_share_a_well_with_either_class(tmp_path):
    case = cases.Case("dummies")
    case.well(0, 0, 14.0, 5.0)
    for x, nets in ((2.0, DUMMY), (5.0, ANALOG), (8.0, ANALOG), (11.0, DUMMY)):
        case.device(x, 2.0, **nets)
    assert verdict(case.write(tmp_path / "dummies.gds")) == (
        "wells dummies: 1 NWell, 4 pmos devices (2 analog, 2 neutral), each NWell of one class")


def test_dummies_on_a_rail_with_a_second_label(tmp_path):
    # The well tap's label joins VDD's, so the tracer names the net VDD,well
    case = one_well("tapped", DUMMY, SWITCH)
    case.labels.append(("well", 1.83, 2.5))
    path = case.write(tmp_path / "tapped.gds")
    assert "VDD,well" in {device.source for device in trace(path).devices}
    assert verdict(path) == "wells tapped: 1 NWell, 2 pmos devices (1 switch, 1 neutral), each NWell of one class"


def test_nmos_alone_has_no_well_to_mix(tmp_path):
    case = cases.Case("nmos_only")
    case.device(2.0, 2.0, gate="VCAS", source="VSS", drain="C0")
    case.device(5.0, 2.0, gate="D0", source="C0", drain="IOUT")
    assert verdict(case.write(tmp_path / "nmos_only.gds")) == (
        "wells nmos_only: no NWell, 2 devices, so no well can mix classes")


def test_pmos_outside_every_well_fails():
    regions = {"nwell": db.Region(cases.box(0, 0, 4.0, 5.0))}
    devices = [Device("pmos", "VCAS", "VDD", "VT", 2250, 2500, 1.0, 0.5),
               Device("pmos", "D0", "VT", "IOUT", 6250, 2500, 1.0, 0.5)]
    _, inside, faults = wells.judge(regions, devices)
    assert len(inside) == 1
    assert faults == ["switch pmos (gate D0) at 6.250, 2.500 um lies in no NWell"]


# ----------------------------------------------------------------------------
# Inputs the check cannot read
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    error = verdict(tmp_path / "none.gds")
    assert isinstance(error, wells.WellError) and "no such layout" in str(error)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no stream file\n")
    error = verdict(path)
    assert isinstance(error, wells.WellError) and "cannot be read" in str(error)


def test_unknown_layer_fails(tmp_path):
    case = one_well("topmetal2", ANALOG, SWITCH)
    error = verdict(case.write(tmp_path / "topmetal2.gds", extra_layer=(134, 0)))
    assert isinstance(error, wells.WellError)
    assert "layer 134/0 is not one this check traces" in str(error)


def test_layout_without_device_fails(tmp_path):
    case = cases.Case("empty_well")
    case.well(0, 0, 4.0, 5.0)
    error = verdict(case.write(tmp_path / "empty_well.gds"))
    assert isinstance(error, wells.WellError) and "no device was found" in str(error)


def test_command_fails_on_a_missing_cell(capsys):
    assert wells.main(["guard_ring_nwell", "nosuch", "--build", BUILD]) == 1
    printed = capsys.readouterr().out
    assert "wells guard_ring_nwell: 1 NWell" in printed
    assert "wells nosuch: FAIL: " in printed
