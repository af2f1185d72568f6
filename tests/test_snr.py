# ============================================================================
# test_snr.py: snr bench, its decks, timing and hand checks
# ============================================================================

import contextlib
import io
import math
import os
from types import SimpleNamespace

import numpy as np
import pytest

from benchtools import MODELS, bench, corner_files, environment, printed, whole_run, whole_run_with
from benchtools import calibrated as calibration_stub, deck_settings as settings
from goose_bias.analysis import bench as benches
from goose_bias.analysis import calibration, frontend, histogram, injection, noise, snr, sources, tile
from goose_bias.analysis.bench import BenchError
from goose_bias.blocks.readout_tile import PORTS, schematic
from params.readout_tile import PARAMS

RATE    = {"SIGNOFF_SYMBOL_RATE": "100000.0"}
SYMBOL  = 10e-6
OFFSET  = 0.3e-6
LAG     = 50e-9
KELVIN  = 300.15
CHARGE  = frontend.ELECTRON_C
THERMAL = 1.380649e-23 * KELVIN

# symbols of the whole bench's run, against the signoff row's 1000
RECORD  = 80

sampling = bench("snr")
NAME = "snr"


@pytest.fixture(autouse=True)
def calibration_folder(tmp_path, monkeypatch):
    """A cache of each test's own, so that the runs and decks it checks are its own."""
    monkeypatch.setattr(calibration, "FOLDER", str(tmp_path / "calibration"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_timing_of_a_symbol():
    assert tile.reset_end(3, SYMBOL) == pytest.approx(30.225e-6)
    assert tile.sample_time(3, SYMBOL) == pytest.approx(39.94e-6)
    assert snr.window_length(SYMBOL) == pytest.approx(9.715e-6)
    assert snr.window_length(1e-6) == pytest.approx(0.715e-6)
    assert snr.lower_edge(SYMBOL) == pytest.approx(100.0)
    assert snr.lower_edge(SYMBOL, RECORD) == pytest.approx(1250.0)


def test_timing_with_an_offset():
    assert tile.reset_end(3, SYMBOL, OFFSET) == pytest.approx(30.525e-6)
    assert tile.sample_time(3, SYMBOL, OFFSET) == pytest.approx(40.24e-6)
    assert tile.reset_source(1.2, SYMBOL, OFFSET) == "VRESET rst 0 PULSE(1.2 0 5e-07 5e-08 5e-08 9.7e-06 1e-05)"


def test_state_steps_with_an_offset_and_a_lag():
    assert tile.state_source((0, 1, 1, 0), SYMBOL, OFFSET, LAG) == \
        "VSTATE state 0 PWL(0 0 1.035e-05 0 1.04e-05 1 2.035e-05 1 2.04e-05 1 3.035e-05 1 3.04e-05 0)"


@pytest.mark.parametrize("lag, holds", [(0.0, True), (150e-9, True), (-1e-12, False), (150.1e-9, False)])
def test_state_lag_either_side_of_reset(lag, holds):
    if holds:
        assert tile.state_source((0, 1), SYMBOL, OFFSET, lag).startswith("VSTATE state 0 PWL(0 0 ")
    else:
        with pytest.raises(BenchError, match="does not end inside reset"):
            tile.state_source((0, 1), SYMBOL, OFFSET, lag)


def test_timing_hands_its_offset_and_lag_to_the_tile():
    timing = snr.Timing(SYMBOL, OFFSET, LAG)
    assert timing.reset(1.2) == tile.reset_source(1.2, SYMBOL, OFFSET)
    assert timing.state((0, 1, 0)) == tile.state_source((0, 1, 0), SYMBOL, OFFSET, LAG)
    assert timing.reset_end(4) == tile.reset_end(4, SYMBOL, OFFSET)
    assert timing.sample_time(4) == tile.sample_time(4, SYMBOL, OFFSET)
    assert snr.Timing(SYMBOL).state((0, 1)) == tile.state_source((0, 1), SYMBOL)


def test_kept_symbols_see_each_previous_state_alike():
    states = snr.STATES
    previous = {state: sorted(states[index - 1] for index in snr.KEPT if states[index] == state)
                for state in (0, 1)}
    assert previous[0] == previous[1] and len(previous[0]) == 3
    assert states[snr.BASE] == states[snr.PROBED] == 0
    assert states[snr.BASE - 2:snr.BASE] == states[snr.PROBED - 2:snr.PROBED]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_noise_deck(tmp_path):
    lines = snr.noise_deck(NAME, settings(tmp_path), PORTS, calibration_stub(), 320.0, 0.45).splitlines()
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


@pytest.mark.parametrize("offset, lag", [(0.0, 0.0), (OFFSET, LAG)])
def test_step_deck_probes_the_last_symbol_after_reset(tmp_path, offset, lag):
    timing = snr.Timing(SYMBOL, offset, lag)
    lines = snr.step_deck(NAME, settings(tmp_path), PORTS, calibration_stub(), 320.0, timing).splitlines()
    probe = next(line for line in lines if line.startswith("IPROBE"))
    start = tile.reset_end(snr.PROBED, SYMBOL, offset)
    assert probe == f"IPROBE 0 vout PWL(0 0 {start:.10g} 0 {start + 1e-9:.10g} 5e-09)"
    assert f"tran 2e-08 {offset + len(snr.STATES) * SYMBOL:.10g} 0 2e-08" in lines
    assert next(line for line in lines if line.startswith("VRESET")) == tile.reset_source(1.2, SYMBOL, offset)
    assert next(line for line in lines if line.startswith("VSTATE")) == timing.state(snr.STATES)


# ----------------------------------------------------------------------------
# Transient on a synthetic integrator
# ----------------------------------------------------------------------------

def integrator(timing, currents, resistance=1e6, capacitance=10e-12, probe=True):
    """VOUT of a reset R || C integrator, each symbol fed its state's current and the last the probe too."""
    tau = resistance * capacitance
    times = np.arange(0.0, timing.offset_s + len(snr.STATES) * timing.symbol_s, 5e-9)
    values = np.full(times.size, 0.3)
    for index, state in enumerate(snr.STATES):
        start = timing.reset_end(index)
        inside = (times >= start) & (times < timing.offset_s + (index + 1) * timing.symbol_s - tile.EDGE_S)
        current = currents[state] + (snr.PROBE_A if probe and index == snr.PROBED else 0.0)
        values[inside] += current * resistance * (1 - np.exp(-(times[inside] - start) / tau))
    return times, values


@pytest.mark.parametrize("offset", [0.0, OFFSET])
def test_transient_gives_the_step_and_the_response(offset):
    resistance, capacitance = 1e6, 10e-12
    timing = snr.Timing(SYMBOL, offset, LAG)
    times, values = integrator(timing, {0: 500e-9, 1: 499.7e-9})
    found = snr.transient_figures(times, values, timing)
    step, shape = found.step, found.shape
    length = snr.window_length(SYMBOL)
    rise = resistance * (1 - math.exp(-length / (resistance * capacitance)))
    assert step == pytest.approx(-300e-12 * rise, rel=1e-3)
    assert found.level == pytest.approx(0.3 + 499.85e-9 * rise, rel=1e-4)
    assert shape.length_s == pytest.approx(length)
    assert shape.final == pytest.approx(rise, rel=1e-3)
    assert shape.slope("start") == pytest.approx(1 / capacitance, rel=0.01)


def test_transient_without_the_probe_fails():
    times, values = integrator(snr.Timing(SYMBOL), {0: 500e-9, 1: 499.7e-9}, probe=False)
    with pytest.raises(BenchError, match="does not raise it"):
        snr.transient_figures(times, values, snr.Timing(SYMBOL))


def test_transient_cut_short_fails():
    times, values = integrator(snr.Timing(SYMBOL), {0: 500e-9, 1: 499.7e-9})
    keep = times < 100e-6
    with pytest.raises(BenchError, match="no VOUT at"):
        snr.transient_figures(times[keep], values[keep], snr.Timing(SYMBOL))


def test_a_time_written_twice_with_one_value_is_dropped(tmp_path):
    (tmp_path / "tran.txt").write_text("time v(vout)\n0 0.3\n1e-9 0.31\n1e-9 0.3100009\n2e-9 0.32\n")
    times, values = snr.read_transient(str(tmp_path / "tran.txt"))
    assert list(times) == [0.0, 1e-9, 2e-9] and list(values) == [0.3, 0.31, 0.32]


@pytest.mark.parametrize("text, message", [
    ("time v(vout)\n0 0.3\n1e-9 nan\n", "is nan"),
    ("time v(vout)\n0 0.3\n1e-9 word\n", "is no number"),
    ("time v(vout)\n0 0.3\n", "expected two or more"),
    ("time v(vin)\n0 0.3\n1e-9 0.3\n", "columns"),
    ("time v(vout)\n0 0.3\n2e-9 0.3\n1e-9 0.3\n", "do not rise"),
    ("time v(vout)\n0 0.3\n1e-9 0.31\n1e-9 0.310002\n2e-9 0.32\n", "holds two values"),
])
def test_bad_transient_tables_fail(tmp_path, text, message):
    (tmp_path / "tran.txt").write_text(text)
    with pytest.raises(BenchError, match=message):
        snr.read_transient(str(tmp_path / "tran.txt"))


def test_missing_transient_table_fails(tmp_path):
    with pytest.raises(BenchError, match="wrote no table"):
        snr.read_transient(str(tmp_path / "tran.txt"))


# ----------------------------------------------------------------------------
# Impedance and spectra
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


def test_spectra_by_hand():
    # |H|^2 = 4e12 V^2/A^2 from VIN and |Z|^2 = 1e12 ohm^2 at VOUT, so a
    # current into VIN counts four times one into VOUT
    frequency = np.array([1e3, 1e4, 1e5])
    devices = {"r.xdut.xa.r1": np.full(3, 4e-14), "q.xdut.xb.q1": np.full(3, 2e-14)}
    flicker = {"q.xdut.xb.q1": np.array([1e-14, 1e-15, 1e-16])}
    total = np.full(3, 6e-14)
    terms = noise.Terms(frequency, total, total / 4e12, devices, flicker)
    found = snr.spectra(terms, {"rb": ("xdut.xa.",), "q0": ("xdut.xb.",)}, np.full(3, 1e6 + 0j))
    assert found.current["rb"] == pytest.approx([4e-26] * 3) and found.at_vin["rb"] == pytest.approx([1e-26] * 3)
    assert found.flicker["q0"] == pytest.approx([1e-26, 1e-27, 1e-28])
    assert found.flicker_at_vin["q0"] == pytest.approx([0.25e-26, 0.25e-27, 0.25e-28])
    assert found.flicker_at_vin["rb"] == pytest.approx([0.0] * 3)
    assert found.vin_to_vout == pytest.approx([4.0] * 3)
    assert found.current[noise.UNASSIGNED] == pytest.approx([0.0] * 3)


# ----------------------------------------------------------------------------
# Figures on flat spectra
# ----------------------------------------------------------------------------

def flat_spectra(densities, flicker=0.0):
    """Parts as white currents into VOUT and the same at VIN, with no gain between."""
    frequency = np.array([1e-1, 1e9])
    ones = np.ones(2)
    current = {part: densities.get(part, 0.0) * ones for part in snr.PARTS}
    flickers = {part: (flicker if part == "p0" else 0.0) * ones for part in snr.PARTS}
    return snr.Spectra(frequency=frequency, current=current, flicker=flickers, at_vin=current,
                       flicker_at_vin=dict(flickers), input_density=sum(current.values()), vin_to_vout=ones)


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
    assert groups + ktc + figures["unassigned_share_pct"] == pytest.approx(100.0)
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
    assert figures["snr_window_1m_db"] < figures["snr_mf_1m_db"]

    # a step larger than the RC can give from this current reads above the bound, which is an error
    loud = rc_rate(found, SYMBOL, gain=1.5)
    with pytest.raises(BenchError, match="exceeds the matched-filter bound"):
        snr.figures(found, loud, stretch, 10e-12, 58)


def test_window_figures_are_over_the_record_band():
    found = flat_spectra({"rb": 1e-26, "p0": 0.3e-26, "unassigned": 0.01e-26})
    primary = rc_rate(found, SYMBOL)
    edge = snr.lower_edge(SYMBOL, RECORD)
    figures = dict(snr.window_figures(found, primary, 10e-12, 58, edge))
    assert figures["edge_hz"] == pytest.approx(1250.0)
    assert figures["window_sigma_uv"] == pytest.approx(math.sqrt(primary.total(edge)) * 1e6)
    assert figures["window_sigma_1hz_uv"] == pytest.approx(math.sqrt(primary.total(1.0)) * 1e6)
    assert figures["snr_window_db"] == pytest.approx(noise.snr_db(primary.half_step, primary.total(edge)))
    assert figures["snr_window_db"] > figures["snr_window_1khz_db"] > figures["snr_window_100hz_db"]
    assert figures["unassigned_share_pct"] == pytest.approx(0.01 / 1.31 * (100 - figures["ktc_share_pct"]),
                                                            rel=1e-3)
    assert not {"sigma_uv", "step_1m_mv", "snr_window_1m_db", "bias_share_1m_pct"} & set(figures)

    # the sizing's figures are those over the full record
    sizing = dict(snr.figures(found, primary, rc_rate(found, 1e-6), 10e-12, 58))
    assert sizing["snr_window_db"] == pytest.approx(figures["snr_window_100hz_db"])


def test_rate_windows_a_density_as_its_running_integrals():
    found = flat_spectra({"rb": 1e-26, "p0": 0.3e-26})
    primary = rc_rate(found, SYMBOL)
    for name in ("rb", "p0"):
        density = noise.interpolate(found.frequency, found.current[name], primary.grid)
        assert primary.windowed(density, 1250.0) == pytest.approx(primary.variance(name, 1250.0), rel=1e-12)
    assert primary.total(1250.0) == pytest.approx(sum(primary.variance(part, 1250.0) for part in snr.PARTS)
                                                  + primary.ktc, rel=1e-12)


def test_flicker_share_is_the_flicker_part_of_the_window():
    found = flat_spectra({"rb": 1e-26, "p0": 0.5e-26}, flicker=0.25e-26)
    primary, stretch = rc_rate(found, SYMBOL), rc_rate(found, 1e-6)
    figures = dict(snr.figures(found, primary, stretch, 10e-12, 58))
    assert figures["flicker_share_pct"] == pytest.approx(0.25 / 1.5 * (100 - figures["ktc_share_pct"]), rel=1e-3)
    assert figures["p0_share_pct"] == pytest.approx(0.5 / 1.5 * (100 - figures["ktc_share_pct"]), rel=1e-3)
    edge = snr.lower_edge(SYMBOL)
    assert primary.variance("flicker_second", edge) == pytest.approx(primary.variance("flicker", edge))
    assert primary.variance("flicker_vin", edge) == 0.0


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
    calibrated = tile.calibrate(found, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, "hand",
                                str(folder / "calibration"))
    deck = snr.noise_deck(NAME, found, ports, calibrated, PARAMS.dac.reference_na, 0.45)
    benches.run(deck, str(folder), "noise", outputs=("zout.txt", "noise.raw"))
    plot = noise.read_raw(os.path.join(folder, "noise.raw"))
    groups = noise.tile_groups(schematic(PARAMS), tile.CELL, devices)
    return SimpleNamespace(point=calibrated.point, plot=plot, terms=noise.terms(plot), groups=groups)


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
    shares = {name: float(noise.interpolate(noise_run.terms.frequency, value / noise_run.terms.total, [10e3])[0])
              for name, value in dict(noise.grouped(sums), unassigned=sums[noise.UNASSIGNED]).items()}
    assert shares["vin"] > 0.4 and shares["second"] > 0.05 and shares["bias"] > 0.01
    assert shares["reset"] < 1e-3 and shares["unassigned"] < 1e-3
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Whole bench on the schematic tile
# ----------------------------------------------------------------------------

NAMES = {"snr_db", "snr_se_db", "ber", "symbols", "count_0", "count_1", "mu0_mv", "mu1_mv", "sigma_uv",
         "histogram_snr_db", "hold_loss_db", "shape_db", "missing_pct", "window_apart_db", "mf_excess_db",
         "trrandom_step_ns", "tau_us", "clearance_pct", "unassigned_pct", "sources", "vout_leak_mv",
         "vout_held_mv", "code", "step_mv", "window_us", "edge_hz", "window_sigma_uv", "snr_window_db",
         "snr_mf_db", "mf_margin_db", "bias_share_pct", "reset_share_pct", "unassigned_share_pct",
         "ktc_share_pct", "flicker_share_pct"}


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """One run of the bench as signoff runs it, over RECORD symbols."""
    folder = tmp_path_factory.mktemp("snr")
    header, netlist = corner_files(folder, schematic(PARAMS))
    output, errors = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as patch:
        for key, value in dict(environment(folder, header, netlist), **RATE).items():
            patch.setenv(key, value)
        patch.setattr(snr, "RECORD_SYMBOLS", RECORD)
        patch.setattr(calibration, "FOLDER", str(folder / "calibration"))
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = sampling.main()
    return SimpleNamespace(code=code, figures=printed(output.getvalue()) if code == 0 else {},
                           error=errors.getvalue(), folder=folder)


def test_bench_prints_every_figure(bench_run):
    assert bench_run.code == 0, bench_run.error
    figures = bench_run.figures
    assert NAMES <= set(figures)
    for group in injection.NODES:
        assert {f"{group}_flicker_share_pct", f"{group}_flicker_injected", f"{group}_sizing_error_pct",
                f"{group}_fit_error_pct"} <= set(figures)
    assert not {"step_1m_mv", "snr_window_1m_db", "other_share_pct"} & set(figures)


def test_bench_counts_its_record(bench_run):
    figures = bench_run.figures
    assert figures["symbols"] == RECORD
    assert figures["count_0"] + figures["count_1"] == RECORD
    states = histogram.sequence(injection.LEAD_SYMBOLS + RECORD, injection.SEQUENCE_SEED)
    assert figures["count_1"] == sum(states[injection.LEAD_SYMBOLS:])
    assert figures["edge_hz"] == pytest.approx(1 / (RECORD * SYMBOL))


def test_bench_keeps_its_own_rules(bench_run):
    figures = bench_run.figures
    limit_ns = sources.HOLD_RULE * min(figures["tau_us"], figures["window_us"]) * 1e3
    assert figures["trrandom_step_ns"] <= limit_ns * (1 + 1e-5)
    assert SYMBOL * 1e9 / figures["trrandom_step_ns"] == pytest.approx(23, abs=1e-4)
    assert figures["clearance_pct"] >= 5.0
    assert figures["unassigned_pct"] <= 1.0
    for group in injection.NODES:
        assert abs(figures[f"{group}_sizing_error_pct"]) <= 1.0
        assert figures[f"{group}_flicker_injected"] == (figures[f"{group}_flicker_share_pct"] >= 1.0)
    assert 0 < figures["hold_loss_db"] < 0.1
    assert 0 < figures["missing_pct"] < 10


def test_bench_figures_agree_with_each_other(bench_run):
    figures = bench_run.figures
    se = figures["snr_se_db"]
    assert abs(figures["window_apart_db"]) <= 3 * se + 0.3
    assert figures["window_apart_db"] == pytest.approx(figures["snr_db"] - figures["snr_window_db"], abs=1e-4)
    assert figures["mf_excess_db"] == pytest.approx(figures["snr_db"] - figures["snr_mf_db"], abs=1e-4)
    assert figures["mf_excess_db"] <= 3 * se

    # the means print to a microvolt, about 0.005 dB of a 1.8 mV step
    distance = (figures["mu1_mv"] - figures["mu0_mv"]) * 1e3 / figures["sigma_uv"]
    assert figures["histogram_snr_db"] == pytest.approx(10 * math.log10(distance ** 2 / 4), abs=0.01)
    assert se == pytest.approx(histogram.standard_error_db(int(figures["count_0"]), int(figures["count_1"]),
                                                           distance), rel=1e-3)
    assert figures["ber"] == pytest.approx(histogram.ber(10 ** (figures["snr_db"] / 10)), rel=1e-3)
    assert figures["step_mv"] == pytest.approx(figures["mu1_mv"] - figures["mu0_mv"], rel=0.2)
    assert figures["c_out_pf"] == pytest.approx(10.0, rel=0.1)
    groups = sum(figures[f"{group}_share_pct"] for group in noise.GROUPS)
    assert groups + figures["ktc_share_pct"] + figures["unassigned_share_pct"] == pytest.approx(100.0, abs=1e-3)


def test_bench_runs_on_the_merged_netlist(bench_run):
    deck = (bench_run.folder / "noise_tran" / "noise_tran.cir").read_text()
    assert f".include {bench_run.folder / 'cells_merged.spice'}" in deck.splitlines()
    assert deck.splitlines()[1:3] == [f".include {bench_run.folder / 'header.spice'}",
                                      f".option seed={injection.NOISE_SEED}"]
    assert deck.count("TRRANDOM(2 ") == bench_run.figures["sources"]


def test_bench_without_a_symbol_rate_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_SYMBOL_RATE", raising=False)
    code, output = whole_run(sampling, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 1 and output.out == ""
    assert "SIGNOFF_SYMBOL_RATE is not set" in output.err


def test_bench_without_the_tile_fails(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(sampling, tmp_path, monkeypatch, capsys, ".subckt other A B\n.ends\n", RATE)
    assert code == 1 and output.out == ""
    assert "no .subckt readout_tile" in output.err


# ----------------------------------------------------------------------------
# Runs on the tile
# ----------------------------------------------------------------------------

def header_file(path, section):
    path.write_text(f"* tt\n.lib {MODELS}/cornerMOSlv.lib {section}\n.lib {MODELS}/cornerRES.lib res_typ\n"
                    ".temp 27\n")
    return str(path)


def test_mismatch_run_reads_the_header(tmp_path):
    assert tile.mismatch_run(header_file(tmp_path / "sample.spice", "mos_tt_mismatch"))
    assert not tile.mismatch_run(header_file(tmp_path / "plain.spice", "mos_tt"))
    (tmp_path / "comment.spice").write_text("* mos_tt_mismatch\n\n.lib models.lib mos_tt\n")
    assert not tile.mismatch_run(str(tmp_path / "comment.spice"))


def test_mismatch_run_without_a_header_fails(tmp_path):
    with pytest.raises(BenchError, match="no corner header"):
        tile.mismatch_run(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("section, merged", [("mos_tt", True), ("mos_tt_mismatch", False)])
def test_run_bench_hands_measure_its_netlist(tmp_path, monkeypatch, capsys, section, merged):
    header, netlist = corner_files(tmp_path, schematic(PARAMS))
    header_file(header, section)
    for key, value in environment(tmp_path, header, netlist).items():
        monkeypatch.setenv(key, value)
    seen = []

    def measure(found, ports, devices):
        seen.append(found.netlist)
        return [("netlists", len(seen))]

    assert tile.run_bench("fake", measure) == 0
    assert capsys.readouterr().out == "netlists = 1\n"
    assert seen == [str(tmp_path / "cells_merged.spice") if merged else str(netlist)]
    assert os.path.isfile(tmp_path / "cells_merged.spice") == merged
