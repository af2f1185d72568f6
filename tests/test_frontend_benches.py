# ============================================================================
# test_frontend_benches.py: sensor model, decks and runs of the front end
# ============================================================================

import os

import pytest

from benchtools import bench, corner_files, environment, printed, whole_run
from goose_bias.analysis import frontend
from goose_bias.analysis.frontend import FrontendError, OpPoint, Settings
from goose_bias.blocks.frontend import PORTS, schematic
from params.frontend import PARAMS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "frontend")
BOLTZMANN = 1.380649e-23


operating = bench("frontend_op")
stepping = bench("frontend_step")


def devices(name="hierarchical.spice"):
    with open(os.path.join(CASES, name)) as stream:
        return frontend.find_devices(stream.read())


def settings(folder):
    return Settings(folder=str(folder), header="/h/header.spice", netlist="/h/cells.spice", corner="tt", vdd=1.2,
                    seed="", kelvin=300.15)


# ----------------------------------------------------------------------------
# Sensor model
# ----------------------------------------------------------------------------

def sensor_deck(body, control):
    return "\n".join([f"* sensor: {body[0]}", f".include {frontend.SENSOR_DECK}",
                      "XSENSOR vin hold state sensor kelvin=300.15"] + body[1:]
                     + [".control", "set num_threads=1", "set numdgt=10"] + control + [".endc", ".end", ""])


def test_sensor_shot_noise_density(tmp_path):
    # A current source drives VIN, so the input-referred noise is the
    # sensor's own noise current. The G element and F element are noiseless.
    deck = sensor_deck(["shot noise", "VHOLD hold 0 DC 0", "VSTATE state 0 DC 0", "IDRIVE 0 vin DC 0 AC 1"],
                       ["noise v(vin) idrive dec 1 1k 10k", "setplot noise1",
                        "let density = inoise_spectrum[0]^2", "print density"])
    density = frontend.read_printed(frontend.run(deck, str(tmp_path), "noise"), ["density"])["density"]
    assert density == pytest.approx(2 * frontend.ELECTRON_C * 1.15e-9, rel=0.01)


@pytest.mark.parametrize("state, current", [(0, 1e-9), (1, 1.3e-9)])
def test_sensor_currents(tmp_path, state, current):
    # 1 V across the 133 kOhm G element adds 7.5188 uA to the DC current
    deck = sensor_deck(["currents", "VHOLD hold 0 DC 0", f"VSTATE state 0 DC {state}", "VFORCE vin 0 DC 1"],
                       ["op", "let drawn = -i(vforce)", "print drawn"])
    drawn = frontend.read_printed(frontend.run(deck, str(tmp_path), "currents"), ["drawn"])["drawn"]
    assert drawn == pytest.approx(1.0 / frontend.SENSOR_OHM + current, rel=1e-6)


