#!/usr/bin/env python3
# ============================================================================
# tile_calibration.py: DAC code that sets Q0 to its target
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import tile  # noqa: E402
from goose_bias.blocks.readout_tile import CODE_HIGH, CODE_LOW  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME = "tile_calibration"


def figures(calibration):
    point = calibration.point
    return [("code", calibration.code),
            ("q0_ua", calibration.current_a * 1e6),
            ("target_ua", calibration.target_a * 1e6),
            ("error_pct", calibration.error_pct),
            ("step_pct", calibration.step_pct),
            ("ibias_mv", point.ibias * 1e3),
            ("q0_code1_ua", calibration.current_at(CODE_LOW) * 1e6),
            ("q0_code127_ua", calibration.current_at(CODE_HIGH) * 1e6),
            ("dac_na", point.dac_ic * 1e9),
            ("vin_mv", point.vin * 1e3),
            ("codes_run", len(calibration.points))]


def measure(settings, ports, devices):
    return figures(tile.calibrate(settings, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, NAME))


def main():
    return tile.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
