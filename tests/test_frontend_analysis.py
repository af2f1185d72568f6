# ============================================================================
# test_frontend_analysis.py: front end figures, readers and netlist walk
# ============================================================================

import math
import os

import pytest

from goose_bias import cells
from goose_bias.analysis import frontend
from goose_bias.analysis.frontend import FrontendError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "frontend")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as stream:
        return stream.read()


# ----------------------------------------------------------------------------
# Input pole by hand
# ----------------------------------------------------------------------------

def test_input_pole_by_hand():
    # 133 kOhm || 1 MOhm = 133e3 x 1e6 / 1.133e6 = 117.387 kOhm, and
    # 2 pi x 117.387 kOhm x 2 pF = 1.47514 us, so the pole is 677.90 kHz
    assert frontend.parallel_ohm(133e3, 1e6) == pytest.approx(117.387e3, rel=1e-5)
    assert frontend.input_pole_hz() == pytest.approx(677.90e3, rel=1e-5)


def test_input_pole_with_rpi_by_hand():
    # beta 630 over gm 81 uS is r_pi = 7.7778 MOhm. The conductances are
    # 7.5188 + 1.0 + 0.12857 = 8.6474 uS, or 115.642 kOhm, and
    # 1 / (2 pi x 115.642 kOhm x 2 pF) = 688.14 kHz
    rpi = frontend.rpi_ohm(630, 81e-6)
    assert rpi == pytest.approx(7.7778e6, rel=1e-5)
    assert frontend.input_pole_hz(rpi) == pytest.approx(688.14e3, rel=1e-5)


@pytest.mark.parametrize("beta, gm", [(0, 81e-6), (630, 0), (630, -1e-6), (math.nan, 81e-6), ("x", 81e-6)])
def test_rpi_without_a_device_fails(beta, gm):
    with pytest.raises(FrontendError):
        frontend.rpi_ohm(beta, gm)


def test_study_prints_both_poles_and_the_reference():
    lines = frontend.study().splitlines()
    assert any("677.9 kHz" in line and "model" in line for line in lines)
    assert any("600.0 kHz" in line and "comparison only" in line for line in lines)
    with_rpi = frontend.study("q0_beta = 630\nq0_gm_us = 81\nq0_rpi_kohm = 7777.8\n")
    assert "688.1 kHz" in with_rpi


def test_study_with_garbled_op_figures_fails():
    with pytest.raises(FrontendError, match="q0_gm_us 0 times"):
        frontend.study("q0_beta = 630\nq0_rpi_kohm = 7777.8\n")


# ----------------------------------------------------------------------------
# Signal step
# ----------------------------------------------------------------------------

def test_step_hand_by_hand():
    # R_in = 133k || 1M || 7.7778M = 115.642 kOhm, so VIN moves by
    # -300 pA x 115.642 kOhm = -34.693 uV. A1 = 81 uS x 220 kOhm = 17.82,
    # Gm2 = 10 uS / (1 + 10 uS x 100 kOhm) = 5 uS, so P0's current moves by
    # 5 uS x 17.82 x -34.693 uV = -3.0911 nA. Over R2 = 1 MOhm and C2 = 10 pF
    # for 9.775 us, 1 - exp(-0.9775) = 0.62373, so VOUT moves by -1.9280 mV.
    hand = frontend.step_hand(gm_q0=81e-6, rpi=7.7778e6, rb_ohm=1e6, r1_ohm=220e3, gm_p0=10e-6, rs2_ohm=100e3,
                              r2_ohm=1e6, c2_farad=10e-12, sample_s=9.775e-6)
    assert hand.rin_ohm == pytest.approx(115.642e3, rel=1e-5)
    assert hand.vin_step_v == pytest.approx(-34.693e-6, rel=1e-4)
    assert hand.first_gain == pytest.approx(17.82, rel=1e-9)
    assert hand.second_gm_s == pytest.approx(5e-6, rel=1e-9)
    assert hand.current_step_a == pytest.approx(-3.0911e-9, rel=1e-4)
    assert hand.integration == pytest.approx(0.62373, rel=1e-4)
    assert hand.vout_step_v == pytest.approx(-1.9280e-3, rel=1e-4)


@pytest.mark.parametrize("field", ["gm_q0", "r1_ohm", "gm_p0", "rs2_ohm", "r2_ohm", "c2_farad", "sample_s"])
def test_step_hand_without_a_value_fails(field):
    values = dict(gm_q0=81e-6, rpi=7.7778e6, rb_ohm=1e6, r1_ohm=220e3, gm_p0=10e-6, rs2_ohm=100e3, r2_ohm=1e6,
                  c2_farad=10e-12, sample_s=9.775e-6)
    values[field] = 0.0
    with pytest.raises(FrontendError):
        frontend.step_hand(**values)


