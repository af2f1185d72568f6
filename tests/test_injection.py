# ============================================================================
# test_injection.py: noise sources on the tile and their checks
# ============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from benchtools import calibrated as calibration, deck_settings as settings
from goose_bias.analysis import bench, frontend, histogram, injection, noise, snr, sources, tile
from goose_bias.analysis.bench import BenchError
from goose_bias.blocks.readout_tile import PORTS

SYMBOL   = 10e-6
STEP     = SYMBOL / 23
FAST     = 1e-6
KELVIN   = 300.15
EDGE_HZ  = 100.0

# a short record of symbols for the sources' own runs, seeded as the
# bench's transient is
RECORD   = 12
SEED     = injection.NOISE_SEED
LOAD_OHM = 1e6
LOAD_F   = 10e-12


def least_distance(offset, corners, step):
    """The least distance of a corner from a step, as a share of the step."""
    phases = [((offset + corner) / step) % 1.0 for corner in corners]
    return min(min(phase, 1.0 - phase) for phase in phases)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_corners_of_a_symbol():
    assert injection.corners(SYMBOL, 50e-9) == pytest.approx((0.0, 200e-9, 250e-9, 9.95e-6, 50e-9, 100e-9))


@pytest.mark.parametrize("symbol, count", [(SYMBOL, 23), (FAST, 31)])
def test_phase_offset_of_both_rates(symbol, count):
    step = symbol / count
    offset, clearance = injection.phase_offset(step, symbol)
    assert 0.0 <= offset < step
    assert clearance >= injection.BREAK_CLEARANCE
    corners = injection.corners(symbol, injection.STATE_LAG_S)
    assert least_distance(offset, corners, step) == pytest.approx(clearance, abs=1e-6)

    # every later symbol's corners lie at the same phase
    later = [corner + index * symbol for index in (1, 7, 1000) for corner in corners]
    assert least_distance(offset, later, step) == pytest.approx(clearance, abs=1e-6)


def test_the_bench_timing_starts_its_sources_at_the_offset():
    offset, _ = injection.phase_offset(STEP, SYMBOL)
    timing = snr.Timing(SYMBOL, offset, injection.STATE_LAG_S)
    delay, rise, fall, width = (float(word) for word in timing.reset(1.2).split("PULSE(")[1].split()[2:6])
    corners = list(np.cumsum([delay, rise, width, fall]))
    corners += [float(word) for word in timing.state((0, 1, 0)).split("PWL(")[1].rstrip(")").split()[2::2]]
    assert least_distance(0.0, corners, STEP) >= injection.BREAK_CLEARANCE


def test_a_symbol_of_no_whole_step_count_fails():
    with pytest.raises(BenchError, match="not a whole count"):
        injection.phase_offset(SYMBOL / 23.5, SYMBOL)


@pytest.mark.parametrize("phases, offset", [
    ((0.0, 0.4, 0.7), 0.8),
    ((0.0, 0.3, 0.6), 0.2),
    ((0.0, 0.3, 0.4), 0.3),
])
def test_phase_offset_takes_the_widest_gap_wherever_it_lies(monkeypatch, phases, offset):
    monkeypatch.setattr(injection, "corners", lambda symbol_s, lag_s: [phase * 1e-6 for phase in phases])
    found, clearance = injection.phase_offset(1e-6, 10e-6)
    assert found == pytest.approx(offset * 1e-6)
    assert least_distance(found, [phase * 1e-6 for phase in phases], 1e-6) == pytest.approx(clearance)


@pytest.mark.parametrize("widest, holds", [(0.1002, True), (0.0998, False)])
def test_corners_that_crowd_every_phase_fail(monkeypatch, widest, holds):
    # The six corners of a symbol always leave a twelfth of a step, so
    # more corners are put in to crowd the phases
    phases = [0.0] + list(np.arange(widest, 0.999, 0.09))
    monkeypatch.setattr(injection, "corners", lambda symbol_s, lag_s: [phase * 1e-6 for phase in phases])
    if holds:
        assert injection.phase_offset(1e-6, 10e-6)[1] == pytest.approx(widest / 2)
    else:
        with pytest.raises(BenchError, match="no phase with 5% of a step clear"):
            injection.phase_offset(1e-6, 10e-6)


