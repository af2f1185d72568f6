# ============================================================================
# carry.py: share of the previous symbol in each sample
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from goose_bias.analysis.bench import BenchError
from goose_bias.analysis.frontend import _finite

# Symbols of history that the second fit takes in, so the fit needs this many before the first kept one
HISTORY          = 2
TRANSITIONS      = ((0, 0), (0, 1), (1, 0), (1, 1))

# A fitted step no larger than this share of the largest sample is rounding, not a step
RELATIVE_FLOOR   = 1e-9


# A carry figure that cannot be made fails as any bench does
CarryError = BenchError


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def transitions(states, dropped):
    """How often each (previous, present) pair occurs among the kept symbols."""
    counts = {pair: 0 for pair in TRANSITIONS}
    for index in range(dropped, len(states)):
        counts[(states[index - 1], states[index])] += 1
    return counts


def check_sequence(states, dropped):
    states = tuple(states)
    if any(isinstance(state, bool) or state not in (0, 1) for state in states):
        raise CarryError(f"the sequence {states} holds a state other than 0 and 1")
    if isinstance(dropped, bool) or not isinstance(dropped, int) or dropped < HISTORY:
        raise CarryError(f"{dropped!r} dropped symbols leave no {HISTORY} symbols of history before the first kept one")
    if len(states) <= dropped:
        raise CarryError(f"{len(states)} symbols with {dropped} dropped keep none")
    missing = [pair for pair, count in transitions(states, dropped).items() if count == 0]
    if missing:
        names = ", ".join(f"{previous} to {present}" for previous, present in missing)
        raise CarryError(f"the kept symbols hold no transition from {names}, so the share of the previous state "
                         f"cannot be told from the step")
    return states


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    offset: float
    step: float
    carry: float
    residual: float
    step2: float
    carry2: float

    @property
    def carry_pct(self):
        return 100.0 * self.carry / self.step

    @property
    def carry2_pct(self):
        """The share of the state two symbols back, in the fit that takes it in."""
        return 100.0 * self.carry2 / self.step2


def _solve(columns, samples, what):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise CarryError(f"the kept sequence does not set the {matrix.shape[1]} terms of {what} apart "
                         f"(rank {rank})")
    return solution, samples - matrix @ solution


def fit(samples, states, dropped):
    """Least squares of each kept sample on offset + step * present + carry * previous.

    samples holds one value for every symbol of states, dropped ones included.
    A second fit adds the state two symbols back, and its share of that fit's
    step is carry2.
    """
    states = check_sequence(states, dropped)
    if len(samples) != len(states):
        raise CarryError(f"{len(samples)} samples for {len(states)} symbols")
    values = np.array([_finite(value, f"sample {index}") for index, value in enumerate(samples)])

    kept = range(dropped, len(states))
    ones = np.ones(len(kept))
    present = np.array([states[index] for index in kept], dtype=float)
    previous = np.array([states[index - 1] for index in kept], dtype=float)
    before = np.array([states[index - 2] for index in kept], dtype=float)
    measured = values[dropped:]

    (offset, step, carry), residuals = _solve((ones, present, previous), measured, "one symbol of memory")
    (_, step2, _, carry2), _ = _solve((ones, present, previous, before), measured, "two symbols of memory")
    residual = math.sqrt(float(np.mean(residuals ** 2)))

    # A step within the fit's own scatter has no share to speak of
    resolution = max(RELATIVE_FLOOR * float(np.max(np.abs(measured))), residual)
    for name, value in (("step", step), ("step with two symbols of memory", step2)):
        if abs(value) <= resolution:
            raise CarryError(f"the fitted {name} of {value:.6g} V is no larger than the fit's resolution of "
                             f"{resolution:.6g} V, so no share of it can be formed")
    return Fit(offset=float(offset), step=float(step), carry=float(carry), residual=residual, step2=float(step2),
               carry2=float(carry2))


def figures(samples, states, dropped):
    result = fit(samples, states, dropped)
    return [("carry_pct", result.carry_pct),
            ("carry2_pct", result.carry2_pct),
            ("step_mv", result.step * 1e3),
            ("offset_mv", result.offset * 1e3),
            ("residual_uv", result.residual * 1e6),
            ("symbols", len(states) - dropped)]