def test_sensor_holds_no_current_at_vin_operating_point(tmp_path):
    # the sensor alone on a 1 MOhm bias to 0.63 V, held as the benches hold it
    deck = sensor_deck(["far end held", "VHOLD hold 0 DC 0", "VSTATE state 0 DC 0", "VB vb 0 DC 0.63",
                        "RB vb vin 1meg"],
                       ["let sensor_gain = @g.xsensor.gsense[gain]", "alter @g.xsensor.gsense[gain] = 0", "op",
                        "let vin_open = v(vin)", "print vin_open", "alter vhold dc = vin_open",
                        "alter @g.xsensor.gsense[gain] = sensor_gain", "op",
                        "let far_end = (v(vin) - v(hold)) * sensor_gain", "print far_end"])
    values = frontend.read_printed(frontend.run(deck, str(tmp_path), "held"), ["far_end", "vin_open"])
    assert values["vin_open"] == pytest.approx(0.63 - 1e-9 * 1e6, rel=1e-9)
    assert frontend.check_hold(values["far_end"]) == values["far_end"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_op_deck(tmp_path):
    lines = operating.deck_text(settings(tmp_path), list(reversed(PORTS)), devices(), 320.0).splitlines()
    assert lines[0] == "* frontend_op: frontend held in reset, sensor in state 0 at tt"
    assert {".include /h/header.spice", ".include /h/cells.spice", f".include {frontend.SENSOR_DECK}",
            frontend.NODESET} <= set(lines)
    assert "XDUT 0 vdd vout vrst rst ibias vin frontend" in lines
    assert {"XSENSOR vin hold state sensor kelvin=300.15", "VDD vdd 0 DC 1.2", "IBIAS ibias 0 DC 320n",
            "VRST vrst 0 DC 0.3", "VRESET rst 0 DC 1.2", "VSTATE state 0 DC 0"} <= set(lines)
    assert lines.index("alter @g.xsensor.gsense[gain] = 0") < lines.index("alter vhold dc = vin_open") \
        < lines.index("alter @g.xsensor.gsense[gain] = sensor_gain")
    assert "let q0_ic_0 = @q.xdut.xpair.xq0.qnpn13g2[ic]" in lines
    assert "let p0_vdss_0 = @n.xdut.xstage.xp0.nsg13_lv_pmos[vdss]" in lines


def test_inner_nodes_follow_the_walk():
    with open(os.path.join(CASES, "flat.spice")) as stream:
        found = frontend.find_devices(stream.read().replace(" vs2 ", " net_7 "))
    lines = frontend.op_control(found)
    assert {"let vs2 = v(xdut.net_7)", "let v1 = v(xdut.v1)", "let vb = v(xdut.vb)"} <= set(lines)


def test_saturation_deck(tmp_path):
    lines = operating.saturation_text(settings(tmp_path), devices("flat.spice"), 0.6305518785).splitlines()
    assert lines[0] == "* saturation: 3 npn13G2 at V_BE 0.6305518785 V at tt"
    assert {"XQ0 c b 0 0 npn13G2 nx=1 m=3", "VBE b 0 DC 0.6305518785", "dc vce 0 1 0.001"} <= set(lines)
    assert ".include /h/cells.spice" not in lines


def test_step_timing():
    # reset high for 200 ns from each symbol's start, 50 ns edges, and the
    # sample 10 ns before the next rising edge
    assert stepping.reset_source(1.2) == "VRESET rst 0 PULSE(1.2 0 2e-07 5e-08 5e-08 9.7e-06 1e-05)"
    assert stepping.sample_times()[0] == pytest.approx(9.94e-6)
    assert stepping.sample_times()[-1] == pytest.approx(79.94e-6)
    assert stepping.sample_after_reset() == pytest.approx(9.94e-6 - 225e-9)
    source = stepping.state_source()
    assert source.startswith("VSTATE state 0 PWL(0 0 1e-05 0 1.005e-05 1 2e-05 1 2.005e-05 1 3e-05 1 3.005e-05 0")


def test_kept_states_follow_each_state_alike():
    # reset memory adds the previous state's share to a sample, which the
    # step cancels only if both states follow a 1 equally often
    kept = range(stepping.DROPPED, len(stepping.STATES))
    follows = {state: [stepping.STATES[index - 1] for index in kept if stepping.STATES[index] == state]
               for state in (0, 1)}
    assert sum(follows[0]) / len(follows[0]) == sum(follows[1]) / len(follows[1])


def test_step_deck(tmp_path):
    lines = stepping.deck_text(settings(tmp_path), PORTS, devices(), 320.0).splitlines()
    assert "XDUT vin ibias rst vrst vout vdd 0 frontend" in lines
    assert lines.index("op") < lines.index(f"option {stepping.TRAN_OPTIONS}") < lines.index(
        "tran 2e-08 8e-05 0 2e-08")
    assert "meas tran at_7 find v(vout) at=7.994e-05" in lines
    assert sum(line.startswith("print sample_") for line in lines) == len(stepping.STATES)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def op_values(**changes):
    values = {"vin": 0.6306, "vb": 0.6350, "v1": 0.7276, "vs2": 1.1419, "vout": 0.3009, "ibias": 0.8234, "i_vrst": 0.28e-6,
              "sensor_current": 1e-16, "vin_open": 0.6306, "q0_ic_0": 2.148e-6, "q0_ib_0": 3.41e-9,
              "q0_gm_0": 81.15e-6, "qd_ic_0": 0.317e-6, "p0_ids_0": 0.58e-6, "p0_vdss_0": 0.128,
              "p0_vds_0": 0.841, "p0_gm_0": 10.57e-6, "c2_capacitance_0": 10e-12}
    values.update(changes)
    return values


def test_op_figures_in_their_units():
    point = OpPoint(vdd=1.2, values=op_values(), devices=devices())
    result = dict(operating.figures(point, 0.1416))
    assert list(result)[:15] == ["q0_ua", "qd_ua", "vin_mv", "q0_vce_mv", "q0_vcesat_mv", "q0_margin_mv", "p0_ua",
                                 "p0_vsd_mv", "p0_vdsat_mv", "p0_margin_mv", "vout_mv", "q0_beta", "q0_gm_us",
                                 "q0_rpi_kohm", "input_pole_khz"]
    assert result["q0_margin_mv"] == pytest.approx(727.6 - 141.6)
    assert result["p0_margin_mv"] == pytest.approx(841 - 128)
    assert result["ibias_mv"] == pytest.approx(823.4)
    assert result["q0_beta"] == pytest.approx(2.148e-6 / 3.41e-9)
    assert result["rb_kohm"] == pytest.approx((0.6350 - 0.6306) / (3.41e-9 + 1e-9 + 1e-16) * 1e-3)


def test_op_point_with_the_far_end_pulling_fails():
    with pytest.raises(FrontendError, match="not held"):
        text = "\n".join(f"{name} = {value}" for name, value in op_values(sensor_current=2e-12).items())
        frontend.op_point(text, devices(), 1.2)


def test_step_figures_in_their_units():
    point = OpPoint(vdd=1.2, values=op_values(), devices=devices())
    # the two dropped symbols first, then states 1, 0, 0, 1, 1 and 0
    samples = [0.4746, 0.4730, 0.4729, 0.4746, 0.4747, 0.4729, 0.4729, 0.4746]
    result = dict(stepping.figures(point, samples))
    assert result["step_mv"] == pytest.approx(-1.73333, abs=1e-5)
    assert result["spread_uv"] == pytest.approx(66.667, abs=1e-3)
    assert result["step_ratio"] == pytest.approx(result["step_mv"] / result["step_hand_mv"])
    assert result["step_hand_mv"] < 0


def test_step_figures_without_c2_fail():
    found = devices()
    point = OpPoint(vdd=1.2, values=op_values(), devices=frontend.FrontendDevices(found.q0, found.qd, found.p0, ()))
    with pytest.raises(FrontendError, match="no C2"):
        stepping.figures(point, [0.47] * len(stepping.STATES))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def test_op_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run(operating, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 0, output.err
    figures = printed(output.out)
    assert figures["q0_margin_mv"] > 0 and figures["p0_margin_mv"] > 0
    assert abs(figures["sensor_hold_pa"]) < 1.0
    assert (tmp_path / "saturation.txt").is_file() and (tmp_path / "frontend_op.log").is_file()


def test_step_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run(stepping, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 0, output.err
    figures = printed(output.out)
    assert figures["step_mv"] < 0 and 0.8 <= figures["step_ratio"] <= 1.25


@pytest.mark.parametrize("module", [operating, stepping])
def test_bench_without_the_block_fails(tmp_path, monkeypatch, capsys, module):
    code, output = whole_run(module, tmp_path, monkeypatch, capsys, ".subckt other A B\n.ends\n")
    assert code == 1
    assert "no .subckt frontend" in output.err and output.out == ""


def test_bench_without_p0_fails(tmp_path, monkeypatch, capsys):
    netlist = schematic(PARAMS).replace("XP0 VOUT V1 VS2 VDD sg13_lv_pmos", "XP0 VOUT VS2 VS2 VDD sg13_lv_pmos")
    code, output = whole_run(operating, tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert "no P0" in output.err and output.out == ""


@pytest.mark.parametrize("module", [operating, stepping])
def test_bench_with_a_broken_netlist_fails(tmp_path, monkeypatch, capsys, module):
    netlist = (f".subckt frontend {' '.join(PORTS)}\nXQ0 V1 VIN VSS VSS npn13G2 Nx=1 m=8\n"
               "XQd VB VB VSS VSS npn13G2 Nx=1 m=1\nXP0 VOUT V1 VS2 VDD nosuch_device\n"
               "XP1 VOUT V1 VS2 VDD sg13_lv_pmos w=2u l=1u\n.ends\n")
    code, output = whole_run(module, tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert "ngspice on" in output.err and output.out == ""


def test_settings_without_a_temperature_fail(tmp_path):
    header, netlist = corner_files(tmp_path, "")
    values = environment(tmp_path, header, netlist)
    del values["SIGNOFF_TEMP"]
    with pytest.raises(FrontendError, match="SIGNOFF_TEMP is not set"):
        frontend.settings(values)
    with pytest.raises(FrontendError, match="SIGNOFF_VDD is not set"):
        frontend.settings({key: value for key, value in environment(tmp_path, header, netlist).items()
                           if key != "SIGNOFF_VDD"})