# ----------------------------------------------------------------------------
# Flat spectra
# ----------------------------------------------------------------------------

def flat_spectra(densities):
    """Every part as a white current into VOUT, the same at VIN, with no gain between."""
    frequency = np.array([1e-1, 1e9])
    ones = np.ones(2)
    current = {part: densities.get(part, 0.0) * ones for part in snr.PARTS}
    zeros = {part: 0.0 * ones for part in snr.PARTS}
    return snr.Spectra(frequency=frequency, current=current, flicker=zeros, at_vin=current,
                       flicker_at_vin=dict(zeros), input_density=sum(current.values()), vin_to_vout=ones)


def rc_rate(found, symbol=SYMBOL):
    shape = noise.rc_window(LOAD_OHM, LOAD_F, snr.window_length(symbol))
    return snr.rate(found, -frontend.SENSOR_STEP_A * shape.final, shape, symbol, KELVIN, LOAD_F)


DENSITIES = {"rb": 1.2e-26, "q0": 0.6e-26, "sensor": 0.1e-26, "dac": 0.05e-26, "mirror": 0.04e-26,
             "qd": 0.02e-26, "r1": 0.05e-26, "p0": 0.08e-26, "rs2": 0.04e-26, "r2": 0.02e-26,
             "reset": 1e-33, "unassigned": 1e-33}


def test_node_densities_take_each_group_at_its_node():
    found = flat_spectra(DENSITIES)
    vin, flicker = injection.node_densities(found, "vin")
    assert vin == pytest.approx([1.9e-26] * 2) and flicker == pytest.approx([0.0] * 2)
    second, _ = injection.node_densities(found, "second")
    assert second == pytest.approx([0.19e-26] * 2)


def test_plans_meet_each_group_at_a_tenth_of_the_rate():
    found = flat_spectra(DENSITIES)
    rate = rc_rate(found)
    found_plans = injection.plans(found, rate, EDGE_HZ, STEP)
    assert [(plan.group, plan.node, plan.sizing_hz) for plan in found_plans] == \
        [("vin", "vin", 10e3), ("bias", "vin", 10e3), ("second", "vout", 10e3)]
    assert [plan.model([10e3])[0] for plan in found_plans] == pytest.approx([1.9e-26, 0.11e-26, 0.19e-26], rel=1e-6)
    lines = injection.deck_lines(found_plans)
    assert all(abs(error) < 1e-8 for error in injection.check_sizing(found_plans, lines).values())


def test_a_deck_with_one_group_left_out_fails():
    found = flat_spectra(DENSITIES)
    found_plans = injection.plans(found, rc_rate(found), EDGE_HZ, STEP)
    lines = [line for line in injection.deck_lines(found_plans) if "second_" not in line]
    with pytest.raises(BenchError, match="group second: the deck injects 0 A"):
        injection.check_sizing(found_plans, lines)


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def group_rate(unassigned, whole=1.0, ktc=0.25):
    variances = {noise.UNASSIGNED: unassigned}
    return SimpleNamespace(ktc=ktc, total=lambda edge: whole + ktc, variance=lambda name, edge: variances[name])


@pytest.mark.parametrize("share, holds", [(0.0099, True), (0.01, True), (0.0101, False)])
def test_check_groups_either_side_of_its_tolerance(share, holds):
    if holds:
        assert injection.check_groups(group_rate(share), EDGE_HZ) == pytest.approx(share)
    else:
        with pytest.raises(BenchError, match="1.01% of the sampled variance"):
            injection.check_groups(group_rate(share), EDGE_HZ)


def test_check_groups_leaves_ktc_out_of_the_whole():
    # 0.0101 of the elements' variance, though under 1 % of it with kT/C
    assert 0.0101 / 1.25 < 0.01
    with pytest.raises(BenchError):
        injection.check_groups(group_rate(0.0101), EDGE_HZ)


# ----------------------------------------------------------------------------
# Variance accounting
# ----------------------------------------------------------------------------

