# ============================================================================
# test_dummies.py: dummy ties and floating gates of extracted cells
# ============================================================================

import glob
import os
import shutil

import pytest

from goose_bias.checks import dummies

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "dummies")
BUILD = os.path.join(ROOT, "build")
PARAMS = os.path.join(ROOT, "params")
CELLS = sorted(os.path.splitext(os.path.basename(path))[0] for path in glob.glob(os.path.join(PARAMS, "*.py")))

MIRROR = "mirror_n3_r1"
MIRROR_DUMMIES = 2


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def judged(name, cell=MIRROR, supplies=("VSS",), expected=MIRROR_DUMMIES):
    return dummies.judge(dummies.parse_netlist(case(name), cell), set(supplies), expected)


def two_rails(pins="two_rails.pins", expected=1):
    supplies = dummies.supplies_of(dummies.parse_pins(case(pins)))
    return dummies.judge(dummies.parse_netlist(case("two_rails.spice"), "two_rails"), supplies, expected)


def build_folder(root, netlist=None, pins=None, cell=MIRROR):
    if netlist:
        os.makedirs(os.path.join(root, "extracted"), exist_ok=True)
        shutil.copy(os.path.join(CASES, netlist), os.path.join(root, "extracted", f"{cell}.spice"))
    if pins:
        os.makedirs(os.path.join(root, cell), exist_ok=True)
        shutil.copy(os.path.join(CASES, pins), os.path.join(root, cell, f"{cell}.pins"))
    return str(root)


def wrapped(line):
    return f".subckt cell G D0 VSS\nX1 D0 G VSS VSS sg13_lv_nmos w=1u l=1u\n{line}\n.ends cell\n"


# ----------------------------------------------------------------------------
# Present builds
# ----------------------------------------------------------------------------

def test_params_folder_holds_cells():
    assert len(CELLS) > 0


@pytest.mark.parametrize("cell", CELLS)
def test_present_extraction_passes(cell):
    verdict = dummies.check(cell, BUILD, PARAMS)
    assert verdict.faults == []
    assert len(verdict.tied) == verdict.expected_total


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_tied_count_at_expected_passes():
    verdict = judged("at_limit.spice")
    assert verdict.faults == []
    assert verdict.tied == ["X0", "X8"]
    assert len(verdict.signal) == 9


def test_dummy_gate_on_signal_net_fails():
    verdict = judged("gate_on_signal.spice")
    assert verdict.faults == ["dummy X8 on VSS has its gate on G", "tied dummies: 1, where the parameter set has 2"]


def test_dummy_bulk_off_rail_fails():
    verdict = judged("bulk_off_rail.spice")
    assert "dummy X0 on VSS has its bulk on untied_substrate" in verdict.faults
    assert verdict.tied == ["X8"]


@pytest.mark.parametrize("name, tied", [("one_dummy_fewer.spice", 1), ("one_dummy_more.spice", 3)])
def test_tied_count_one_off_fails(name, tied):
    verdict = judged(name)
    assert verdict.faults == [f"tied dummies: {tied}, where the parameter set has 2"]


def test_floating_gate_fails():
    verdict = judged("floating_gate.spice")
    assert verdict.floating == ["G_open"]
    assert verdict.faults == ["gate net G_open floats (X5)"]


def test_gates_sharing_only_each_other_float():
    text = wrapped("X2 D0 n_open VSS VSS sg13_lv_nmos w=1u l=1u\nX3 D0 n_open VSS VSS sg13_lv_nmos w=1u l=1u")
    verdict = dummies.judge(dummies.parse_netlist(text, "cell"), {"VSS"}, 0)
    assert verdict.faults == ["gate net n_open floats (X2, X3)"]


# ----------------------------------------------------------------------------
# Rails and other devices
# ----------------------------------------------------------------------------

def test_dummy_tied_to_vdd_passes():
    verdict = two_rails()
    assert verdict.tied == ["X1"]
    assert verdict.faults == []


