# ============================================================================
# test_sources.py: trrandom sources, their deck lines and their sizing
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

from goose_bias.analysis import sources
from goose_bias.analysis.bench import BenchError

SYMBOL    = 10e-6
TAU       = 10e-6
WINDOW    = 9.715e-6
STEP      = SYMBOL / 23
EDGE_HZ   = 100.0
SIZING_HZ = 10e3

FREQUENCY = np.logspace(0, 8, 161)
WHITE     = 2e-26
FLICKER   = WHITE * 1e4 / FREQUENCY


def lines_of(*found):
    return [line for source in found for line in source.lines()]


def plan_of(share, group="vin", node="vin", shaped=False, density=None, flicker=FLICKER):
    density = WHITE + flicker if density is None else density
    return sources.plan(group, node, FREQUENCY, density, flicker, share, STEP, EDGE_HZ, SIZING_HZ, shaped=shaped)


def scaled(plan, factor):
    """The plan's deck lines with every source's density scaled by factor."""
    return lines_of(*(dataclasses.replace(source, sigma=source.sigma * math.sqrt(factor))
                      for source in plan.sources))


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau, window", [(TAU, WINDOW), (WINDOW, TAU)])
def test_hold_limit_takes_the_shorter_in_either_order(tau, window):
    assert sources.hold_limit(tau, window) == pytest.approx(0.046 * WINDOW)


@pytest.mark.parametrize("tau, window", [(0.0, WINDOW), (TAU, -1e-6), (math.nan, WINDOW), (TAU, None)])
def test_hold_limit_without_a_time_fails(tau, window):
    with pytest.raises(BenchError):
        sources.hold_limit(tau, window)


def test_hold_steps_of_both_rates():
    # 100 kHz: 0.046 * 9.715 us = 446.9 ns, so 23 steps of 434.78 ns
    assert sources.hold_step(SYMBOL, TAU, WINDOW) == pytest.approx(434.7826e-9, rel=1e-6)

    # 1 MHz: 0.046 * 0.715 us = 32.89 ns, so 31 steps of 32.258 ns
    assert sources.hold_step(1e-6, TAU, 0.715e-6) == pytest.approx(1e-6 / 31, rel=1e-12)


def test_a_symbol_of_whole_limits_keeps_its_count():
    limit = sources.hold_limit(TAU, WINDOW)
    assert sources.hold_step(20 * limit, TAU, WINDOW) == pytest.approx(limit, rel=1e-12)
    assert sources.hold_step(20.001 * limit, TAU, WINDOW) == pytest.approx(20.001 * limit / 21, rel=1e-12)


@pytest.mark.parametrize("rule, holds", [(0.0459, True), (0.046, True), (0.0461, False)])
def test_check_step_either_side_of_the_hold_rule(rule, holds):
    step = rule * WINDOW
    if holds:
        assert sources.check_step(step, TAU, WINDOW) == step
    else:
        with pytest.raises(BenchError, match="exceeds 0.046 of the shorter"):
            sources.check_step(step, TAU, WINDOW)


def test_check_step_reads_the_shorter_in_either_order():
    step = 0.0461 * WINDOW
    for tau, window in ((TAU, WINDOW), (WINDOW, TAU)):
        with pytest.raises(BenchError):
            sources.check_step(step, tau, window)


def test_hold_factor():
    assert sources.hold_factor([0.0, 0.5 / STEP, 1 / STEP], STEP) == pytest.approx([1.0, 4 / math.pi ** 2, 0.0])


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def test_one_amplitude_by_hand():
    # S = 2.345e-26 A^2/Hz at VIN, dt = 10 us / 23 = 434.78 ns, 2 dt = 8.6957e-7 s
    # sigma_I = sqrt(2.345e-26 / 8.6957e-7) = sqrt(2.6968e-20) = 1.6422e-10 A
    # through the 1 nS G element, sigma_V = 1.6422e-10 / 1e-9 = 0.16422 V
    assert sources.white_sigma(2.345e-26, 10e-6 / 23) == pytest.approx(1.6422e-10, rel=1e-4)
    found = sources.white_source("vin_white", "vin", "vin", 2.345e-26, 10e-6 / 23)
    assert found.sigma == pytest.approx(0.16422, rel=1e-4)
    assert found.lines() == ["Vvin_white noise_vin_white 0 DC 0 TRRANDOM(2 4.347826087e-07 0 0.1642178431 0)",
                             "Gvin_white 0 vin noise_vin_white 0 1e-09"]
    assert found.low_density == pytest.approx(2.345e-26, rel=1e-12)