def test_accounting_by_hand():
    # hold loss 10 log10(8 / 7.5) = 0.2803 dB, shape 10 log10(10 / 8) = 0.9691 dB,
    # missing 2 / 12 = 16.67 %, and 3 * 10 / 7.5 + 2 = 6
    books = injection.Accounting(represented=10.0, model=8.0, held=7.5, missing=2.0)
    assert books.total == 12.0
    assert books.hold_loss_db == pytest.approx(0.2803, abs=1e-4)
    assert books.shape_db == pytest.approx(0.9691, abs=1e-4)
    assert books.missing_pct == pytest.approx(16.667, abs=1e-3)
    assert books.corrected(3.0) == pytest.approx(6.0)


def test_accounting_signs_in_either_order():
    assert injection.Accounting(1.0, 1.0, 0.9, 0.0).hold_loss_db > 0
    assert injection.Accounting(1.0, 0.9, 1.0, 0.0).hold_loss_db < 0
    assert injection.Accounting(1.0, 0.9, 0.9, 0.0).shape_db > 0
    assert injection.Accounting(0.9, 1.0, 1.0, 0.0).shape_db < 0


def test_accounting_of_white_groups():
    found = flat_spectra(DENSITIES)
    rate = rc_rate(found)
    found_plans = injection.plans(found, rate, EDGE_HZ, STEP)
    books = injection.accounting(rate, found, found_plans, EDGE_HZ)
    groups = sum(rate.variance(part, EDGE_HZ) for group in ("vin", "bias", "second")
                 for part in noise.PARTS[group])
    assert books.represented == pytest.approx(groups, rel=1e-12)
    assert books.missing == pytest.approx(rate.total(EDGE_HZ) - groups, rel=1e-9)
    assert books.missing > rate.ktc
    assert abs(books.shape_db) < 0.01
    assert 0 < books.hold_loss_db < 0.1
    assert books.corrected(books.held) == pytest.approx(rate.total(EDGE_HZ), rel=1e-12)


# ----------------------------------------------------------------------------
# Transient deck and samples
# ----------------------------------------------------------------------------

def test_transient_deck(tmp_path):
    offset, _ = injection.phase_offset(STEP, SYMBOL)
    timing = snr.Timing(SYMBOL, offset, injection.STATE_LAG_S)
    states = (0, 1, 1, 0, 1)
    lines = sources.white_source("vin_white", "vin", "vin", 2e-26, STEP).lines()
    deck = injection.transient_deck("snr", settings(tmp_path), PORTS, calibration(), 320.0, timing, states, STEP,
                                    lines).splitlines()
    assert deck[0] == "* snr: readout_tile at code 58 over 5 symbols of 10 us with noise sources at tt"
    # the header's own seed, where it has one, comes first and holds
    assert deck[1:3] == [".include /h/header.spice", f".option seed={injection.NOISE_SEED}"]
    assert timing.reset(1.2) in deck and timing.state(states) in deck
    assert deck[deck.index("* noise sources, sized from .noise") + 1:][:2] == lines
    assert f"tran {STEP:.10g} {offset + 5 * SYMBOL:.10g} 0 {STEP:.10g}" in deck
    assert f"option {tile.TRAN_OPTIONS}" in deck and "wrdata noise_tran.txt v(vout)" in deck
    assert "set num_threads=1" in deck


def test_samples_skip_the_lead_symbols():
    timing = snr.Timing(SYMBOL, 0.1e-6)
    times = np.linspace(0.0, 0.1e-6 + 6 * SYMBOL, 6001)
    found = injection.samples(times, times * 2, timing, 6)
    assert found == pytest.approx([2 * timing.sample_time(index) for index in range(injection.LEAD_SYMBOLS, 6)])


def test_samples_past_the_run_fail():
    times = np.linspace(0.0, 5 * SYMBOL, 501)
    with pytest.raises(BenchError, match="no VOUT at"):
        injection.samples(times, times, snr.Timing(SYMBOL), 6)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("apart, holds", [(1.79, True), (1.81, False), (-1.79, True), (-1.81, False)])
