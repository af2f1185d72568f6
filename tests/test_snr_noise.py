# ============================================================================
# test_snr_noise.py: front end noise bench, its decks and hand checks
# ============================================================================

import math
import os
from types import SimpleNamespace

import numpy as np
import pytest

from benchtools import bench, corner_files, environment, printed, whole_run, whole_run_with
from goose_bias.analysis import bench as benches
from goose_bias.analysis import frontend, noise, snr, tile
from goose_bias.analysis.bench import BenchError
from goose_bias.analysis.frontend import Settings
from goose_bias.blocks.readout_tile import PORTS, schematic
from params.readout_tile import PARAMS

RATE = {"SIGNOFF_SYMBOL_RATE": "100000.0"}
SYMBOL = 10e-6
KELVIN = 300.15
CHARGE = frontend.ELECTRON_C
THERMAL = 1.380649e-23 * KELVIN

sampling = bench("snr_noise")
NAME = "snr_noise"


def settings(folder):
    return Settings(folder=str(folder), header="/h/header.spice", netlist="/h/cells.spice", corner="tt", vdd=1.2,
                    seed="", kelvin=KELVIN)


def calibration():
    point = SimpleNamespace(vin=0.6306412345, nodes={"vin": 0.6306412345, "xdut.ibias": 0.8232})
    return SimpleNamespace(code=58, point=point)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_noise_deck(tmp_path):
    lines = snr.noise_deck(NAME, settings(tmp_path), PORTS, calibration(), 320.0, 0.45).splitlines()
    assert {"VRESET rst 0 DC 0", "VHOLD hold 0 DC 0.6306412345", "IDRIVE 0 vin DC 0 AC 0",
            "IPROBE 0 vout DC 0 AC 1", "IHOLD vout 0 DC 0", ".nodeset v(xdut.ibias)=0.8232"} <= set(lines)
    order = ["op", "ac lin 1 1 1", "let hold_1 = (op1.vout_1 - 0.45) / real(v(vout))", "alter ihold dc = hold_1",
             "let hold_3 = ac2.hold_2 + (op3.vout_3 - 0.45) / real(v(vout))", "alter ihold dc = hold_3",
             "let vout_held = v(vout)", "ac dec 20 1 1e+08", "wrdata zout.txt zout_re zout_im",
             "alter @iprobe[acmag] = 0", "alter @idrive[acmag] = 1", "noise v(vout) idrive dec 20 1 1e+08 1",
             "setplot previous", "write noise.raw"]
    assert [lines.index(line) for line in order] == sorted(lines.index(line) for line in order)
    assert lines.count("op") == 4 and lines.count("ac lin 1 1 1") == 3


@pytest.mark.parametrize("held, holds", [(0.4699, True), (0.4301, True), (0.4701, False), (0.4299, False)])
def test_held_level_just_either_side_of_its_tolerance(held, holds):
    output = f"vout_leak = 0.81\nvout_held = {held}\n"
    if holds:
        assert snr.held_level(output, 0.45) == (0.81, held)
    else:
        with pytest.raises(BenchError, match="not within 20 mV"):
            snr.held_level(output, 0.45)


@pytest.mark.parametrize("output", ["vout_leak = 0.81\n", "vout_leak = 0.81\nvout_held = word\n"])
def test_held_level_missing_or_garbled_fails(output):
    with pytest.raises(BenchError):
        snr.held_level(output, 0.45)


def test_step_deck_probes_the_last_symbol_after_reset(tmp_path):
    lines = snr.step_deck(NAME, settings(tmp_path), PORTS, calibration(), 320.0, SYMBOL).splitlines()
    probe = next(line for line in lines if line.startswith("IPROBE"))
    start = tile.reset_end(snr.PROBED, SYMBOL)
    assert probe == f"IPROBE 0 vout PWL(0 0 {start:.10g} 0 {start + 1e-9:.10g} 5e-09)"
    assert f"tran 2e-08 {len(snr.STATES) * SYMBOL:.10g} 0 2e-08" in lines
    reset = next(line for line in lines if line.startswith("VRESET"))
    assert reset == tile.reset_source(1.2, SYMBOL)


def test_timing_of_a_symbol():
    assert tile.reset_end(3, SYMBOL) == pytest.approx(30.225e-6)
    assert tile.sample_time(3, SYMBOL) == pytest.approx(39.94e-6)
    assert snr.window_length(SYMBOL) == pytest.approx(9.715e-6)
    assert snr.window_length(1e-6) == pytest.approx(0.715e-6)
    assert snr.lower_edge(SYMBOL) == pytest.approx(100.0)


