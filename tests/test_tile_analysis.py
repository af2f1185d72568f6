# ============================================================================
# test_tile_analysis.py: tile calibration, netlist walk and power sums
# ============================================================================

import math
import os
from types import SimpleNamespace

import pytest

from goose_bias.analysis import tile
from goose_bias.analysis.tile import TileError
from goose_bias.blocks import readout_tile
from goose_bias.blocks.readout_tile import CODE_HIGH, CODE_LOW
from params.readout_tile import PARAMS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tile")


def flat_text():
    with open(os.path.join(CASES, "flat.spice")) as stream:
        return stream.read()


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def table(code):
    """A rising synthetic Q0 current with a bend, so that steps differ from code to code."""
    return 40e-9 + 30e-9 * code + 0.05e-9 * code ** 2


class Runs:
    """A stand-in for the ngspice runs that records each code and the nodes it started from."""

    def __init__(self, current=table):
        self.current = current
        self.calls = []

    def __call__(self, code, nodes):
        self.calls.append((code, nodes))
        return SimpleNamespace(q0_ic=self.current(code), nodes={"code": code})


def brute_nearest(target):
    return min(range(CODE_LOW, CODE_HIGH + 1), key=lambda code: (abs(table(code) - target), code))


def test_steps_close_the_bracket():
    assert tile.STEPS == 7
    assert 2 ** (tile.STEPS - 1) < CODE_HIGH - CODE_LOW <= 2 ** tile.STEPS


@pytest.mark.parametrize("code", [1, 2, 3, 17, 57, 58, 63, 64, 65, 100, 125, 126, 127])
@pytest.mark.parametrize("share", [0.0, 0.3, 0.49, 0.51, 0.9])
def test_search_lands_on_the_nearest_code(code, share):
    # targets between this code's current and the next one's, on both sides of the half-way point
    upper = table(min(code + 1, CODE_HIGH))
    target = table(code) + share * (upper - table(code))
    runs = Runs()
    result = tile.search(runs, target, "tt")
    assert result.code == brute_nearest(target)
    assert result.current_a == table(result.code)
    assert len(runs.calls) <= 3 + tile.STEPS
    assert len({call[0] for call in runs.calls}) == len(runs.calls)


def test_search_runs_the_ends_first_and_starts_each_code_near():
    runs = Runs()
    tile.search(runs, table(40.3), "tt")
    codes = [code for code, _ in runs.calls]
    assert codes[:3] == [CODE_LOW, CODE_HIGH - 1, CODE_HIGH]
    assert runs.calls[0][1] is None and runs.calls[1][1] is None
    assert runs.calls[2][1] == {"code": CODE_HIGH - 1}

    # every later code starts from the nearest code run before it
    for index, (code, nodes) in enumerate(runs.calls[3:], start=3):
        before = [earlier for earlier, _ in runs.calls[:index]]
        assert nodes == {"code": min(before, key=lambda other: (abs(other - code), other))}
    assert codes[3] == 64


def test_search_that_runs_out_of_steps_fails():
    with pytest.raises(TileError, match="at tt, 6 bisection steps left codes 62 to 64 open"):
        tile.search(Runs(), table(63.5), "tt", steps=tile.STEPS - 1)
    assert tile.search(Runs(), table(63.5), "tt").code in (63, 64)


def test_search_at_the_bracket_ends():
    assert tile.search(Runs(), table(CODE_LOW), "tt").code == CODE_LOW
    assert tile.search(Runs(), table(CODE_HIGH), "tt").code == CODE_HIGH


def test_target_above_code_127_fails():
    # the planned current lay 24 % above code 127 at slow in an earlier form of the tile
    with pytest.raises(TileError) as error:
        tile.search(Runs(), table(CODE_HIGH) * 1.24, "slow")
    message = str(error.value)
    assert "at slow" in message and f"{table(CODE_HIGH) * 1.24e6:.4g} uA" in message
    assert f"{table(CODE_LOW) * 1e6:.4g} uA at code 1" in message
    assert f"{table(CODE_HIGH) * 1e6:.4g} uA at code 127" in message


