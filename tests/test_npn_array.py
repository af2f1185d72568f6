# ============================================================================
# test_npn_array.py: npn array parameters, placement, netlists and straps
# ============================================================================

import os
from collections import Counter

import pytest

from goose_bias import cells
from goose_bias.primitives import npn_array
from goose_bias.primitives.guard_ring import ring_bars, tap_figures
from goose_bias.primitives.npn_array import Group, NpnArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
CASES = os.path.join(ROOT, "tests", "cases", "npn_array")

SIDE = dict(name="Q0", devices=8, collector="VC1", base="VIN")
MIDDLE = dict(name="Qd", devices=1, collector="VB", base="VB")


def side(**changes):
    return Group(**{**SIDE, **changes})


def middle(**changes):
    return Group(**{**MIDDLE, **changes})


def array(groups=None, **changes):
    if groups is None:
        groups = (side(), middle())
    return NpnArray(**{"name": "npn_test", "groups": groups, "centre": "Qd", **changes})


def refusal(make):
    with pytest.raises(ValueError) as error:
        make()
    return str(error.value)


# ----------------------------------------------------------------------------
# Limits, each just inside and just past
# ----------------------------------------------------------------------------

INSIDE = [
    dict(emitter_count=1),
    dict(emitter_count=10),
    dict(emitter_length_um=0.9),
    dict(kit="ihp-sg13g2"),
    dict(groups=(side(devices=2), middle())),
    dict(groups=(side(devices=64), middle())),
    dict(groups=(side(), middle(devices=1))),
    dict(groups=(side(), middle(devices=64))),
    dict(groups=(side(collector="C" + "x" * 31), middle())),
    dict(groups=(side(devices=7), middle()), centre=None),
    dict(groups=(side(), middle()), emitter="VE"),
    dict(strap_metal="Metal3"),
    dict(strap_metal="Metal5"),
]

OUTSIDE = [
    (dict(groups=(side(), side(collector="VC2"))),         "groups",                "used twice"),
    (dict(groups=(side(devices=0), middle())),             "groups.Q0.devices",     "1 to 64"),
    (dict(groups=(side(), middle(devices=0))),             "groups.Qd.devices",     "1 to 64"),
    (dict(groups=(side(devices=65), middle())),            "groups.Q0.devices",     "1 to 64"),
    (dict(groups=(side(), middle(devices=65))),            "groups.Qd.devices",     "1 to 64"),
    (dict(groups=(side(devices=2.0), middle())),           "groups.Q0.devices",     "whole number"),
    (dict(emitter_count=0),                                "emitter_count",         "1 to 10"),
    (dict(emitter_count=11),                               "emitter_count",         "1 to 10"),
    (dict(emitter_length_um=0.95),                         "emitter_length_um",     "fixed emitter length of 0.9 um"),
    (dict(emitter_length_um=0.85),                         "emitter_length_um",     "fixed emitter length of 0.9 um"),
    (dict(kit="nokit"),                                    "kit",                   "ihp-sg13g2"),
    (dict(groups=(side(devices=7), middle())),             "groups.Q0.devices",     "splits evenly"),
    (dict(groups=(side(collector="V-C1"), middle())),      "groups.Q0.collector",   "no legal port name"),
    (dict(groups=(side(collector="C" + "x" * 32), middle())), "groups.Q0.collector", "at most 31"),
    (dict(groups=(side(base="1VIN"), middle())),           "groups.Q0.base",        "no legal port name"),
    (dict(groups=(side(base=""), middle())),               "groups.Q0.base",        "no legal port name"),
    (dict(groups=(side(), middle(collector="VSS"))),       "groups.Qd.collector",   "emitter net"),
    (dict(groups=(side(), middle(base="VE")), emitter="VE"), "groups.Qd.base",      "emitter net"),
    (dict(groups=(side(base="VSS"), middle()), emitter="VE"), "groups.Q0.base",     "only the emitter"),
    (dict(emitter="V E"),                                  "emitter",               "no legal port name"),
    (dict(groups=(side(name="Q 0"), middle())),            "groups: name",          "a letter followed"),
    (dict(groups=()),                                      "groups",                "give a tuple"),
    (dict(groups=[side(), middle()]),                      "groups",                "give a tuple"),
    (dict(groups=(side(), "Qd")),                          "groups",                "no Group"),
    (dict(centre="Qx"),                                    "centre",                "no group"),
    (dict(strap_metal="Metal2"),                           "strap_metal",           "Metal3, Metal4, Metal5"),
    (dict(strap_metal="TopMetal1"),                        "strap_metal",           "Metal3, Metal4, Metal5"),
]


@pytest.mark.parametrize("changes", INSIDE)
def test_inside_limits(changes):
    params = array(**changes)
    assert params.emitter_count == changes.get("emitter_count", 1)


@pytest.mark.parametrize("changes, field, limit", OUTSIDE)
def test_outside_limits(changes, field, limit):
    message = refusal(lambda: array(**changes))
    assert message.startswith(field)
    assert limit in message


def test_every_refusal_names_its_field_first():
    for changes, field, _ in OUTSIDE:
        assert refusal(lambda: array(**changes)).split(":")[0] == field.split(":")[0]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def names(params):
    return [group.name if group else "-" for group in npn_array.sequence(params)]


def test_centre_group_sits_between_halves():
    assert names(array()) == ["-"] + ["Q0"] * 4 + ["Qd"] + ["Q0"] * 4 + ["-"]