def test_state_means_in_both_orders():
    assert frontend.state_means([0.470, 0.472, 0.4705, 0.4718], [1, 0, 1, 0]) == pytest.approx(
        (0.4719, 0.47025, 0.00025), abs=1e-12)
    assert frontend.state_means([0.472, 0.470, 0.4718, 0.4705], [0, 1, 0, 1]) == pytest.approx(
        (0.4719, 0.47025, 0.00025), abs=1e-12)


@pytest.mark.parametrize("samples, states, message", [
    ([0.47, 0.47], [0, 0], "no symbol of state 1"),
    ([0.47, 0.47], [1, 1], "no symbol of state 0"),
    ([0.47, 0.47, 0.47], [0, 1], "3 samples for 2 symbols"),
    ([0.47, math.nan], [0, 1], "sample 1 is nan"),
])
def test_bad_samples_fail(samples, states, message):
    with pytest.raises(FrontendError, match=message):
        frontend.state_means(samples, states)


def test_step_ratio():
    assert frontend.step_ratio(-1.7e-3, -2.0e-3) == pytest.approx(0.85)
    with pytest.raises(FrontendError, match="hand step is zero"):
        frontend.step_ratio(-1.7e-3, 0.0)


# ----------------------------------------------------------------------------
# Saturation margins
# ----------------------------------------------------------------------------

def sweep(points=1001, vcesat=0.13):
    """A collector current that rises linearly to 99 % of its 1.0 V value at vcesat, and is flat above."""
    voltages = [index / (points - 1) for index in range(points)]
    currents = [2e-6 * (0.99 * voltage / vcesat if voltage < vcesat else 0.99 + 0.01 * (voltage - vcesat)
                        / (1.0 - vcesat)) for voltage in voltages]
    return voltages, currents


def test_vcesat_from_the_case_by_hand():
    # target 0.99 x 2.0 uA = 1.98 uA lies between -0.4 uA at 0 V and
    # 1.99 uA at 0.25 V: 0.25 x (1.98 + 0.4) / (1.99 + 0.4) = 0.248954 V
    columns = frontend.read_sweep(case("saturation_good.txt"), ["current"], 5, 0.0, 1.0)
    assert frontend.vcesat(columns["v-sweep"], columns["current"]) == pytest.approx(0.248954, abs=1e-6)


def test_vcesat_takes_the_highest_crossing():
    voltages = [0.0, 0.25, 0.5, 0.75, 1.0]
    # a dip at 0.5 V below 99 % is the crossing, not the knee below 0.25 V
    currents = [0.0, 1.99e-6, 1.97e-6, 1.99e-6, 2.0e-6]
    assert frontend.vcesat(voltages, currents) == pytest.approx(0.625, abs=1e-9)


@pytest.mark.parametrize("drop, message", [(0.0049, None), (0.0051, "never falls")])
def test_vcesat_just_inside_and_past_the_sweep(drop, message):
    voltages = [0.0, 0.5, 1.0]
    currents = [1.99e-6, 1.995e-6, 2.0e-6]
    if message:
        with pytest.raises(FrontendError, match=message):
            frontend.vcesat(voltages, currents, drop=drop)
    else:
        assert 0.0 < frontend.vcesat(voltages, currents, drop=drop) < 0.5


@pytest.mark.parametrize("voltages, currents, message", [
    ([0.0, 0.5, 0.9], [0.0, 1.0e-6, 2.0e-6], "ends at 0.9 V"),
    ([0.0, 0.5, 1.0], [0.0, 1.0e-6, 0.0], "no current flows"),
    ([0.0, 0.5, 0.5, 1.0], [0.0, 1.0e-6, 1.0e-6, 2e-6], "does not rise"),
    ([0.0, 0.5, 1.0], [0.0, math.nan, 2.0e-6], "I_C 1 is nan"),
    ([0.0, 1.0], [0.0], "2 sweep voltages and 1 currents"),
])
def test_bad_sweeps_fail(voltages, currents, message):
    with pytest.raises(FrontendError, match=message):
        frontend.vcesat(voltages, currents)


def test_synthetic_knee_is_found():
    voltages, currents = sweep(vcesat=0.13)
    assert frontend.vcesat(voltages, currents) == pytest.approx(0.13, abs=1e-3)