@pytest.mark.parametrize("target", [table(CODE_HIGH) * (1 + 1e-9), table(CODE_LOW) * (1 - 1e-9), table(CODE_LOW) / 2])
def test_target_just_past_the_bracket_fails(target):
    with pytest.raises(TileError, match="at fast, the target of .* lies outside"):
        tile.search(Runs(), target, "fast")


def test_target_past_the_bracket_runs_no_bisection():
    runs = Runs()
    with pytest.raises(TileError):
        tile.search(runs, table(CODE_HIGH) * 2, "tt")
    assert [code for code, _ in runs.calls] == [CODE_LOW, CODE_HIGH - 1, CODE_HIGH]


def test_currents_that_do_not_rise_fail():
    with pytest.raises(TileError, match="no more than"):
        tile.search(Runs(lambda code: 1e-6), 1e-6, "tt")
    with pytest.raises(TileError, match="no more than"):
        tile.search(Runs(lambda code: 5e-6 - 30e-9 * code), 2e-6, "tt")


@pytest.mark.parametrize("bad", [math.nan, math.inf, "2u"])
def test_a_garbled_current_fails(bad):
    def current(code):
        return bad if code == 64 else table(code)

    with pytest.raises(TileError, match="code 64"):
        tile.search(Runs(current), table(40), "tt")


@pytest.mark.parametrize("target", [0, -1e-6, math.nan])
def test_a_target_that_is_no_current_fails(target):
    with pytest.raises(TileError, match="target current at tt"):
        tile.search(Runs(), target, "tt")


def test_nearest_code_in_both_orders():
    assert tile.nearest_code(10, 1.0e-6, 11, 1.2e-6, 1.09e-6) == 10
    assert tile.nearest_code(10, 1.0e-6, 11, 1.2e-6, 1.11e-6) == 11
    # a tie goes to the lower code (currents that binary floating point holds exactly)
    assert tile.nearest_code(10, 1.0, 11, 3.0, 2.0) == 10


def test_calibration_figures_by_hand():
    # (table(127) - table(1)) / 126 = (4656.45 - 70.05) nA / 126 = 36.4 nA, over 2 uA
    result = tile.search(Runs(), 2e-6, "tt")
    assert result.error_pct == pytest.approx((table(result.code) - 2e-6) / 2e-6 * 100)
    assert result.step_pct == pytest.approx(36.4e-9 / 2e-6 * 100, rel=1e-9)
    assert abs(result.error_pct) <= result.step_pct / 2 * 1.05


def test_missing_corner_target_fails(tmp_path):
    settings = SimpleNamespace(corner="hot", folder=str(tmp_path))
    with pytest.raises(TileError, match="no Q0 target current for corner hot"):
        tile.calibrate(settings, [], None, PARAMS.q0_target_ua, 320.0, "tile_calibration")


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

def test_flat_tile_devices():
    found = tile.find_tile_devices(flat_text())
    assert found.prefix == "XFRONTEND_" and found.ibias_net == "IBIAS"
    assert [device.path for device in found.mirror_input] == [("x5",), ("x6",)]
    assert found.frontend.q0_count == 2 and len(found.frontend.p0) == 1
    probes = tile.probes(found)
    assert probes["v1"] == "v(xdut.xfrontend_v1)" and probes["ibias"] == "v(xdut.ibias)"
    assert probes["mirror_ids_1"] == "@n.xdut.x6.nsg13_lv_pmos[ids]"


def test_hierarchical_tile_devices():
    found = tile.find_tile_devices(readout_tile.schematic(PARAMS))
    assert found.prefix == "XFRONTEND." and found.ibias_net == "IBIAS"
    assert found.frontend.q0_count == 8
    probes = tile.probes(found)
    assert probes["v1"] == "v(xdut.xfrontend.v1)"
    assert probes["q0_ic_0"] == "@q.xdut.xfrontend.xnpn_q0_qd.xq0.qnpn13g2[ic]"
    assert probes["mirror_ids_0"] == "@n.xdut.xfrontend.xdevices_fe_mirror.xmin.nsg13_lv_pmos[ids]"