def test_kept_symbols_see_each_previous_state_alike():
    states = snr.STATES
    previous = {state: sorted(states[index - 1] for index in snr.KEPT if states[index] == state)
                for state in (0, 1)}
    assert previous[0] == previous[1] and len(previous[0]) == 3
    assert states[snr.BASE] == states[snr.PROBED] == 0
    assert states[snr.BASE - 2:snr.BASE] == states[snr.PROBED - 2:snr.PROBED]


# ----------------------------------------------------------------------------
# Transient on a synthetic integrator
# ----------------------------------------------------------------------------

def integrator(symbol, currents, resistance=1e6, capacitance=10e-12, probe=True):
    """VOUT of a reset R || C integrator, each symbol fed its state's current and the last the probe too."""
    tau = resistance * capacitance
    times = np.arange(0.0, len(snr.STATES) * symbol, 5e-9)
    values = np.full(times.size, 0.3)
    for index, state in enumerate(snr.STATES):
        start = tile.reset_end(index, symbol)
        inside = (times >= start) & (times < (index + 1) * symbol - tile.EDGE_S)
        current = currents[state] + (snr.PROBE_A if probe and index == snr.PROBED else 0.0)
        values[inside] += current * resistance * (1 - np.exp(-(times[inside] - start) / tau))
    return times, values


def test_transient_gives_the_step_and_the_response():
    resistance, capacitance = 1e6, 10e-12
    times, values = integrator(SYMBOL, {0: 500e-9, 1: 499.7e-9})
    found = snr.transient_figures(times, values, SYMBOL)
    step, shape = found.step, found.shape
    length = snr.window_length(SYMBOL)
    rise = resistance * (1 - math.exp(-length / (resistance * capacitance)))
    assert step == pytest.approx(-300e-12 * rise, rel=1e-3)
    assert found.level == pytest.approx(0.3 + 499.85e-9 * rise, rel=1e-4)
    assert shape.length_s == pytest.approx(length)
    assert shape.final == pytest.approx(rise, rel=1e-3)
    assert shape.slope("start") == pytest.approx(1 / capacitance, rel=0.01)


def test_transient_without_the_probe_fails():
    times, values = integrator(SYMBOL, {0: 500e-9, 1: 499.7e-9}, probe=False)
    with pytest.raises(BenchError, match="does not raise it"):
        snr.transient_figures(times, values, SYMBOL)


def test_transient_cut_short_fails():
    times, values = integrator(SYMBOL, {0: 500e-9, 1: 499.7e-9})
    keep = times < 100e-6
    with pytest.raises(BenchError, match="no VOUT at"):
        snr.transient_figures(times[keep], values[keep], SYMBOL)


@pytest.mark.parametrize("text, message", [
    ("time v(vout)\n0 0.3\n1e-9 nan\n", "is nan"),
    ("time v(vout)\n0 0.3\n1e-9 word\n", "is no number"),
    ("time v(vout)\n0 0.3\n", "expected two or more"),
    ("time v(vin)\n0 0.3\n1e-9 0.3\n", "columns"),
    ("time v(vout)\n0 0.3\n0 0.3\n", "do not rise"),
])
def test_bad_transient_tables_fail(tmp_path, text, message):
    (tmp_path / "tran.txt").write_text(text)
    with pytest.raises(BenchError, match=message):
        snr.read_transient(str(tmp_path / "tran.txt"))


def test_missing_transient_table_fails(tmp_path):
    with pytest.raises(BenchError, match="wrote no table"):
        snr.read_transient(str(tmp_path / "tran.txt"))


# ----------------------------------------------------------------------------
# Impedance
# ----------------------------------------------------------------------------

def impedance_table(path, frequency, resistance=1e6, capacitance=10e-12):
    impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    rows = [f"{hertz:.10e} {value.real:.10e} {value.imag:.10e}" for hertz, value in zip(frequency, impedance)]
    path.write_text("frequency zout_re zout_im\n" + "\n".join(rows) + "\n")
    return str(path)


def test_capacitance_from_the_admittance(tmp_path):
    frequency = np.logspace(0, 8, 161)
    impedance = snr.read_impedance(impedance_table(tmp_path / "zout.txt", frequency), frequency)
    assert snr.output_capacitance(frequency, impedance, 1e6) == pytest.approx(10e-12, rel=1e-6)


def test_capacitance_takes_the_nearest_point_from_either_side():
    frequency = np.array([1e5, 1e6, 1e7])
    impedance = 1 / (2j * math.pi * frequency * np.array([1e-12, 2e-12, 3e-12]))
    assert snr.output_capacitance(frequency, impedance, 1.2e6) == pytest.approx(2e-12)
    assert snr.output_capacitance(frequency, impedance, 0.8e6) == pytest.approx(2e-12)
    assert snr.output_capacitance(frequency, impedance, 5e6) == pytest.approx(3e-12)
    with pytest.raises(BenchError, match="must be above zero"):
        snr.output_capacitance(frequency, np.conj(impedance), 1e6)