def test_agreement_either_side_of_three_errors_and_its_slack(apart, holds):
    # 3 * 0.5 dB + 0.3 dB = 1.8 dB
    if holds:
        assert injection.check_agreement(12.0 + apart, 12.0, 0.5) == pytest.approx(apart)
    else:
        with pytest.raises(BenchError, match="beyond 3 standard errors"):
            injection.check_agreement(12.0 + apart, 12.0, 0.5)


@pytest.mark.parametrize("excess, holds", [(1.49, True), (1.51, False), (-4.0, True)])
def test_matched_filter_either_side_of_three_errors(excess, holds):
    if holds:
        assert injection.check_matched_filter(12.0 + excess, 12.0, 0.5) == pytest.approx(excess)
    else:
        with pytest.raises(BenchError, match="exceeds the matched filter's"):
            injection.check_matched_filter(12.0 + excess, 12.0, 0.5)


# ----------------------------------------------------------------------------
# Sources alone in ngspice
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 8, 161)


def source_plans():
    """Two groups: one with flicker decades into VIN, one white into VOUT."""
    white = 2e-26
    flicker = white * 1e4 / FREQUENCY
    return [sources.plan("vin", "vin", FREQUENCY, white + flicker, flicker, 0.02, STEP, EDGE_HZ, 10e3),
            sources.plan("second", "vout", FREQUENCY, np.full(FREQUENCY.size, 0.3 * white), np.zeros(FREQUENCY.size),
                         0.0, STEP, EDGE_HZ, 10e3)]


def sources_deck(found_plans, seed=SEED):
    offset, _ = injection.phase_offset(STEP, SYMBOL)
    timing = snr.Timing(SYMBOL, offset, injection.STATE_LAG_S)
    states = histogram.sequence(RECORD, injection.SEQUENCE_SEED)
    drives = [f"v({sources.NODE_PREFIX}{source.name})" for plan in found_plans for source in plan.sources]
    deck = ["* sources alone, at the bench's phase offset",
            *([f".option seed={seed}"] if seed is not None else []),
            *injection.deck_lines(found_plans),
            *(f"{kind}load_{node} {node} 0 {value:g}" for node in ("vin", "vout")
              for kind, value in (("R", LOAD_OHM), ("C", LOAD_F))),
            timing.reset(1.2), "RRESET rst 0 1meg",
            timing.state(states), "RSTATE state 0 1meg",
            ""]
    deck += bench.CONTROL
    deck += [f"option {tile.TRAN_OPTIONS}",
             f"tran {STEP:.10g} {timing.offset_s + RECORD * SYMBOL:.10g} 0 {STEP:.10g}",
             f"wrdata sources.txt {' '.join(drives)} v(vin) v(vout) v(rst) v(state)",
             ".endc", ".end", ""]
    return "\n".join(deck), drives, timing.offset_s + RECORD * SYMBOL


def held_steps(found, column, count):
    """The steps at which a held source kept the value of the step before, read at each step's middle."""
    middles = (np.arange(count) + 0.5) * STEP
    values = np.interp(middles, found[:, 0], found[:, column])
    return [int(index) + 1 for index in np.nonzero(np.diff(values) == 0)[0]]


def run_twice(folder, deck):
    texts = []
    for run in ("first", "second"):
        bench.run(deck, str(folder / run), "sources", outputs=("sources.txt",))
        texts.append((folder / run / "sources.txt").read_text())
    return texts


@pytest.fixture(scope="module")
def sources_runs(tmp_path_factory):
    found_plans = source_plans()
    deck, drives, stop = sources_deck(found_plans)
    texts = run_twice(tmp_path_factory.mktemp("sources"), deck)
    return SimpleNamespace(plans=found_plans, drives=drives, texts=texts, steps=int(round(stop / STEP)))


def table(text):
    return np.loadtxt(text.splitlines(), skiprows=1)


def test_sources_repeat_from_run_to_run(sources_runs):
    assert sources_runs.texts[0] == sources_runs.texts[1]