@pytest.mark.parametrize("change, message", [
    (("X0 xfrontend_v1 vin", "X0 net_7 vin"), "2 collector nets"),
    (("xfrontend_v1 vin", "net_7 vin"), "not named as V1"),
    (("X5 ibias ibias", "X5 ibias net_3"), None),
    (("X7 xfrontend_vb ibias", "X7 xfrontend_vb net_3"), "gates IBIAS, NET_3"),
])
def test_tile_walk_faults(change, message):
    text = flat_text().replace(*change)
    if message is None:
        # one mirror input left: the walk still finds it, and reads one device
        assert len(tile.find_tile_devices(text).mirror_input) == 1
        return
    with pytest.raises(TileError, match=message):
        tile.find_tile_devices(text)


def test_tile_without_mirror_input_fails():
    text = flat_text().replace("X5 ibias ibias", "X5 ibias net_3").replace("X6 ibias ibias", "X6 ibias net_3")
    with pytest.raises(TileError, match="no diode-connected PMOS on IBIAS"):
        tile.find_tile_devices(text)


def test_tile_without_the_cell_fails(tmp_path):
    with pytest.raises(TileError, match="no .subckt readout_tile"):
        tile.find_tile_devices(flat_text().replace("readout_tile", "other"))
    with pytest.raises(TileError, match="no netlist"):
        tile.read_tile_devices(str(tmp_path / "none.spice"))


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def op_output(found, **changes):
    nodes = ["tile_nodes_begin", "vin = 6.3e-01", "iref = 9.1e-02", "d6 = 1.2e+00",
             "xdut.xfrontend_v1 = 7.2e-01", "xdut.x4.nsg13_lv_pmos#gp = 4.0e-01", "vdd#branch = -4.1e-06",
             "tile_nodes_end"]
    values = {name: 1e-6 for name in tile.probes(found)}
    values.update(changes)
    return "\n".join(["Circuit: * op"] + nodes + [f"{name} = {value}" for name, value in values.items()])


def test_tile_point_reads_nodes_and_probes():
    found = tile.find_tile_devices(flat_text())
    point = tile.tile_point(op_output(found, vin=0.63, mirror_ids_0=-0.16e-6, mirror_ids_1=-0.15e-6), found, 1.2, 58)
    assert point.nodes == {"vin": 0.63, "iref": 0.091, "xdut.xfrontend_v1": 0.72}
    assert point.code == 58 and point.vin == 0.63
    assert point.dac_ic == pytest.approx(0.31e-6)
    assert point.q0_ic == pytest.approx(2e-6)


@pytest.mark.parametrize("change, message", [
    (("tile_nodes_end", ""), "1 node lists opened and 0 closed"),
    (("tile_nodes_begin", "tile_nodes_begin\ntile_nodes_begin"), "2 node lists opened"),
    (("vin = 6.3e-01", "vin = 6.3e-0x1"), "node vin = '6.3e-0x1'"),
    (("vin = 6.3e-01", "vin = nan"), "node vin = nan"),
    (("vin = 6.3e-01", ""), "no voltage of vin"),
    (("q0_ic_0 = 1e-06", ""), "q0_ic_0 0 times"),
    (("q0_ic_0 = 1e-06", "q0_ic_0 = 1e-06\nq0_ic_0 = 1e-06"), "q0_ic_0 2 times"),
])
def test_garbled_op_output_fails(change, message):
    found = tile.find_tile_devices(flat_text())
    text = op_output(found)
    assert change[0] in text
    with pytest.raises(TileError, match=message):
        tile.tile_point(text.replace(*change, 1), found, 1.2, 58)


def test_nodeset_lines():
    assert tile.nodeset_lines({"xdut.v1": 0.72, "vin": 0.63}) == [".nodeset v(vin)=0.63", ".nodeset v(xdut.v1)=0.72"]


@pytest.mark.parametrize("code, bits", [(0, [0] * 7), (58, [0, 1, 0, 1, 1, 1, 0]), (127, [1] * 7)])
def test_code_bits(code, bits):
    assert tile.code_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 128, 5.0, True, "5"])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(TileError, match="no 7-bit code"):
        tile.code_bits(code)


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