def test_impedance_on_other_frequencies_fails(tmp_path):
    frequency = np.logspace(0, 8, 161)
    path = impedance_table(tmp_path / "zout.txt", frequency * 1.001)
    with pytest.raises(BenchError, match="differ"):
        snr.read_impedance(path, frequency)
    with pytest.raises(BenchError, match="rows"):
        snr.read_impedance(impedance_table(tmp_path / "zout.txt", frequency[:-1]), frequency)


# ----------------------------------------------------------------------------
# Figures on flat spectra
# ----------------------------------------------------------------------------

def flat_spectra(densities, flicker=0.0):
    """Parts as white currents into VOUT and the same at VIN, with no gain between."""
    frequency = np.array([1e-1, 1e9])
    ones = np.ones(2)
    parts = [part for group in noise.GROUPS for part in noise.PARTS[group]]
    current = {part: densities.get(part, 0.0) * ones for part in parts}
    return snr.Spectra(frequency=frequency, current=current,
                            flicker={part: (flicker if part == "p0" else 0.0) * ones for part in parts},
                            at_vin=current, input_density=sum(current.values()))


def rc_rate(spectra, symbol, gain=1.0):
    """The sensor's step as a current into the RC itself, so that the window meets the bound's shape."""
    shape = noise.rc_window(1e6, 10e-12, snr.window_length(symbol))
    return snr.rate(spectra, -gain * frontend.SENSOR_STEP_A * shape.final, shape, symbol, KELVIN, 10e-12)


@pytest.mark.parametrize("bias, met", [(0.0799, True), (0.0801, False)])
def test_bias_share_just_either_side_of_its_row(bias, met):
    # Densities far above kT/C's, so that the bias part's share is its density's
    found = flat_spectra({"rb": 0.92e-22, "dac": bias * 1e-22})
    primary, stretch = rc_rate(found, SYMBOL), rc_rate(found, 1e-6)
    figures = dict(snr.figures(found, primary, stretch, 10e-12, 58))
    ktc = figures["ktc_share_pct"]
    assert figures["bias_share_pct"] == pytest.approx(bias / (0.92 + bias) * (100 - ktc), rel=1e-3)
    assert (figures["bias_share_pct"] <= 8.0) == met
    groups = sum(figures[f"{group}_share_pct"] for group in noise.GROUPS)
    assert groups + ktc == pytest.approx(100.0)
    assert sum(figures[f"decade_{snr.edge_name(low)}_pct"] for low in snr.DECADES_HZ) == pytest.approx(
        100.0, abs=0.5)


def test_figures_hold_the_window_under_the_matched_filter():
    found = flat_spectra({"rb": 1e-26, "p0": 0.3e-26})
    primary, stretch = rc_rate(found, SYMBOL), rc_rate(found, 1e-6)
    figures = dict(snr.figures(found, primary, stretch, 10e-12, 58))
    assert figures["snr_mf_db"] == pytest.approx(10 * math.log10(300e-12 ** 2 * SYMBOL / 2.6e-26), abs=0.05)
    assert figures["ideal_db"] == pytest.approx(figures["snr_mf_db"], abs=0.05)
    assert figures["rb_limit_db"] == pytest.approx(10 * math.log10(300e-12 ** 2 * SYMBOL / 2e-26))
    assert figures["vin_density_10k"] == pytest.approx(1.0) and figures["second_density_100k"] == pytest.approx(0.3)

    # a step larger than the RC can give from this current reads above the bound, which is an error
    loud = rc_rate(found, SYMBOL, gain=1.5)
    with pytest.raises(BenchError, match="exceeds the matched-filter bound"):
        snr.figures(found, loud, stretch, 10e-12, 58)


def test_flicker_share_is_the_flicker_part_of_the_window():
    found = flat_spectra({"rb": 1e-26, "p0": 0.5e-26}, flicker=0.25e-26)
    primary, stretch = rc_rate(found, SYMBOL), rc_rate(found, 1e-6)
    figures = dict(snr.figures(found, primary, stretch, 10e-12, 58))
    assert figures["flicker_share_pct"] == pytest.approx(0.25 / 1.5 * (100 - figures["ktc_share_pct"]), rel=1e-3)
    assert figures["p0_share_pct"] == pytest.approx(0.5 / 1.5 * (100 - figures["ktc_share_pct"]), rel=1e-3)


