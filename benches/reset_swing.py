#!/usr/bin/env python3
# ============================================================================
# reset_swing.py: step at the sensor node from the reset edges
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import bench, tile  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME     = "reset_swing"
SYMBOLS  = 4
STATE    = 0

# The first two symbols settle the integrator and the sensor node from the
# op point, which has reset asserted
MEASURED = (2, 3)

# The swing on the schematic tile (0.1 to 0.4 uV) lies under the transient's
# vntol of 1 uV. The tt deck rerun at reltol 1e-5 and vntol 1e-10 gave the same
# swing within 0.3 %, so the shared options are kept.


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(settings, ports, calibration, reference_na, symbol_s):
    title = (f"{NAME}: {PARAMS.name} at code {calibration.code}, sensor in state {STATE}, "
             f"{SYMBOLS} symbols of {symbol_s * 1e6:g} us")
    lines = tile.symbols_head(title, settings, ports, calibration, reference_na, symbol_s,
                              f"VSTATE state 0 DC {STATE}")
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
    largest, change = tile.largest_swing(swings, len(MEASURED))
    return [("swing_mv", largest * 1e3),
            ("swing_change_uv", change * 1e6)]


def measure(settings, ports, devices):
    symbol_s = 1.0 / tile.symbol_rate()
    calibration = tile.calibrate(settings, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, NAME)
    output = bench.run(deck_text(settings, ports, calibration, PARAMS.dac.reference_na, symbol_s),
                       settings.folder, NAME)
    names = [f"swing_{index}" for index in MEASURED]
    printed = bench.read_printed(output, names)
    return figures([printed[name] for name in names]) + [("code", calibration.code)]


def main():
    return tile.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
