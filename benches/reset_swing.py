#!/usr/bin/env python3
# ============================================================================
# reset_swing.py: step at the sensor node from the reset edges
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import tile  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME     = "reset_swing"
SYMBOLS  = 4
STATE    = 0

# The first two symbols settle the integrator and the sensor node from the
# op point, which has reset asserted
MEASURED = (2, 3)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(settings, ports, calibration, reference_na, symbol_s):
    title = (f"{NAME}: {PARAMS.name} at code {calibration.code}, sensor in state {STATE}, "
             f"{SYMBOLS} symbols of {symbol_s * 1e6:g} us")
    lines = tile.deck_head(title, settings, ports, calibration.code, reference_na,
                           reset=tile.reset_source(settings.vdd, symbol_s),
                           state=f"VSTATE state 0 DC {STATE}",
                           hold_v=calibration.point.vin, nodes=calibration.point.nodes)
    lines += [".control", "set num_threads=1", "set numdgt=10", f"option {tile.TRAN_OPTIONS}",
              tile.tran_line(symbol_s, SYMBOLS)]
    for index in MEASURED:
        lines += [f"meas tran pp_{index} pp v(vin) from={index * symbol_s:.10g} to={(index + 1) * symbol_s:.10g}",
                  f"let swing_{index} = pp_{index}",
                  f"print swing_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(swings):
    """The larger peak-to-peak swing of the measured symbols, and how far the two differ."""
    values = [tile.frontend._finite(value, f"swing {index}") for index, value in enumerate(swings)]
    if len(values) != len(MEASURED):
        raise tile.TileError(f"{len(values)} symbol swings, expected {len(MEASURED)}")
    if any(value < 0 for value in values):
        raise tile.TileError(f"a peak-to-peak swing of {min(values):.6g} V is below zero")
    return [("swing_mv", max(values) * 1e3),
            ("swing_change_uv", abs(values[-1] - values[0]) * 1e6)]


def measure(settings, ports, devices):
    symbol_s = 1.0 / tile.symbol_rate()
    calibration = tile.calibrate(settings, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, NAME)
    output = tile.bench.run(deck_text(settings, ports, calibration, PARAMS.dac.reference_na, symbol_s),
                            settings.folder, NAME)
    names = [f"swing_{index}" for index in MEASURED]
    printed = tile.read_printed(output, names)
    return figures([printed[name] for name in names]) + [("code", calibration.code)]


def main():
    return tile.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
