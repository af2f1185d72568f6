# ============================================================================
# test_passives.py: extracted resistance and capacitance figures
# ============================================================================

import os

import pytest

from goose_bias.analysis import passives
from goose_bias.analysis.passives import Figure, PassiveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "passives")


def figure(extracted, hand=1e6):
    return Figure("bank", "resistance", "A", extracted, hand)


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_hand_resistance():
    # rppd: 10 um over 0.512 um at 260 ohm, and two heads of 70 ohm, twice
    assert passives.hand_resistance("rppd", 2, 0.5, 10.0) == pytest.approx(2 * (5078.125 + 140.0))
    # rhigh: 8 um over 0.92 um at 1360 ohm, and two heads of 80 ohm
    assert passives.hand_resistance("rhigh", 1, 1.0, 8.0) == pytest.approx(11826.087 + 160.0)


def test_hand_capacitance():
    # 100 um2 at 1.5 fF/um2 and 40 um of edge at 0.04 fF/um, twice
    assert passives.hand_capacitance(2, 10.0) == pytest.approx(303.2e-15)


def test_unknown_model_fails():
    with pytest.raises(PassiveError, match="no sheet value"):
        passives.hand_resistance("rsil", 1, 1.0, 1.0)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("extracted, agrees", [(1.099e6, True), (1.101e6, False), (0.901e6, True),
                                               (0.899e6, False), (2e6, False), (0.5e6, False)])
def test_agreement_bound(extracted, agrees):
    assert figure(extracted).agrees is agrees


def test_deviation_sense():
    assert figure(1.05e6).deviation == pytest.approx(0.05)
    assert figure(0.95e6).deviation == pytest.approx(-0.05)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "0 resistance lines"),
    ("resistance 1e6\nresistance 2e6\n", "2 resistance lines"),
    ("resistance abc\n", "no number"),
    ("resistance -5\n", "no positive value"),
    ("resistance nan\n", "no positive value"),
    ("capacitance 1e-12\n", "0 resistance lines"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(PassiveError, match=message):
        passives.parse_result(text, "resistance")


def test_output_is_read():
    assert passives.parse_result("Note: x\nresistance 1.0436e4\n", "resistance") == pytest.approx(10436.0)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, model, width, length", [("rppd_pair", "rppd", 0.5, 10.0),
                                                          ("rhigh_pair", "rhigh", 1.0, 8.0)])
def test_resistance_against_hand(tmp_path, case, model, width, length):
    value = passives.simulate(case, os.path.join(CASES, f"{case}.spice"), "A", "resistance", tmp_path)
    assert value == pytest.approx(passives.hand_resistance(model, 2, width, length), rel=1e-3)


def test_capacitance_against_hand(tmp_path):
    value = passives.simulate("cmim_pair", os.path.join(CASES, "cmim_pair.spice"), "TOP", "capacitance", tmp_path)
    assert value == pytest.approx(passives.hand_capacitance(2, 10.0), rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PassiveError, match="no extracted netlist"):
        passives.simulate("nosuch", str(tmp_path / "nosuch.spice"), "A", "resistance", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(PassiveError):
        passives.simulate("garbled", os.path.join(CASES, "garbled.spice"), "A", "resistance", tmp_path)


def test_unknown_port_fails(tmp_path):
    with pytest.raises(PassiveError, match="TOP is no port"):
        passives.simulate("rppd_pair", os.path.join(CASES, "rppd_pair.spice"), "TOP", "resistance", tmp_path)


def test_cell_without_passives_fails():
    with pytest.raises(PassiveError, match="no resistance or capacitance"):
        passives.measure("guard_ring_nmos", os.path.join(ROOT, "build"), os.path.join(ROOT, "params"))


def test_command_fails_on_a_missing_cell(capsys):
    assert passives.main(["nosuch", "--build", os.path.join(ROOT, "build")]) == 1
    assert "nosuch             FAIL: " in capsys.readouterr().out