def test_drain_on_vss_source_on_vdd_is_no_dummy():
    verdict = two_rails()
    assert "X2" in verdict.signal
    assert "X2" not in verdict.tied


def test_pin_list_without_supply_fails():
    with pytest.raises(dummies.DummiesError, match="no supply port"):
        two_rails(pins="no_supply.pins")


def test_other_devices_read_generically():
    netlist = dummies.parse_netlist(case("other_devices.spice"), "other_devices")
    devices = {device.name: device for device in netlist.devices}
    assert devices["X1"].terminals == ("n1", "n1", "VSS", "VSS")
    assert devices["X4"] == dummies.Device("X4", "npn13G2", ("VSS", "VSS", "VSS", "VSS"))
    assert devices["X5"].terminals == ("VSS", "VSS", "VSS")
    assert devices["X6"] == dummies.Device("X6", "cap_cmim", ("OUT", "VSS"))
    assert devices["X8"] == dummies.Device("X8", "rhigh", ("n4", "OUT", "VSS"))
    assert [resistor.terminals for resistor in netlist.resistors] == [("n2", "n3")]


def test_npn_on_one_rail_counts_as_tied_and_held_gates_do_not_float():
    verdict = dummies.judge(dummies.parse_netlist(case("other_devices.spice"), "other_devices"), {"VSS"}, 2)
    assert verdict.tied == ["X4", "X5"]
    assert verdict.floating == []
    assert verdict.faults == []


@pytest.mark.xfail(strict=True, reason="dummies are found by net name and R lines are not shorted, "
                                       "so a rail split into sub-nodes by wire resistors hides them")
def test_dummies_on_rail_subnodes_pass():
    assert judged("rail_subnodes.spice").faults == []


# ----------------------------------------------------------------------------
# Inputs the check cannot read
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    folder = build_folder(tmp_path, pins="mirror_n3_r1.pins")
    with pytest.raises(dummies.DummiesError, match="no extracted netlist"):
        dummies.check(MIRROR, folder, PARAMS)


def test_missing_pin_list_fails(tmp_path):
    folder = build_folder(tmp_path, netlist="at_limit.spice")
    with pytest.raises(dummies.DummiesError, match="no pin list"):
        dummies.check(MIRROR, folder, PARAMS)


def test_missing_parameter_module_fails(tmp_path):
    folder = build_folder(tmp_path, netlist="at_limit.spice", pins="mirror_n3_r1.pins")
    with pytest.raises(dummies.DummiesError, match="no such parameter module"):
        dummies.check(MIRROR, folder, str(tmp_path))


def test_garbled_line_fails():
    with pytest.raises(dummies.DummiesError, match="line 4: X5 has too few words"):
        dummies.parse_netlist(case("garbled.spice"), MIRROR)


def test_netlist_without_ends_fails():
    with pytest.raises(dummies.DummiesError, match="has no .ends"):
        dummies.parse_netlist(case("no_ends.spice"), MIRROR)


def test_netlist_without_device_fails():
    with pytest.raises(dummies.DummiesError, match="holds no device"):
        dummies.parse_netlist(case("no_device.spice"), MIRROR)


def test_netlist_of_another_cell_fails():
    with pytest.raises(dummies.DummiesError, match="is not mirror_n8_r7"):
        dummies.parse_netlist(case("at_limit.spice"), "mirror_n8_r7")


