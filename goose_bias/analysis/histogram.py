# ============================================================================
# histogram.py: SNR, its standard error and BER from sampled states
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from goose_bias.analysis import frontend
from goose_bias.analysis.bench import BenchError

DB_PER_NEPER = 10.0 / math.log(10.0)

HistogramError = BenchError


def sequence(count, seed):
    """A fixed pseudo-random sequence of count states, 0 or 1, from seed."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 4:
        raise HistogramError(f"{count!r} symbols is too few for two histograms")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise HistogramError(f"seed {seed!r} is no fixed seed")
    return tuple(int(state) for state in np.random.default_rng(seed).integers(0, 2, count))


def standard_error_db(count_0, count_1, distance):
    """One standard error of 10 log10(d^2 / 4), for d = (mu1 - mu0) / sigma over two Gaussian histograms.

    With N samples of each state this is 4.34 sqrt(8 / (N d^2) + 2 / (2N - 2)).
    """
    if count_0 < 2 or count_1 < 2:
        raise HistogramError(f"{count_0} and {count_1} samples of the two states, at least two of each needed")
    distance = frontend._positive(abs(frontend._finite(distance, "distance")), "distance")
    return DB_PER_NEPER * math.sqrt(4.0 * (1.0 / count_0 + 1.0 / count_1) / distance ** 2
                                    + 2.0 / (count_0 + count_1 - 2))


def ber(snr):
    """Q(sqrt(SNR)) for a linear SNR of (mu1 - mu0)^2 / 4 over the variance."""
    snr = frontend._finite(snr, "SNR")
    if snr < 0:
        raise HistogramError(f"a linear SNR of {snr:g} is below zero")
    return 0.5 * math.erfc(math.sqrt(snr / 2.0))


@dataclass(frozen=True)
class Histogram:
    mu0: float
    mu1: float
    sigma: float
    count_0: int
    count_1: int

    @property
    def distance(self):
        return (self.mu1 - self.mu0) / self.sigma

    @property
    def snr(self):
        return self.distance ** 2 / 4.0

    @property
    def snr_db(self):
        return 10.0 * math.log10(self.snr)

    @property
    def se_db(self):
        return standard_error_db(self.count_0, self.count_1, self.distance)


def histogram(samples, states):
    """Each state's mean and the pooled standard deviation about them."""
    if len(samples) != len(states):
        raise HistogramError(f"{len(samples)} samples for {len(states)} states")
    values = np.array([frontend._finite(value, f"sample {index}") for index, value in enumerate(samples)])
    bits = np.array(states)
    if not np.all((bits == 0) | (bits == 1)):
        raise HistogramError("a state is neither 0 nor 1")
    counts = [int(np.sum(bits == state)) for state in (0, 1)]
    if min(counts) < 2:
        raise HistogramError(f"{counts[0]} samples of state 0 and {counts[1]} of state 1, at least two of each needed")
    means = [float(np.mean(values[bits == state])) for state in (0, 1)]
    residual = values - np.where(bits == 1, means[1], means[0])
    sigma = math.sqrt(float(np.sum(residual ** 2)) / (values.size - 2))
    if sigma <= 0:
        raise HistogramError("the samples do not spread, so the run carried no noise")
    if means[0] == means[1]:
        raise HistogramError("the two states' means are equal, so there is no signal")
    return Histogram(means[0], means[1], sigma, counts[0], counts[1])
