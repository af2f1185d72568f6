# ============================================================================
# test_parts.py: npn, resistor and MIM devices in the tracer
# ============================================================================

import pytest

from conftest import draw_cases
from goose_bias.checks import rings, wells
from goose_bias.checks.classes import device_classes
from goose_bias.checks.layout import Part, trace


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases("tests/cases/parts/make_cases.py", tmp_path_factory.mktemp("parts"))


def verdict(check, error, path):
    try:
        return check.check_layout(str(path))
    except error as raised:
        return raised


# ----------------------------------------------------------------------------
# Tracing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, kind, terminals", [
    ("rppd_in_ring",  "rppd",     (("1", "A"), ("2", "B"))),
    ("rhigh_in_ring", "rhigh",    (("1", "A"), ("2", "B"))),
    ("rppd_dummy",    "rppd",     (("1", "VSS"), ("2", "VSS"))),
    ("cmim_in_ring",  "cap_cmim", (("top", "TOP"), ("bottom", "BOT"))),
    ("npn_bare",      "npn13G2",  (("C", "VC1"), ("B", "VIN"), ("E", "VSS"))),
])
def test_part_terminals(drawn, case, kind, terminals):
    devices = trace(str(drawn(case))).devices
    assert [(device.kind, device.terminals) for device in devices] == [(kind, terminals)]


def test_resistor_beside_switch_keeps_both(drawn):
    devices = trace(str(drawn("rppd_beside_switch"))).devices
    assert sorted(device.kind for device in devices) == ["nmos", "rppd"]
    assert device_classes(devices) == ["switch", "analog"]


# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nets, expected", [
    (("VSS", "VSS", "VSS"), "neutral"),
    (("VDD", "VDD"), "neutral"),
    (("VSS", "VDD"), "analog"),
    (("VDD", "VSS"), "analog"),
    (("VSS", "(open)"), "analog"),
    (("VB", "VB", "VSS"), "analog"),
    (("VSS,well", "VSS"), "neutral"),
])
def test_part_class(nets, expected):
    part = Part("npn13G2", tuple((str(index), net) for index, net in enumerate(nets)), 0, 0)
    assert device_classes([part]) == [expected]


# ----------------------------------------------------------------------------
# Ring check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, counts", [
    ("rppd_in_ring", "1 device (1 analog)"),
    ("rhigh_in_ring", "1 device (1 analog)"),
    ("rppd_dummy", "1 device (1 neutral)"),
    ("cmim_in_ring", "1 device (1 analog)"),
])
def test_guarded_part_passes(drawn, case, counts):
    assert rings.check_layout(str(drawn(case))) == (f"rings {case}: 1 ring, smallest width 0.880 um, {counts}, "
                                                     f"each inside a ring of one class")


def test_part_outside_ring_fails(drawn):
    error = verdict(rings, rings.RingError, drawn("rppd_outside_ring"))
    assert isinstance(error, rings.RingError)
    assert "fault: rppd at 10.250, 5.500 um lies outside every ring's hole" in str(error)


def test_resistor_beside_switch_fails(drawn):
    error = verdict(rings, rings.RingError, drawn("rppd_beside_switch"))
    assert isinstance(error, rings.RingError)
    text = str(error)
    assert "fault: analog rppd (1 A, 2 B) at 3.250, 5.500 um shares the ring" in text
    assert "fault: switch nmos (gate D0)" in text


def test_bare_npn_substrate_ring_fails(drawn):
    """The npn13G2 PCell's own substrate ring has no contact and no Metal1, so it is an open, narrow ring."""
    error = verdict(rings, rings.RingError, drawn("npn_bare"))
    assert isinstance(error, rings.RingError)
    text = str(error)
    assert "is 0.500 um wide, below the ptap1's 0.78 um" in text
    assert "its Metal1 is no closed loop" in text
    assert text.count("no contact on its") == 4


def test_parts_outside_wells(drawn):
    assert wells.check_layout(str(drawn("cmim_in_ring"))) == ("wells cmim_in_ring: no NWell, 1 device, "
                                                              "so no well can mix classes")