@pytest.mark.parametrize("text, message", [
    (wrapped("X5 D0 G VSS sg13_lv_nmos w=1u l=1u"),            "with 3 terminals"),
    (wrapped("X5 D0 G VSS VSS VSS sg13_lv_nmos w=1u l=1u"),    "with 5 terminals"),
    (wrapped("X5 D0 G VSS VSS sg13_lv_nmos w = 1u l=1u"),      "split around '='"),
    (wrapped("X5 D0 G VSS VSS sg13_lv_nmos w=1u 1u"),          "bare word"),
    (wrapped("X5 w=1u"),                                       "too few words"),
    (wrapped("M5 D0 G VSS VSS sg13_lv_nmos w=1u l=1u"),        "line kind"),
    (wrapped(".param width=1u"),                               "line kind"),
    (wrapped("Rw0 D0"),                                        "two nodes and a value"),
    (wrapped("X1 D0 G VSS VSS sg13_lv_nmos w=1u l=1u"),        "named twice"),
    ("+ w=1u\n" + wrapped(""),                                 "no line before it"),
    (wrapped("") + "X9 VSS VSS VSS VSS sg13_lv_nmos w=1u\n",   "outside .subckt"),
    (wrapped("") + ".subckt other A B\n",                      "not one flat cell"),
    ("* nothing but a comment\n",                              "no .subckt cell"),
])
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(dummies.DummiesError, match=message):
        dummies.parse_netlist(text, "cell")


@pytest.mark.parametrize("text, message", [
    ("# pins\nVSS  supply  Metal3  41.490\n",          "4 fields"),
    ("# pins\nVSS  power   Metal3  41.490  8.670\n",   "unknown direction"),
    ("# pins\n",                                       "holds no port"),
])
def test_unreadable_pin_list_fails(text, message):
    with pytest.raises(dummies.DummiesError, match=message):
        dummies.parse_pins(text)


def test_continuation_joins_its_line():
    text = wrapped("X2 D0\n+ G VSS VSS\n* a comment between the parts\n+ sg13_lv_nmos w=1u l=1u")
    netlist = dummies.parse_netlist(text, "cell")
    assert netlist.devices[1] == dummies.Device("X2", "sg13_lv_nmos", ("D0", "G", "VSS", "VSS"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_main_prints_figures_and_exits_0(tmp_path, capsys):
    folder = build_folder(tmp_path, netlist="at_limit.spice", pins="mirror_n3_r1.pins")
    assert dummies.main([MIRROR, "--build", folder, "--params", PARAMS]) == 0
    assert capsys.readouterr().out == \
        "dummies mirror_n3_r1: 2 tied of 2 expected, 9 signal devices, 0 floating gates\n"


def test_main_lists_every_fault_and_exits_1(tmp_path, capsys):
    folder = build_folder(tmp_path, netlist="gate_on_signal.spice", pins="mirror_n3_r1.pins")
    assert dummies.main([MIRROR, "mirror_n8_r7", "--build", folder, "--params", PARAMS]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("dummies mirror_n3_r1: FAIL: dummy X8 on VSS has its gate on G; "
                        "tied dummies: 1, where the parameter set has 2")
    assert lines[1].startswith("dummies mirror_n8_r7: FAIL: ") and "no extracted netlist" in lines[1]


# ----------------------------------------------------------------------------
# Counts by rail
# ----------------------------------------------------------------------------

def by_rail(name, expected):
    return dummies.judge(dummies.parse_netlist(case(f"{name}.spice"), name), {"VDD", "VSS"}, expected)


@pytest.mark.parametrize("expected", [{"VSS": 1, "VDD": 1}, {"VDD": 1, "VSS": 1}])
def test_one_dummy_on_each_rail_passes(expected):
    verdict = by_rail("one_on_each_rail", expected)
    assert verdict.faults == []
    assert verdict.figures() == "2 tied of 2 (1 on VDD, 1 on VSS) expected, 2 signal devices, 0 floating gates"


def test_dummies_moved_between_rails_fail_though_the_total_holds():
    assert by_rail("both_on_vss", 2).faults == []
    assert by_rail("both_on_vss", {"VDD": 1, "VSS": 1}).faults == [
        "tied dummies on VDD: 0, where the parameter set has 1",
        "tied dummies on VSS: 2, where the parameter set has 1"]


def test_dummy_on_a_rail_without_any_expected_fails():
    assert by_rail("one_on_each_rail", {"VSS": 1}).faults == ["tied dummies on VDD: 1, where the parameter set has 0"]