def test_symbol_rate():
    assert tile.symbol_rate({"SIGNOFF_SYMBOL_RATE": "100000.0"}) == 1e5


@pytest.mark.parametrize("word, message", [("", "is not set"), ("fast", "is no number"), ("0", "is no rate"),
                                           ("-1e5", "is no rate"), ("inf", "is no rate")])
def test_a_bad_symbol_rate_fails(word, message):
    with pytest.raises(TileError, match=message):
        tile.symbol_rate({"SIGNOFF_SYMBOL_RATE": word})
    with pytest.raises(TileError, match="is not set"):
        tile.symbol_rate({})


def test_shortest_symbol_just_inside_and_past():
    # reset of 200 ns with two 50 ns edges may take at most half of a 600 ns symbol
    shortest = 2 * (tile.RESET_S + 2 * tile.EDGE_S)
    assert tile.symbol_rate({"SIGNOFF_SYMBOL_RATE": repr(1 / shortest)}) == pytest.approx(1e6 / 0.6)
    with pytest.raises(TileError, match="less time to integrate"):
        tile.symbol_rate({"SIGNOFF_SYMBOL_RATE": repr(1.001 / shortest)})


def test_reset_and_state_sources():
    assert tile.reset_source(1.2, 10e-6) == "VRESET rst 0 PULSE(1.2 0 2e-07 5e-08 5e-08 9.7e-06 1e-05)"
    assert tile.state_source((0, 1, 0), 10e-6) == "VSTATE state 0 PWL(0 0 1e-05 0 1.005e-05 1 2e-05 1 2.005e-05 0)"
    assert tile.tran_line(10e-6, 10) == "tran 2e-08 0.0001 0 2e-08"


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def point(**values):
    base = {"q0_ic": 2.15e-6, "qd_ic": 0.32e-6, "dac_ic": 0.32e-6, "p0_ids": 0.58e-6}
    base.update(values)
    return SimpleNamespace(vdd=1.2, **base)


def test_power_hand_by_hand():
    # 2.15 + 0.32 + 0.32 + 0.58 + 0.32 = 3.69 uA from 1.2 V is 4.428 uW
    hand = tile.power_hand(point(), 0.32e-6)
    assert hand.current_a == pytest.approx(3.69e-6)
    assert hand.power_w == pytest.approx(4.428e-6)
    assert list(hand.branches) == ["q0", "qd", "mirror", "p0", "reference"]


@pytest.mark.parametrize("branch", ["q0_ic", "qd_ic", "dac_ic", "p0_ids"])
def test_power_hand_without_a_branch_fails(branch):
    with pytest.raises(TileError, match="branch current"):
        tile.power_hand(point(**{branch: 0.0}), 0.32e-6)


def test_power_hand_catches_a_factor_of_2():
    # Q0, the largest branch, read at twice or half its current moves the ratio past the row's bounds
    right = tile.power_hand(point(), 0.32e-6).power_w
    assert right / tile.power_hand(point(q0_ic=4.3e-6), 0.32e-6).power_w < 0.8
    assert right / tile.power_hand(point(q0_ic=1.075e-6), 0.32e-6).power_w > 1.25


def test_source_powers_count_a_sink_as_zero_in_both_orders():
    for means in ({"vdd": 4e-6, "vrst": -0.05e-6}, {"vrst": -0.05e-6, "vdd": 4e-6}):
        powers, total = tile.source_powers(means)
        assert total == 4e-6 and powers["vrst"] == -0.05e-6


@pytest.mark.parametrize("means, message", [({}, "no source"), ({"vdd": -1e-9, "vrst": 0.0}, "drew nothing"),
                                            ({"vdd": math.nan}, "mean power of vdd"),
                                            ({"vdd": "x"}, "mean power of vdd")])
def test_bad_source_powers_fail(means, message):
    with pytest.raises(TileError, match=message):
        tile.source_powers(means)


def test_ratio():
    assert tile.ratio(4.52e-6, 4.44e-6, "power") == pytest.approx(1.018, abs=1e-3)
    with pytest.raises(TileError, match="reference is zero"):
        tile.ratio(4.52e-6, 0.0, "power")