def test_shaped_lines_by_hand():
    # C = 1 / (2 pi 1 Mohm 1 kHz) = 159.15 pF
    found = sources.shaped_source("bias_shaped", "bias", "vin", 1e-26, 1e3, STEP)
    assert found.lines()[1:] == ["Rbias_shaped noise_bias_shaped noise_bias_shaped_rc 1000000",
                                 "Cbias_shaped noise_bias_shaped_rc 0 1.591549431e-10",
                                 "Gbias_shaped 0 vin noise_bias_shaped_rc 0 1e-09"]


def test_source_density():
    white = sources.white_source("a", "vin", "vin", 3e-26, STEP)
    shaped = sources.shaped_source("b", "vin", "vin", 3e-26, 1e4, STEP)
    assert white.density([1.0, 0.5 / STEP], held=False) == pytest.approx([3e-26, 3e-26])
    assert white.density([0.5 / STEP]) == pytest.approx([3e-26 * 4 / math.pi ** 2])
    assert shaped.density([1.0, 1e4, 1e5], held=False) == pytest.approx([3e-26, 1.5e-26, 3e-26 / 101], rel=1e-6)


@pytest.mark.parametrize("density, step", [(0.0, STEP), (-1e-26, STEP), (1e-26, 0.0), (math.inf, STEP)])
def test_white_sigma_without_a_density_or_step_fails(density, step):
    with pytest.raises(BenchError):
        sources.white_sigma(density, step)


def test_shaped_source_without_a_corner_fails():
    with pytest.raises(BenchError, match="RC corner"):
        sources.shaped_source("b", "vin", "vin", 1e-26, 0.0, STEP)


# ----------------------------------------------------------------------------
# Deck lines read back
# ----------------------------------------------------------------------------

WHITE_LINES  = sources.white_source("vin_white", "vin", "vin", 2e-26, STEP).lines()
SHAPED_LINES = sources.shaped_source("bias_shaped", "bias", "vin", 5e-26, 2e4, STEP).lines()
OTHER_LINES  = sources.white_source("second_white", "second", "vout", 7e-26, STEP).lines()


def test_lines_read_back_as_written():
    lines = ["* noise sources", "", *SHAPED_LINES, *WHITE_LINES, *OTHER_LINES]
    found = {source.name: source for source in sources.read_sources(lines)}
    assert sorted(found) == ["bias_shaped", "second_white", "vin_white"]
    assert found["bias_shaped"].corner_hz == pytest.approx(2e4, rel=1e-9)
    assert found["vin_white"].corner_hz is None and found["second_white"].node == "vout"
    assert found["vin_white"].low_density == pytest.approx(2e-26, rel=1e-9)
    assert found["bias_shaped"].step_s == pytest.approx(STEP, rel=1e-9)


def test_injected_density_sums_each_node():
    lines = WHITE_LINES + SHAPED_LINES + OTHER_LINES
    assert sources.injected_density(lines, "vin", [1.0, 2e4]) == pytest.approx([7e-26, 4.5e-26], rel=1e-6)
    assert sources.injected_density(lines, "vout", [1.0]) == pytest.approx([7e-26], rel=1e-9)
    assert sources.injected_density(lines, "vin", [0.5 / STEP], held=True)[0] < 2e-26


def replaced(lines, old, new):
    return [line.replace(old, new) for line in lines]


