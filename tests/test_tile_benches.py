# ============================================================================
# test_tile_benches.py: readout tile decks, figures and runs
# ============================================================================

import dataclasses
import math
from types import SimpleNamespace

import pytest

from benchtools import bench, printed, whole_run, whole_run_with
from benchtools import calibrated as calibration, deck_settings as settings
from goose_bias.analysis import frontend, tile
from goose_bias.analysis.tile import TileError
from goose_bias.blocks.readout_tile import PORTS, schematic
from params.readout_tile import PARAMS

RATE = {"SIGNOFF_SYMBOL_RATE": "100000.0"}

calibrating = bench("tile_calibration")
powering = bench("power")
swinging = bench("reset_swing")
rejecting = bench("psrr")


@pytest.fixture(autouse=True)
def calibration_folder(tmp_path, monkeypatch):
    """A cache of each test's own, so that the runs and decks it checks are its own."""
    monkeypatch.setattr("goose_bias.analysis.calibration.FOLDER", str(tmp_path / "calibration"))


def devices():
    return tile.find_tile_devices(schematic(PARAMS))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_op_deck(tmp_path):
    lines = tile.op_deck("tile_calibration: op", settings(tmp_path), list(reversed(PORTS)), devices(), 58,
                         320.0).splitlines()
    assert lines[0] == "* tile_calibration: op at tt"
    assert "XDUT vout vrst rst vin d6 d5 d4 d3 d2 d1 d0 iref 0 vdd readout_tile" in lines
    assert {"VDD vdd 0 DC 1.2", "IREF vdd iref DC 320n", "VRST vrst 0 DC 0.3", "VRESET rst 0 DC 0",
            "VSTATE state 0 DC 0", "VHOLD hold 0 DC 0", frontend.NODESET} <= set(lines)

    # code 58 is 0111010
    assert [line for line in lines if line.startswith("VD") and not line.startswith("VDD")] == [
        "VD0 d0 0 DC 0", "VD1 d1 0 DC 1.2", "VD2 d2 0 DC 0", "VD3 d3 0 DC 1.2", "VD4 d4 0 DC 1.2",
        "VD5 d5 0 DC 1.2", "VD6 d6 0 DC 0"]
    assert lines.index("alter @g.xsensor.gsense[gain] = 0") < lines.index("op") < lines.index("print all")
    assert "let ibias = v(xdut.ibias)" in lines
    assert "let mirror_ids_0 = @n.xdut.xfrontend.xdevices_fe_mirror.xmin.nsg13_lv_pmos[ids]" in lines


def test_op_deck_from_nodes(tmp_path):
    lines = tile.op_deck("op", settings(tmp_path), PORTS, devices(), 127, 320.0,
                         nodes={"vin": 0.6306, "xdut.ibias": 0.41}).splitlines()
    assert ".nodeset v(vin)=0.6306" in lines and ".nodeset v(xdut.ibias)=0.41" in lines
    assert frontend.NODESET not in lines


def test_power_deck(tmp_path):
    lines = powering.deck_text(settings(tmp_path), PORTS, calibration(), 320.0, 10e-6).splitlines()
    assert lines[0] == "* power: readout_tile at code 58 over 10 symbols of 10 us at tt"
    assert tile.reset_source(1.2, 10e-6) in lines
    assert "VHOLD hold 0 DC 0.6306412345" in lines and "VRESET rst 0 DC 0" not in lines
    assert ".nodeset v(xdut.ibias)=0.8232" in lines and frontend.NODESET not in lines
    assert lines[[line.startswith("VSTATE") for line in lines].index(True)].startswith("VSTATE state 0 PWL(")
    assert "tran 2e-08 0.0001 0 2e-08" in lines
    assert "meas tran mean_vdd avg power_vdd from=2e-05 to=0.0001" in lines
    assert "let power_d = " + " + ".join(f"v(d{bit}) * -i(vd{bit})" for bit in range(7)) in lines
    assert "alter @g.xsensor.gsense[gain] = 0" not in lines


def test_reset_swing_deck(tmp_path):
    lines = swinging.deck_text(settings(tmp_path), PORTS, calibration(), 320.0, 10e-6).splitlines()
    assert "VSTATE state 0 DC 0" in lines and tile.reset_source(1.2, 10e-6) in lines
    assert "meas tran pp_2 pp v(vin) from=2e-05 to=3e-05" in lines
    assert "meas tran pp_3 pp v(vin) from=3e-05 to=4e-05" in lines


def test_psrr_deck(tmp_path):
    lines = rejecting.deck_text(settings(tmp_path), PORTS, calibration(), 320.0).splitlines()
    assert "VDD vdd 0 DC 1.2 AC 0" in lines and "IDRIVE 0 vin DC 0 AC 1" in lines
    assert "VRESET rst 0 DC 0" in lines and "VHOLD hold 0 DC 0.6306412345" in lines
    assert ".nodeset v(xdut.ibias)=0.8232" in lines
    order = [lines.index(line) for line in ["let gain_vin = mag(v(vout) / v(vin))", "alter @idrive[acmag] = 0",
                                            "alter @vdd[acmag] = 1", "let gain_vdd = mag(v(vout) / v(vdd))"]]
    assert order == sorted(order)
    assert lines.count("ac lin 1 10000 10000") == 2


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def hand():
    point = SimpleNamespace(vdd=1.2, q0_ic=2.15e-6, qd_ic=0.32e-6, dac_ic=0.32e-6, p0_ids=0.58e-6)
    return tile.power_hand(point, 0.32e-6)


