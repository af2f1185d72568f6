# ============================================================================
# test_class_cases.py: misplaced switches against the ring and well checks
# ============================================================================

import pytest

from conftest import draw_cases
from goose_bias.checks import rings, wells


def verdict(check, error, path):
    try:
        return check.check_layout(str(path))
    except error as raised:
        return raised


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases("tests/cases/classes/make_cases.py", tmp_path_factory.mktemp("classes"))


# ----------------------------------------------------------------------------
# Switch beside the cascodes
# ----------------------------------------------------------------------------

def test_nmos_switch_in_analog_ring_fails(drawn):
    error = verdict(rings, rings.RingError, drawn("switch_in_analog_ring"))
    assert isinstance(error, rings.RingError)
    text = str(error)
    assert "6 devices (2 analog, 2 switch, 2 neutral)" in text
    assert text.count("fault: switch nmos (gate D0)") == 2
    assert text.count("fault: analog nmos (gate VCAS)") == 2


def test_nmos_switch_is_unseen_by_the_wells_check(drawn):
    report = wells.check_layout(str(drawn("switch_in_analog_ring")))
    assert report == "wells switch_in_analog_ring: no NWell, 6 devices, so no well can mix classes"


def test_switch_in_own_ring_passes(drawn):
    report = rings.check_layout(str(drawn("switch_in_own_ring")))
    assert report == ("rings switch_in_own_ring: 2 rings, smallest width 0.880 um, 8 devices "
                      "(2 analog, 2 switch, 4 neutral), each inside a ring of one class")


# ----------------------------------------------------------------------------
# Reset gate PMOS beside P0
# ----------------------------------------------------------------------------

def test_reset_pmos_in_p0_well_fails_the_wells_check(drawn):
    error = verdict(wells, wells.WellError, drawn("reset_p_in_p0_well"))
    assert isinstance(error, wells.WellError)
    assert "holds 4 analog devices and 1 switch device" in str(error)
    assert "switch pmos (gate RSTB)" in str(error)


def test_reset_pmos_in_p0_well_fails_the_ring_check(drawn):
    error = verdict(rings, rings.RingError, drawn("reset_p_in_p0_well"))
    assert isinstance(error, rings.RingError)
    assert "fault: switch pmos (gate RSTB)" in str(error)


def test_reset_pmos_in_own_well_passes(drawn):
    assert wells.check_layout(str(drawn("reset_p_in_own_well"))).endswith("each NWell of one class")
    assert rings.check_layout(str(drawn("reset_p_in_own_well"))).endswith("each inside a ring of one class")


# Listed miss: RSTB made outside the layout carries no digital port, so the
# reset PMOS reads as analog and shares P0's NWell unseen. The front end makes
# RSTB with its own inverter, which the checks then trace.
@pytest.mark.xfail(strict=True, reason="listed miss: a reset complement made outside the layout is not traced "
                                       "as digital")
def test_reset_pmos_in_p0_well_without_inverter_fails(drawn):
    error = verdict(wells, wells.WellError, drawn("reset_p_in_p0_well_no_inverter"))
    assert isinstance(error, wells.WellError)