def test_edge_names():
    assert [snr.edge_name(hertz) for hertz in (1.0, 100.0, 1e3, 1e7)] == ["1hz", "100hz", "1khz", "10mhz"]
    with pytest.raises(BenchError):
        snr.edge_name(0.5)


# ----------------------------------------------------------------------------
# Hand values on the schematic tile at tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    """The calibration and the noise run of the bench on the schematic tile at tt."""
    folder = tmp_path_factory.mktemp("snr_noise")
    header, netlist = corner_files(folder, schematic(PARAMS))
    found = frontend.settings(dict(environment(folder, header, netlist), SIGNOFF_TEMP="27"))
    ports = benches.subckt_ports(found.netlist, tile.CELL)
    devices = tile.read_tile_devices(found.netlist)
    calibration = tile.calibrate(found, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, "hand")
    deck = snr.noise_deck(NAME, found, ports, calibration, PARAMS.dac.reference_na, 0.45)
    benches.run(deck, str(folder), "noise", outputs=("zout.txt", "noise.raw"))
    plot = noise.read_raw(os.path.join(folder, "noise.raw"))
    groups = noise.tile_groups(schematic(PARAMS), tile.CELL, devices)
    return SimpleNamespace(point=calibration.point, plot=plot, terms=noise.terms(plot), groups=groups)


def at_vin(run, density, hertz):
    transimpedance = run.terms.total / run.terms.input_total
    return float(noise.interpolate(run.terms.frequency, density / transimpedance, [hertz])[0])


def test_rb_segments_give_4kt_over_rb_at_vin(noise_run):
    # Rb's noise current reaches VIN through the divider of Rb and Qd's 1/gm at VB
    point = noise_run.point
    rb = (point.vb - point.vin) / (point.q0_ib + frontend.SENSOR_BIAS_A)
    diode = THERMAL / CHARGE / point.qd_ic
    hand = 4 * THERMAL / rb * (rb / (rb + diode)) ** 2
    sums, _ = noise.part_densities(noise_run.terms, noise_run.groups.prefixes())
    assert at_vin(noise_run, sums["rb"], 10e3) == pytest.approx(hand, rel=0.05)
    assert 0.9e6 < rb < 1.1e6


def test_q0_collector_shot_noise_at_vin(noise_run):
    point = noise_run.point
    rb = (point.vb - point.vin) / (point.q0_ib + frontend.SENSOR_BIAS_A)
    diode = THERMAL / CHARGE / point.qd_ic
    rin = frontend.parallel_ohm(frontend.SENSOR_OHM, rb + diode, point.q0_rpi)
    hand = 2 * CHARGE * point.q0_ic / (point.q0_gm * rin) ** 2
    collector = sum(noise_run.plot.vector(f"onoise_q.xdut.{'.'.join(device.path)}.qnpn13g2_ic") ** 2
                    for device in noise_run.groups.q0)
    assert at_vin(noise_run, collector, 10e3) == pytest.approx(hand, rel=0.05)


def test_groups_cover_the_tile(noise_run):
    sums, _ = noise.part_densities(noise_run.terms, noise_run.groups.prefixes())
    grouped = noise.grouped(sums)
    share = {group: float(noise.interpolate(noise_run.terms.frequency, value / noise_run.terms.total, [10e3])[0])
             for group, value in grouped.items()}
    assert share["vin"] > 0.4 and share["second"] > 0.05 and share["bias"] > 0.01
    assert share["other"] < 1e-3


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(sampling, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 0, output.err
    figures = printed(output.out)
    assert figures["snr_window_1hz_db"] < figures["snr_window_db"] < figures["snr_mf_db"]
    assert figures["step_mv"] < 0 and figures["half_step_uv"] == pytest.approx(-figures["step_mv"] * 500, rel=1e-5)
    assert figures["c_out_pf"] == pytest.approx(10.0, rel=0.1)
    assert sum(figures[f"{group}_share_pct"] for group in noise.GROUPS) + figures["ktc_share_pct"] == \
        pytest.approx(100.0)
    assert figures["snr_window_1m_db"] < figures["snr_mf_1m_db"]


def test_bench_without_a_symbol_rate_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_SYMBOL_RATE", raising=False)
    code, output = whole_run(sampling, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 1 and output.out == ""
    assert "SIGNOFF_SYMBOL_RATE is not set" in output.err


def test_bench_without_the_tile_fails(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(sampling, tmp_path, monkeypatch, capsys, ".subckt other A B\n.ends\n", RATE)
    assert code == 1 and output.out == ""
    assert "no .subckt readout_tile" in output.err