def test_unseeded_sources_change_from_run_to_run(tmp_path):
    # ngspice 45 behaviour: without a seed option, trrandom seeds itself
    # from the process id
    deck, _, _ = sources_deck(source_plans(), seed=None)
    first, second = run_twice(tmp_path, deck)
    assert table(first)[-1, 1] != table(second)[-1, 1]


def seeded_draws(tmp_path, seeds):
    """A trrandom value and an agauss value of a deck that sets each seed option in turn."""
    deck = ["* seed options in turn", *(f".option seed={seed}" for seed in seeds),
            ".param drawn = {agauss(0, 1, 1)}", "VDRAWN b 0 DC {drawn}", "RDRAWN b 0 1",
            f"VNOISE a 0 DC 0 TRRANDOM(2 {STEP:.10g} 0 1 0)", "RNOISE a 0 1", ""]
    deck += bench.CONTROL + [f"tran {STEP:.10g} {10 * STEP:.10g} 0 {STEP:.10g}", "wrdata seeds.txt v(a) v(b)",
                             ".endc", ".end", ""]
    folder = tmp_path / "_".join(str(seed) for seed in seeds)
    bench.run("\n".join(deck), str(folder), "seeds", outputs=("seeds.txt",))
    found = table((folder / "seeds.txt").read_text())
    return float(np.interp(5.5 * STEP, found[:, 0], found[:, 1])), float(found[-1, 2])


def test_the_first_seed_option_holds_for_the_whole_deck(tmp_path):
    # ngspice 45 behaviour: a second seed option changes neither the trrandom
    # nor the agauss draws, so the transient deck puts its own seed after the
    # header, where a mismatch sample's seed holds
    first = seeded_draws(tmp_path, (1, 5))
    assert seeded_draws(tmp_path, (1, 6)) == first
    alone = seeded_draws(tmp_path, (5,))
    assert alone[0] != first[0] and alone[1] != first[1]


def test_every_source_draws_to_the_end_of_the_record(sources_runs):
    assert len(sources_runs.drives) == 7 and sources_runs.steps >= 276
    for column, drive in enumerate(sources_runs.drives, start=1):
        assert held_steps(table(sources_runs.texts[0]), column, sources_runs.steps) == [], drive


def test_sources_draw_their_planned_spread(sources_runs):
    found = table(sources_runs.texts[0])
    middles = (np.arange(sources_runs.steps) + 0.5) * STEP
    planned = [source for plan in sources_runs.plans for source in plan.sources]
    for column, source in enumerate(planned, start=1):
        drawn = np.interp(middles, found[:, 0], found[:, column])
        assert np.std(drawn) == pytest.approx(source.sigma, rel=0.2), source.name


@pytest.mark.parametrize("kind, held", [("V", []), ("I", list(range(23, 276)))])
def test_a_trrandom_current_stops_drawing_at_a_corner(tmp_path, kind, held):
    # ngspice 45 behaviour, not the project's: a trrandom I element whose
    # 23rd step meets a PWL corner keeps that step's value to the end of the
    # run, where a V element beside the same corner draws on. The bench
    # therefore drives its sources as V elements and keeps the corners off
    # the steps.
    drive = (f"I1 0 a DC 0 TRRANDOM(2 {STEP:.10g} 0 1 0)" if kind == "I"
             else f"V1 a 0 DC 0 TRRANDOM(2 {STEP:.10g} 0 1 0)")
    corner = 23 * STEP
    deck = ["* one trrandom source beside a PWL corner on its 23rd step", drive, "R1 a 0 1",
            f"VCORNER b 0 PWL(0 0 {corner:.10g} 0 {corner + tile.EDGE_S:.10g} 1)", "RCORNER b 0 1k", ""]
    deck += bench.CONTROL
    deck += [f"option {tile.TRAN_OPTIONS}", f"tran {STEP:.10g} {276 * STEP:.10g} 0 {STEP:.10g}",
             "wrdata corner.txt v(a)", ".endc", ".end", ""]
    bench.run("\n".join(deck), str(tmp_path), "corner", outputs=("corner.txt",))
    assert held_steps(table((tmp_path / "corner.txt").read_text()), 1, 276) == held