def test_power_figures_by_hand():
    # VDD delivers 4.8 uW with the 0.384 uW of the reference, VRST takes in 0.05 uW
    means = {"vdd": 4.8e-6, "vrst": -0.05e-6, "rst": 1e-10, "d": 5e-10}
    result = dict(powering.figures(means, hand(), 0.32e-6, 1.2, 3.9e-6))
    assert result["power_uw"] == pytest.approx(4.8006)
    assert result["vdd_uw"] == pytest.approx(4.416) and result["iref_uw"] == pytest.approx(0.384)
    assert result["vrst_uw"] == pytest.approx(-0.05) and result["vrst_pct"] == 0
    assert result["vdd_pct"] == pytest.approx(4.416 / 4.8006 * 100)
    assert result["power_hand_uw"] == pytest.approx(4.428)
    assert result["power_ratio"] == pytest.approx(4.8006 / 4.428)
    assert result["op_power_uw"] == pytest.approx(4.68)


@pytest.mark.parametrize("swings, worst", [((3e-7, 4e-7), 4e-4), ((4e-7, 3e-7), 4e-4)])
def test_reset_swing_takes_the_larger_symbol_in_both_orders(swings, worst):
    result = dict(swinging.figures(swings))
    assert result["swing_mv"] == pytest.approx(worst)
    assert result["swing_change_uv"] == pytest.approx(0.1)


@pytest.mark.parametrize("swings, message", [((1e-7,), "1 symbol swings"), ((1e-7, -1e-9), "below zero"),
                                             ((1e-7, math.nan), "swing 1 is nan")])
def test_bad_swings_fail(swings, message):
    with pytest.raises(TileError, match=message):
        swinging.figures(swings)


def test_psrr_figures_by_hand():
    # 70 V/V from VIN and 0.07 V/V from VDD are 36.90 dB and -23.10 dB, 60 dB apart
    result = dict(rejecting.figures(70.0, 0.07))
    assert result["psrr_db"] == pytest.approx(60.0)
    assert result["gain_vin_db"] == pytest.approx(36.902, abs=1e-3)
    assert result["gain_vdd_db"] == pytest.approx(-23.098, abs=1e-3)


@pytest.mark.parametrize("gains", [(0.0, 0.07), (70.0, 0.0), (70.0, math.nan), (-70.0, 0.07)])
def test_psrr_without_a_gain_fails(gains):
    with pytest.raises(TileError, match="gain from"):
        rejecting.figures(*gains)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_calibration_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run(calibrating, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 0, output.err
    figures = printed(output.out)
    assert 1 < figures["code"] < 127 and figures["target_ua"] == PARAMS.q0_target_ua["tt"]
    assert abs(figures["error_pct"]) <= figures["step_pct"] / 2 * 1.05
    assert figures["q0_code1_ua"] < figures["q0_ua"] < figures["q0_code127_ua"]
    assert figures["ibias_mv"] >= 300 and figures["codes_run"] <= 3 + tile.STEPS
    assert (tmp_path / "tile_calibration_code_127.cir").read_text().count(".nodeset v(") > 100


def test_calibration_with_a_target_above_code_127_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(calibrating, "PARAMS", dataclasses.replace(PARAMS, q0_target_ua={"tt": 9.0, "slow": 1.92,
                                                                                         "fast": 2.32}))
    code, output = whole_run(calibrating, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 1 and output.out == ""
    assert "at tt, the target of 9 uA lies outside" in output.err
    assert "at code 1 and" in output.err and "at code 127" in output.err


def test_power_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(powering, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 0, output.err
    figures = printed(output.out)
    assert 0.8 <= figures["power_ratio"] <= 1.25
    assert figures["power_hand_uw"] == pytest.approx(figures["op_power_uw"], rel=0.05)
    assert sum(figures[f"{name}_pct"] for name in ("vdd", "iref", "vrst", "rst", "d")) == pytest.approx(100)


def test_reset_swing_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(swinging, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 0, output.err
    figures = printed(output.out)
    assert 0 < figures["swing_mv"] < 1.0


def test_psrr_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run(rejecting, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 0, output.err
    figures = printed(output.out)
    assert figures["gain_vin"] > 10 and figures["psrr_db"] > 20


@pytest.mark.parametrize("module", [powering, swinging])
def test_bench_without_a_symbol_rate_fails(tmp_path, monkeypatch, capsys, module):
    monkeypatch.delenv("SIGNOFF_SYMBOL_RATE", raising=False)
    code, output = whole_run(module, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 1 and output.out == ""
    assert "SIGNOFF_SYMBOL_RATE is not set" in output.err


@pytest.mark.parametrize("module", [calibrating, powering, swinging, rejecting])
def test_bench_without_the_tile_fails(tmp_path, monkeypatch, capsys, module):
    code, output = whole_run_with(module, tmp_path, monkeypatch, capsys, ".subckt other A B\n.ends\n", RATE)
    assert code == 1 and output.out == ""
    assert "no .subckt readout_tile" in output.err


def test_bench_with_a_broken_netlist_fails(tmp_path, monkeypatch, capsys):
    netlist = schematic(PARAMS).replace(".ends frontend", "XBROKEN VOUT VSS nosuch_device\n.ends frontend")
    code, output = whole_run(calibrating, tmp_path, monkeypatch, capsys, netlist)
    assert code == 1 and output.out == ""
    # the merge reads every line before ngspice runs
    assert "line 189: XBROKEN calls nosuch_device" in output.err