@pytest.mark.parametrize("lines, message", [
    (WHITE_LINES + ["Evin_copy vin 0 noise_vin_white 0 1"], "unreadable"),
    (replaced(WHITE_LINES, "TRRANDOM(2", "TRRANDOM(1"), "unreadable"),
    (replaced(WHITE_LINES, " 0)", ")"), "unreadable"),
    (replaced(WHITE_LINES, "TRRANDOM(2 4.347826087e-07", "TRRANDOM(2 4.3e-07e"), "is no number"),
    (replaced(WHITE_LINES, " 0 1e-09", " 0 0"), "above zero"),
    (replaced(WHITE_LINES, "TRRANDOM(2 4", "TRRANDOM(2 -4"), "above zero"),
    ([line for line in SHAPED_LINES if not line.startswith("C")], "lacks its R or C"),
    ([line for line in SHAPED_LINES if not line.startswith("R")], "lacks its R or C"),
    (replaced(SHAPED_LINES, "Gbias_shaped 0 vin noise_bias_shaped_rc", "Gbias_shaped 0 vin noise_bias_shaped"),
     "do not form one RC"),
    (replaced(SHAPED_LINES, "Cbias_shaped noise_bias_shaped_rc", "Cbias_shaped noise_bias_shaped"),
     "do not form one RC"),
    (replaced(WHITE_LINES, "Gvin_white 0 vin noise_vin_white", "Gvin_white 0 vin noise_second_white"), "senses"),
    (WHITE_LINES[:1], "drives no G element"),
    (WHITE_LINES + OTHER_LINES[1:], "belong to no trrandom drive"),
    (WHITE_LINES + SHAPED_LINES[1:], "belong to no trrandom drive"),
    (WHITE_LINES + WHITE_LINES[:1], "has two V lines"),
    (WHITE_LINES + WHITE_LINES[1:], "has two G lines"),
])
def test_garbled_source_lines_fail(lines, message):
    with pytest.raises(BenchError, match=message):
        sources.read_sources(lines)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_decade_corners():
    assert sources.decade_corners(100.0, 1e4) == pytest.approx([100.0, 1e3, 1e4])
    assert sources.decade_corners(100.0, 1.01e4) == pytest.approx([100.0, 1e3, 1e4, 1e5])
    assert sources.decade_corners(100.0, 100.0) == [100.0]
    assert sources.decade_corners(100.0, 50.0) == [100.0]


def test_decades_recover_a_sum_of_lorentzians():
    density = sum(height * sources.lorentzian(FREQUENCY, corner)
                  for corner, height in ((100.0, 2e-24), (1e3, 5e-25), (1e4, 1e-25)))
    found, worst = sources.fit_decades(FREQUENCY, density, 100.0, 1e4)
    assert [corner for corner, _ in found] == pytest.approx([100.0, 1e3, 1e4])
    assert [height for _, height in found] == pytest.approx([2e-24, 5e-25, 1e-25], rel=1e-4)
    assert worst < 1e-4


def test_decades_on_flicker_give_their_worst_error():
    found, worst = sources.fit_decades(FREQUENCY, FLICKER, 100.0, 1e6)
    grid = sources.fit_grid(100.0, 1e6)
    model = sum(height * sources.lorentzian(grid, corner) for corner, height in found)
    assert worst == pytest.approx(float(np.max(np.abs(model / (WHITE * 1e4 / grid) - 1))), rel=1e-6)
    assert 0.01 < worst < 0.1


def test_decades_of_a_zero_density_fail():
    with pytest.raises(BenchError, match="zero inside its band"):
        sources.fit_decades(FREQUENCY, np.where(FREQUENCY > 1e3, 0.0, FLICKER), 100.0, 1e4)


def test_shape_recovers_a_floor_and_one_lorentzian():
    # 1e4 Hz is the 31st of 61 corners from 100 Hz to 1 MHz
    density = 1e-26 + 3e-26 * sources.lorentzian(FREQUENCY, 1e4)
    (floor, height, corner), worst = sources.fit_shape(FREQUENCY, density, 100.0, 1e6)
    assert (floor, height, corner) == pytest.approx((1e-26, 3e-26, 1e4), rel=1e-4)
    assert worst < 1e-4


