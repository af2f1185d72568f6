# ============================================================================
# test_hold_loss.py: hold loss of held sources against closed forms
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

from goose_bias.analysis import injection, noise, snr, sources

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "studies"))
import trrandom_hold  # noqa: E402

TAU_S    = 10e-6
WINDOW_S = 9.715e-6
OHM      = 1e6


def rc_rate():
    """A rate whose window is the ideal integrator R || C, with no kT/C."""
    shape = noise.rc_window(OHM, TAU_S / OHM, WINDOW_S, points=4001)
    grid = noise.band_grid(snr.LOW_HZ, snr.HIGH_HZ, shape.length_s)
    return snr.Rate(symbol_s=10e-6, step=-1e-3, shape=shape, grid=grid, weight=noise.window_weight(shape, grid),
                    running={}, mf_grid=grid, mf_running=np.zeros(grid.size), ktc=0.0)


def held_ratio(step_s):
    rate = rc_rate()
    source = sources.white_source("one", "second", "vout", 1e-24, step_s)
    held = rate.windowed(source.density(rate.grid, held=True), snr.LOW_HZ)
    return held / rate.windowed(source.density(rate.grid, held=False), snr.LOW_HZ)


@pytest.mark.parametrize("step_s", [10e-6 / 23, 10e-6 / 32, 3e-6])
def test_hold_ratio_meets_the_closed_form_for_one_rc(step_s):
    # the study's closed form averages the hold's phase against the window, as sinc^2 does
    closed = trrandom_hold.sampled_hold_ratio(step_s / TAU_S, WINDOW_S / TAU_S)
    assert held_ratio(step_s) == pytest.approx(closed, abs=5e-4)


def test_hold_rule_keeps_the_loss_under_two_percent():
    limit = sources.hold_limit(TAU_S, WINDOW_S)
    assert 1 - held_ratio(limit) < 0.02
    assert 1 - held_ratio(1.25 * limit) > 0.02


def test_white_variance_into_rc_by_hand():
    # S R^2 / (4 tau) (1 - exp(-2 W / tau)) for white current into R || C, sampled after a reset
    density = 1e-24
    rate = rc_rate()
    found = rate.windowed(np.full(rate.grid.size, density), snr.LOW_HZ)
    hand = density * OHM ** 2 / (4 * TAU_S) * -math.expm1(-2 * WINDOW_S / TAU_S)
    assert found == pytest.approx(hand, rel=0.01)


def test_accounting_reads_the_hold_loss_in_db():
    books = injection.Accounting(represented=1.0, model=1.0, held=1 / 1.02, missing=0.0)
    assert books.hold_loss_db == pytest.approx(10 * math.log10(1.02))
    assert books.corrected(1 / 1.02) == pytest.approx(1.0)
