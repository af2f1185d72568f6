# ============================================================================
# test_histogram.py: histogram SNR, its standard error and BER
# ============================================================================

import math

import numpy as np
import pytest

from goose_bias.analysis import histogram
from goose_bias.analysis.bench import BenchError

TRIALS       = 1000
TRIAL_SEED   = 7
SE_TOLERANCE = 0.15


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def test_sequence_repeats_for_its_seed():
    first = histogram.sequence(200, 1)
    assert first == histogram.sequence(200, 1)
    assert first != histogram.sequence(200, 2)
    assert len(first) == 200 and set(first) == {0, 1}
    assert 80 < sum(first) < 120


@pytest.mark.parametrize("count, seed", [(3, 1), (True, 1), (10.0, 1), (10, -1), (10, 1.5), (10, False)])
def test_a_short_sequence_or_a_loose_seed_fails(count, seed):
    with pytest.raises(BenchError):
        histogram.sequence(count, seed)


def test_four_symbols_are_enough():
    assert len(histogram.sequence(4, 0)) == 4


# ----------------------------------------------------------------------------
# Standard error
# ----------------------------------------------------------------------------

def test_standard_error_by_hand():
    # N = 500 of each, d = 4: 8 / (500 * 16) = 0.001, 2 / 998 = 0.0020040,
    # 4.3429 * sqrt(0.0030040) = 0.23803 dB
    assert histogram.standard_error_db(500, 500, 4.0) == pytest.approx(0.23803, abs=1e-5)


@pytest.mark.parametrize("count, distance", [(40, 2.0), (500, 4.0), (1000, 7.5)])
def test_standard_error_of_equal_counts_takes_the_short_form(count, distance):
    short = 10 / math.log(10) * math.sqrt(8 / (count * distance ** 2) + 2 / (2 * count - 2))
    assert histogram.standard_error_db(count, count, distance) == pytest.approx(short, rel=1e-12)
    assert histogram.standard_error_db(count, count, -distance) == pytest.approx(short, rel=1e-12)


def test_unequal_counts_in_either_order():
    assert histogram.standard_error_db(100, 300, 3.0) == histogram.standard_error_db(300, 100, 3.0)
    assert histogram.standard_error_db(100, 300, 3.0) > histogram.standard_error_db(200, 200, 3.0)


@pytest.mark.parametrize("count_0, count_1, distance", [(1, 10, 3.0), (10, 1, 3.0), (10, 10, 0.0),
                                                        (10, 10, math.nan), (10, 10, math.inf)])
def test_standard_error_without_spread_or_distance_fails(count_0, count_1, distance):
    with pytest.raises(BenchError):
        histogram.standard_error_db(count_0, count_1, distance)


@pytest.mark.parametrize("count_0, count_1, distance", [(200, 200, 3.0), (100, 300, 3.0), (200, 200, 1.0)])
def test_standard_error_against_monte_carlo(count_0, count_1, distance):
    generator = np.random.default_rng(TRIAL_SEED)
    states = [0] * count_0 + [1] * count_1
    means = np.array(states) * distance
    estimates = [histogram.histogram(list(generator.standard_normal(means.size) + means), states).snr_db
                 for _ in range(TRIALS)]
    spread = float(np.std(estimates, ddof=1))
    assert spread == pytest.approx(histogram.standard_error_db(count_0, count_1, distance), rel=SE_TOLERANCE)


# ----------------------------------------------------------------------------
# BER
# ----------------------------------------------------------------------------

def test_ber_by_hand():
    # Q(3) for an SNR of 9, Q(0) for none
    assert histogram.ber(9.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert histogram.ber(0.0) == 0.5
    assert histogram.ber(16.0) < histogram.ber(9.0)


@pytest.mark.parametrize("snr", [-1e-9, math.nan, math.inf, None])
def test_ber_of_no_snr_fails(snr):
    with pytest.raises(BenchError):
        histogram.ber(snr)


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

def test_histogram_by_hand():
    # means 2 and 6, residuals of 1 each, so sigma = sqrt(4 / 2)
    found = histogram.histogram([1.0, 6.0, 3.0, 5.0, 7.0], [0, 1, 0, 1, 1])
    assert (found.mu0, found.mu1, found.count_0, found.count_1) == (2.0, 6.0, 2, 3)
    assert found.sigma == pytest.approx(math.sqrt(4 / 3))
    assert found.distance == pytest.approx(4 / math.sqrt(4 / 3))
    assert found.snr == pytest.approx(3.0)
    assert found.snr_db == pytest.approx(10 * math.log10(3.0))
    assert found.se_db == histogram.standard_error_db(2, 3, found.distance)


def test_a_falling_step_reads_the_same_snr():
    rising = histogram.histogram([1.0, 3.0, 5.0, 7.0], [0, 0, 1, 1])
    falling = histogram.histogram([5.0, 7.0, 1.0, 3.0], [0, 0, 1, 1])
    assert falling.distance == -rising.distance and falling.snr_db == rising.snr_db


@pytest.mark.parametrize("samples, states, message", [
    ([1.0, 2.0, 3.0, 4.0], [0, 0, 0, 0], "and 0 of state 1"),
    ([1.0, 2.0, 3.0, 4.0], [1, 1, 1, 1], "0 samples of state 0"),
    ([1.0, 2.0, 3.0, 4.0], [0, 0, 0, 1], "1 of state 1"),
    ([1.0, 2.0, math.nan, 4.0], [0, 0, 1, 1], "sample 2"),
    ([1.0, 2.0, math.inf, 4.0], [0, 0, 1, 1], "sample 2"),
    ([1.0, 2.0, None, 4.0], [0, 0, 1, 1], "sample 2"),
    ([1.0, 2.0, 3.0], [0, 0, 1, 1], "3 samples for 4 states"),
    ([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 2], "neither 0 nor 1"),
    ([1.0, 1.0, 3.0, 3.0], [0, 0, 1, 1], "do not spread"),
    ([1.0, 3.0, 1.0, 3.0], [0, 0, 1, 1], "means are equal"),
])
def test_a_histogram_that_cannot_give_an_snr_fails(samples, states, message):
    with pytest.raises(BenchError, match=message):
        histogram.histogram(samples, states)