def test_shape_of_a_zero_density_fails():
    with pytest.raises(BenchError, match="zero inside its band"):
        sources.fit_shape(FREQUENCY, np.where(FREQUENCY > 1e3, 0.0, 1e-26), 100.0, 1e6)


def test_empty_fit_band_fails():
    with pytest.raises(BenchError, match="is empty"):
        sources.fit_grid(1e4, 1e4)


def test_flicker_top_either_side_of_its_floor():
    frequency = np.array([1.0, 10.0, 100.0, 1e3])
    white = np.ones(4)
    flicker = np.array([1.0, 0.0101, 0.0099, 0.001])
    assert sources.flicker_top(frequency, flicker, white, 1.0) == 100.0
    assert sources.flicker_top(frequency, flicker, white, 100.0) == 1e3
    assert sources.flicker_top(frequency, np.full(4, 0.0101), white, 1.0) == 1e3


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def test_flicker_under_its_share_leaves_a_white_source():
    found = plan_of(0.0099)
    assert not found.flicker_injected
    assert [source.name for source in found.sources] == ["vin_white"]
    assert found.target() == pytest.approx(WHITE, rel=1e-9)
    assert found.sources[0].low_density == pytest.approx(WHITE, rel=1e-9)
    assert sources.check_plan(found, lines_of(*found.sources)) == pytest.approx(0.0, abs=1e-8)


def test_flicker_at_its_share_is_injected_by_decade():
    found = plan_of(0.01)
    names = [source.name for source in found.sources]
    assert found.flicker_injected
    assert names == [f"vin_flicker{index}" for index in range(5)] + ["vin_white"]
    assert [source.corner_hz for source in found.sources[:-1]] == pytest.approx([1e2, 1e3, 1e4, 1e5, 1e6])
    assert found.target() == pytest.approx(2 * WHITE, rel=1e-9)
    assert found.model([SIZING_HZ])[0] == pytest.approx(2 * WHITE, rel=1e-9)
    assert 0.01 < found.fit_error < 0.1
    assert sources.check_plan(found, lines_of(*found.sources)) == pytest.approx(0.0, abs=1e-8)


def test_shaped_group_is_a_floor_and_one_rc():
    shape = WHITE * (1 + 3 * sources.lorentzian(FREQUENCY, 2e4))
    found = plan_of(0.005, group="bias", shaped=True, density=shape + 0.1 * FLICKER, flicker=0.1 * FLICKER)
    assert [source.name for source in found.sources] == ["bias_white", "bias_shaped"]
    assert found.sources[1].corner_hz == pytest.approx(2e4, rel=0.1)
    assert found.model([SIZING_HZ])[0] == pytest.approx(found.target(), rel=1e-9)
    assert found.model([1e5])[0] == pytest.approx(float(np.interp(1e5, FREQUENCY, shape)), rel=0.05)
    assert sources.check_plan(found, lines_of(*found.sources)) == pytest.approx(0.0, abs=1e-8)


def test_flicker_over_the_whole_density_fails():
    with pytest.raises(BenchError, match="exceeds the group's whole density"):
        plan_of(0.5, density=FLICKER)


@pytest.mark.parametrize("factor, holds", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_check_plan_either_side_of_the_sizing_tolerance(factor, holds):
    found = plan_of(0.01)
    lines = scaled(found, factor)
    if holds:
        assert sources.check_plan(found, lines) == pytest.approx(factor - 1, rel=1e-6)
    else:
        with pytest.raises(BenchError, match="from .noise"):
            sources.check_plan(found, lines)


def test_check_plan_reads_its_own_group_alone():
    found = plan_of(0.0099)
    others = lines_of(*plan_of(0.0099, group="second").sources)
    assert sources.check_plan(found, lines_of(*found.sources) + others) == pytest.approx(0.0, abs=1e-8)
    with pytest.raises(BenchError, match="injects 0 A"):
        sources.check_plan(found, others)


def test_check_plan_of_a_source_at_the_wrong_node_fails():
    found = plan_of(0.0099)
    moved = dataclasses.replace(found.sources[0], node="vout")
    with pytest.raises(BenchError, match="injects 0 A"):
        sources.check_plan(found, moved.lines())