@pytest.mark.parametrize("headroom, saturation, expected", [(0.728, 0.1416, 0.5864), (-0.841, 0.128, 0.713),
                                                            (0.1415, 0.1416, -0.0001)])
def test_margin(headroom, saturation, expected):
    assert frontend.margin(headroom, saturation) == pytest.approx(expected, abs=1e-12)


def test_least_margin_in_both_orders():
    pairs = [(0.841, 0.128), (0.700, 0.130)]
    assert frontend.least_margin(pairs) == pytest.approx((0.570, 0.700, 0.130))
    assert frontend.least_margin(list(reversed(pairs))) == pytest.approx((0.570, 0.700, 0.130))
    with pytest.raises(FrontendError, match="no device"):
        frontend.least_margin([])


@pytest.mark.parametrize("current, passes", [(0.999e-12, True), (-0.999e-12, True), (1.001e-12, False),
                                             (-1.001e-12, False)])
def test_hold_current_just_inside_and_past_the_limit(current, passes):
    if passes:
        assert frontend.check_hold(current) == current
    else:
        with pytest.raises(FrontendError, match="not held"):
            frontend.check_hold(current)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_printed_values_are_read():
    output = "Note: op\nvin = 6.3055187847e-01\n  q0_ic_0 =  2.1479e-06\nvinx = 3\n"
    assert frontend.read_printed(output, ["vin", "q0_ic_0"]) == {"vin": pytest.approx(0.63055187847),
                                                                 "q0_ic_0": pytest.approx(2.1479e-6)}


@pytest.mark.parametrize("output, message", [
    ("vin = 0.63\n", "q0_ic_0 0 times"),
    ("vin = 0.63\nq0_ic_0 = 2e-6\nq0_ic_0 = 2e-6\n", "q0_ic_0 2 times"),
    ("vin = 0.63\nq0_ic_0 = garbled\n", "no number"),
    ("vin = nan\nq0_ic_0 = 2e-6\n", "vin = nan"),
    ("", "vin 0 times"),
])
def test_bad_printed_values_fail(output, message):
    with pytest.raises(FrontendError, match=message):
        frontend.read_printed(output, ["vin", "q0_ic_0"])


@pytest.mark.parametrize("name, message", [("saturation_word.txt", "no number"), ("saturation_short.txt", "rows"),
                                           ("nosuch.txt", "ngspice wrote no table")])
def test_bad_sweep_tables_fail(name, message):
    with pytest.raises(FrontendError, match=message):
        frontend.read_sweep(case(name), ["current"], 5, 0.0, 1.0)


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

def test_walk_of_a_hierarchical_netlist():
    devices = frontend.find_devices(text("hierarchical.spice"))
    assert [device.path for device in devices.q0] == [("xpair", "xq0")]
    assert devices.q0_count == 8
    assert devices.q0_params == {"nx": "1"}
    assert devices.q0[0].probe("ic") == "@q.xdut.xpair.xq0.qnpn13g2[ic]"
    assert [device.count for device in devices.qd] == [2]
    assert devices.p0[0].probe("vdss") == "@n.xdut.xstage.xp0.nsg13_lv_pmos[vdss]"
    assert devices.p0[0].terminals == {"d": "VOUT", "g": "V1", "s": "VS2", "b": "VDD"}
    assert devices.c2[0].probe("capacitance") == "@c.xdut.xintegrator.xc2.c1[capacitance]"


def test_walk_of_a_flat_netlist():
    devices = frontend.find_devices(text("flat.spice"))
    assert [device.path for device in devices.q0] == [("x0",), ("x1",), ("x2",)]
    assert devices.q0_count == 3
    assert [device.path for device in devices.qd] == [("xqd",)]
    assert [device.path for device in devices.p0] == [("x4",), ("x5",)]
    assert devices.p0[1].terminals["d"] == "NET_12"
    assert devices.p0[0].params == {"w": "1u", "l": "1u", "ng": "1"}
    assert devices.q0[2].probe("gm") == "@q.xdut.x2.qnpn13g2[gm]"
    assert len(devices.c2) == 1


def test_walk_ignores_the_case_of_nets():
    upper = text("flat.spice").replace(" v1 ", " V1 ").replace(" vin ", " VIN ").replace(" vb ", " VB ")
    devices = frontend.find_devices(upper)
    assert (devices.q0_count, len(devices.qd), len(devices.p0)) == (3, 1, 2)


