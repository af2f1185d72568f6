#!/usr/bin/env python3
# ============================================================================
# carry_over.py: share of the previous symbol in the sampled output
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import bench, carry, tile  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME           = "carry_over"

# ngspice rounds a meas result to seven significant digits, so each sample
# carries about 0.1 uV of rounding. That floors residual_uv and carry2_pct,
# and leaves carry_pct good to under 0.01 % of a 1.4 mV step.

# The kept symbols are the order-3 de Bruijn sequence 00010111 twice, led by
# its own last two symbols. Every three-symbol history then occurs exactly
# twice, so each (previous, present) pair occurs four times and the present,
# previous and two-back states are balanced against each other in both fits.
# The two leading symbols also settle the input and the integrator and are
# dropped.
KEPT           = (0, 0, 0, 1, 0, 1, 1, 1) * 2
LEAD           = KEPT[-carry.HISTORY:]
STATES         = LEAD + KEPT
DROPPED        = len(LEAD)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(settings, ports, calibration, reference_na, symbol_s):
    title = (f"{NAME}: {PARAMS.name} at code {calibration.code} over {len(STATES)} symbols "
             f"of {symbol_s * 1e6:g} us")
    lines = tile.symbols_head(title, settings, ports, calibration, reference_na, symbol_s,
                              tile.state_source(STATES, symbol_s))
    lines += [".control", "set num_threads=1", "set numdgt=10", f"option {tile.TRAN_OPTIONS}",
              tile.tran_line(symbol_s, len(STATES))]
    for index in range(len(STATES)):
        time = tile.sample_time(index, symbol_s)
        lines += [f"meas tran at_{index} find v(vout) at={time:.10g}", f"let sample_{index} = at_{index}",
                  f"print sample_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_samples(output):
    names = [f"sample_{index}" for index in range(len(STATES))]
    printed = bench.read_printed(output, names)
    return [printed[name] for name in names]


def measure(settings, ports, devices):
    symbol_s = 1.0 / tile.symbol_rate()
    calibration = tile.calibrate(settings, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, NAME)
    output = bench.run(deck_text(settings, ports, calibration, PARAMS.dac.reference_na, symbol_s),
                       settings.folder, NAME)
    return carry.figures(read_samples(output), STATES, DROPPED) + [("code", calibration.code)]


def main():
    return tile.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
