# ============================================================================
# test_classes.py: device classes traced from nets
# ============================================================================

import pytest

from goose_bias.checks.classes import counts_text, device_classes, digital_nets
from goose_bias.checks.layout import Device


def mos(gate, source, drain, kind="nmos", x=0):
    return Device(kind=kind, gate=gate, source=source, drain=drain, x=x, y=0, width_um=1.0, length_um=0.13)


def swapped(devices):
    return [mos(device.gate, device.drain, device.source, device.kind, device.x) for device in devices]


# ----------------------------------------------------------------------------
# Switches and dummies
# ----------------------------------------------------------------------------

def test_switch_array_with_dummies():
    devices = [mos("VSS", "VSS", "VSS"), mos("D0", "C0", "IOUT"), mos("D1", "C1", "IOUT"), mos("VSS", "VSS", "VSS")]
    classes = device_classes(devices)
    assert classes == ["neutral", "switch", "switch", "neutral"]
    assert counts_text(classes) == "4 devices (2 switch, 2 neutral)"


@pytest.mark.parametrize("port", ["D0", "D6", "D12", "D[3]", "RST"])
def test_digital_port_names(port):
    assert digital_nets([mos(port, "A", "B")]) == {port}


@pytest.mark.parametrize("net", ["D", "DX", "D0B", "d0", "RSTB", "VDD"])
def test_other_names_are_no_port(net):
    assert digital_nets([mos(net, "A", "B")]) == set()


# ----------------------------------------------------------------------------
# Inverter outputs
# ----------------------------------------------------------------------------

def inverter(input_net, output_net):
    return [mos(input_net, "VSS", output_net), mos(input_net, "VDD", output_net, kind="pmos")]


@pytest.mark.parametrize("order", ["as drawn", "swapped"])
def test_inverter_output_is_digital(order):
    devices = inverter("RST", "RSTB") + [mos("RSTB", "VRST", "VO", kind="pmos")]
    if order == "swapped":
        devices = swapped(devices)
    assert digital_nets(devices) == {"RST", "RSTB"}
    assert device_classes(devices) == ["switch", "switch", "switch"]


@pytest.mark.parametrize("reverse", [False, True])
def test_two_inverters_in_a_chain(reverse):
    devices = inverter("RST", "RSTB") + inverter("RSTB", "RST2") + [mos("RST2", "A", "B")]
    if reverse:
        devices = devices[::-1]
    assert digital_nets(devices) == {"RST", "RSTB", "RST2"}
    assert set(device_classes(devices)) == {"switch"}


def test_rails_never_turn_digital():
    assert digital_nets([mos("RST", "VSS", "VDD")]) == {"RST"}


# ----------------------------------------------------------------------------
# Switches that drive no digital net
# ----------------------------------------------------------------------------

def test_dac_switch_leaves_cascode_and_output_analog():
    devices = [mos("VCAS", "VSS", "C0"), mos("D0", "C0", "IOUT")]
    assert digital_nets(devices) == {"D0"}
    assert device_classes(devices) == ["analog", "switch"]


@pytest.mark.parametrize("order", ["as drawn", "swapped"])
def test_reset_gate_leaves_its_nets_analog(order):
    devices = [mos("RST", "VRST", "VO"), mos("VO", "VSS", "OUT")]
    if order == "swapped":
        devices = swapped(devices)
    assert digital_nets(devices) == {"RST"}
    assert device_classes(devices) == ["switch", "analog"]


# ----------------------------------------------------------------------------
# Neutral only with every terminal on one rail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate, source, drain", [
    ("VSS", "VSS", "OUT"),
    ("VSS", "OUT", "VSS"),
    ("VSS", "VSS", "VDD"),
    ("VDD", "VSS", "VSS"),
    ("BIAS", "BIAS", "BIAS"),
])
def test_device_off_one_rail_is_analog(gate, source, drain):
    assert device_classes([mos(gate, source, drain)]) == ["analog"]


def test_dummy_on_either_rail_is_neutral():
    assert device_classes([mos("VSS", "VSS", "VSS"), mos("VDD", "VDD", "VDD", kind="pmos")]) == ["neutral"] * 2


# ----------------------------------------------------------------------------
# Nets that carry several labels
# ----------------------------------------------------------------------------

def test_rail_with_a_second_label():
    devices = [mos("VDD,well", "VDD,well", "VDD,well", kind="pmos"), mos("RST", "VDD,well", "RSTB", kind="pmos")]
    assert device_classes(devices) == ["neutral", "switch"]
    assert digital_nets(devices) == {"RST", "RSTB"}


def test_net_on_both_rails_is_no_rail():
    assert device_classes([mos("VDD,VSS", "VDD,VSS", "VDD,VSS")]) == ["analog"]