def test_side_groups_mirror_about_the_centre():
    params = array((side(devices=4), middle(devices=3), side(name="Q1", devices=2, collector="VC2")))
    row = names(params)
    assert row == ["-", "Q0", "Q0", "Q1", "Qd", "Qd", "Qd", "Q1", "Q0", "Q0", "-"]
    assert row == row[::-1]


def test_without_centre_groups_keep_their_order():
    params = array((side(devices=3), middle(devices=2)), centre=None)
    assert names(params) == ["-", "Q0", "Q0", "Q0", "Qd", "Qd", "-"]


def test_two_dummies_on_vss():
    assert npn_array.dummy_rails(array()) == {"VSS": 2}
    assert npn_array.dummy_count(array()) == 2


def test_diode_net_gets_a_riser_and_each_group_its_own_tracks():
    frame = npn_array.Frame(array())
    assert frame.upper == ["VC1", "VB"] and frame.lower == ["VIN", "VB"]
    assert frame.risers == ["VB"]
    assert frame.upper_track_y("VC1") != frame.upper_track_y("VB")
    assert frame.lower_track_y("VIN") != frame.lower_track_y("VB")


def test_ring_keeps_the_pcell_hole():
    width, height = npn_array.ring_size(array(emitter_count=1))
    assert (width, height) == pytest.approx((7.06, 7.47))
    width, _ = npn_array.ring_size(array(emitter_count=10))
    assert width == pytest.approx(7.06 + 9 * 1.85)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_schematic_of_q0_and_qd():
    params = cells.load(os.path.join(ROOT, "params", "npn_q0_qd.py"))
    assert npn_array.schematic(params) == (
        ".subckt npn_q0_qd V1 VIN VB VSS\n"
        "XQ0 V1 VIN VSS VSS npn13G2 Nx=1 m=8\n"
        "XQd VB VB VSS VSS npn13G2 Nx=1 m=2\n"
        ".ends npn_q0_qd\n")


def test_schematic_with_own_emitter_port():
    params = cells.load(os.path.join(ROOT, "params", "npn_nx10.py"))
    lines = npn_array.schematic(params).splitlines()
    assert lines[0] == ".subckt npn_nx10 CA BA CB VE VSS"
    assert lines[1] == "XQA CA BA VE VSS npn13G2 Nx=10 m=2"
    assert lines[2] == "XQB CB CA VE VSS npn13G2 Nx=10 m=1"


def test_cdl_gives_nx_apart_from_m():
    params = cells.load(os.path.join(ROOT, "params", "npn_nx10.py"))
    lines = npn_array.cdl(params).splitlines()
    assert lines[1] == "QQA CA BA VE sub npn13G2 le=900e-9 we=70.0n m=2 Nx=10"
    assert lines[3] == "QDUMMY VSS VSS VSS sub npn13G2 le=900e-9 we=70.0n m=2 Nx=10"


def test_cdl_lists_four_ring_bars_for_each_device():
    params = array()
    taps = [line for line in npn_array.cdl(params).splitlines() if " ptap1 " in line]
    assert len(taps) == 4 * len(npn_array.sequence(params))
    width, height = npn_array.ring_size(params)
    area, perimeter = tap_figures(*ring_bars(0.0, 0.0, width, height)[0][2:])
    assert taps[0] == f"RRING0_0 VSS sub ptap1 A={area:g}p P={perimeter:g}u"


# ----------------------------------------------------------------------------
# Own straps of Q0 and Qd on the extracted netlist (review finding R9)
# ----------------------------------------------------------------------------

def straps(text):
    """{(collector, base): emitters} of the npn13G2 lines of a flat netlist, dummies on VSS left out."""
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.lower().startswith("npn13g2")), None)
        if model is None:
            continue
        collector, base, emitter = words[1:4]
        if collector == base == emitter == "VSS":
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found[collector, base] += int(values.get("nx", 1)) * int(values.get("m", 1))
    return dict(found)


def q0_and_qd(text, q0_emitters=8, qd_emitters=1):
    """The straps of Q0 and of Qd; AssertionError when they share a collector or a base net."""
    found = straps(text)
    q0 = [nets for nets, emitters in found.items() if emitters == q0_emitters]
    qd = [nets for nets, emitters in found.items() if emitters == qd_emitters]
    assert len(q0) == 1 and len(qd) == 1, f"no separate Q0 and Qd straps in {found}"
    (q0_collector, q0_base), (qd_collector, qd_base) = q0[0], qd[0]
    assert q0_collector != qd_collector, f"Q0 and Qd share the collector net {q0_collector}"
    assert q0_base != qd_base, f"Q0 and Qd share the base net {q0_base}"
    return q0[0], qd[0]


def test_extracted_q0_and_qd_keep_own_straps():
    params = cells.load(os.path.join(ROOT, "params", "npn_q0_qd.py"))
    devices = {group.name: group.devices for group in params.groups}
    with open(os.path.join(BUILD, "extracted", "npn_q0_qd.spice")) as stream:
        q0, qd = q0_and_qd(stream.read(), devices["Q0"], devices["Qd"])
    assert q0 == ("V1", "VIN")
    assert qd == ("VB", "VB")


@pytest.mark.parametrize("case, fault", [
    ("shared_straps.spice", "no separate Q0 and Qd straps"),
    ("shared_base.spice",   "share the base net VB"),
])
def test_shared_straps_are_caught(case, fault):
    with open(os.path.join(CASES, case)) as stream:
        text = stream.read()
    with pytest.raises(AssertionError, match=fault):
        q0_and_qd(text)