@pytest.mark.parametrize("old, new, message", [
    ("X0 v1 vin vss", "X0 v2 vin vss", None),
    ("X0 v1 vin", "X0 vb vin", "Q0 devices differ|Qd"),
])
def test_flat_variants(old, new, message):
    netlist = text("flat.spice").replace(old, new)
    if message is None:
        assert frontend.find_devices(netlist).q0_count == 2
    else:
        # a finger moved onto VB is neither Q0 nor Qd, so the count drops
        assert frontend.find_devices(netlist).q0_count == 2


@pytest.mark.parametrize("drop, message", [
    (["X0 ", "X1 ", "X2 "], "no Q0"),
    (["XQd "], "no Qd"),
    (["X4 ", "+ l=1u", "X5 "], "no P0"),
])
def test_missing_devices_fail(drop, message):
    lines = [line for line in text("flat.spice").splitlines() if not line.startswith(tuple(drop))]
    with pytest.raises(FrontendError, match=message):
        frontend.find_devices("\n".join(lines))


def test_unequal_q0_devices_fail():
    netlist = text("flat.spice").replace("X1 v1 vin vss vss npn13g2 nx=1", "X1 v1 vin vss vss npn13g2 nx=2")
    with pytest.raises(FrontendError, match="Q0 devices differ"):
        frontend.find_devices(netlist).q0_params


@pytest.mark.parametrize("netlist, message", [
    (text("looped.spice"), "deeper than 20"),
    (text("unended.spice"), "has no .ends"),
    ("+ w=1u\n.subckt frontend A\n.ends\n", "follows no line"),
    (".subckt other A\n.ends\n", "no .subckt frontend"),
    (".ends\n", ".ends without .subckt"),
    (".subckt frontend A\n.ends\n.subckt FRONTEND A\n.ends\n", "defined twice"),
    (".subckt frontend A\nXpart A part\n.ends\n.subckt part A B\n.ends\n", "joins 1 nets to part"),
    (".subckt frontend A\nXQ0 A A npn13g2\n.ends\n", "joins 2 nets to npn13g2"),
    (".subckt frontend A\nXQ0 V1 A A A npn13g2 m=1.5\n.ends\n", "no whole device count"),
    (".subckt frontend A\nXQ0 V1 A A A npn13g2 m=two\n.ends\n", "no number"),
])
def test_garbled_netlists_fail(netlist, message):
    with pytest.raises(FrontendError, match=message):
        frontend.find_devices(netlist)


def test_missing_netlist_fails():
    with pytest.raises(FrontendError, match="no netlist"):
        frontend.read_devices(case("nosuch.spice"))


# ----------------------------------------------------------------------------
# Printed op figures against Ohm's law
# ----------------------------------------------------------------------------

def printed(name):
    values = {}
    for line in text(name).splitlines():
        if line and not line.startswith("#"):
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


def test_op_currents_follow_the_printed_voltages():
    # The block's nets carry these currents alone at the op: R1 feeds Q0 (C1
    # and P0's gate take none), Rs2 feeds P0, and Rb carries Q0's base current
    # plus the sensor's 1 nA. With the banks at their typical values:
    # (1200 - 727.709) mV / 219.939 kOhm = 2.1474 uA, (1200 - 1141.91) mV /
    # 99.991 kOhm = 0.58095 uA, (634.958 - 630.545) mV / 999.935 kOhm = 4.413 nA,
    # so beta = 2147.4 / 3.413 = 629.2.
    # The case was printed by the front end as first built, so its banks are
    # those of that block, not of today's parameter set.
    op = printed("op_tt_extracted.txt")
    r1_ohm, rs2_ohm, rb_ohm = 219.939e3, 99.991e3, 999.935e3
    q0 = (1200.0 - op["q0_vce_mv"]) / r1_ohm * 1e3
    p0 = (1200.0 - op["vs2_mv"]) / rs2_ohm * 1e3
    base = (op["vb_mv"] - op["vin_mv"]) / rb_ohm * 1e6 - frontend.SENSOR_BIAS_A * 1e9
    assert op["q0_ua"] == pytest.approx(q0, rel=0.002)
    assert op["p0_ua"] == pytest.approx(p0, rel=0.002)
    assert op["q0_beta"] == pytest.approx(op["q0_ua"] * 1e3 / base, rel=0.01)
    assert op["q0_margin_mv"] == pytest.approx(op["q0_vce_mv"] - op["q0_vcesat_mv"], abs=0.01)
    assert op["p0_margin_mv"] == pytest.approx(op["p0_vsd_mv"] - op["p0_vdsat_mv"], abs=0.01)
