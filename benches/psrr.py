#!/usr/bin/env python3
# ============================================================================
# psrr.py: gain from the sensor node over gain from VDD
# ============================================================================

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import bench, tile  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME         = "psrr"
FREQUENCY_HZ = 10e3


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(settings, ports, calibration, reference_na):
    """Two AC runs at the calibrated code with reset open, so that VOUT leaks through R2.

    The first drives a current into VIN and takes VOUT over VIN, which needs
    no source of VIN's own op voltage. The second drives VDD alone.
    """
    title = f"{NAME}: {PARAMS.name} at code {calibration.code}, reset open, at {FREQUENCY_HZ / 1e3:g} kHz"
    lines = tile.deck_head(title, settings, ports, calibration.code, reference_na,
                           hold_v=calibration.point.vin, nodes=calibration.point.nodes)
    lines[lines.index(f"VDD vdd 0 DC {settings.vdd:g}")] = f"VDD vdd 0 DC {settings.vdd:g} AC 0"
    analysis = f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"
    lines += ["* signal into the sensor node",
              "IDRIVE 0 vin DC 0 AC 1",
              "",
              ".control", "set num_threads=1", "set numdgt=10",
              analysis,
              "let gain_vin = mag(v(vout) / v(vin))",
              "print gain_vin",
              "alter @idrive[acmag] = 0",
              "alter @vdd[acmag] = 1",
              analysis,
              "let gain_vdd = mag(v(vout) / v(vdd))",
              "print gain_vdd",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(gain_vin, gain_vdd):
    psrr = tile.rejection_db(gain_vin, gain_vdd)
    return [("psrr_db", psrr),
            ("gain_vin", gain_vin),
            ("gain_vdd", gain_vdd),
            ("gain_vin_db", 20.0 * math.log10(gain_vin)),
            ("gain_vdd_db", 20.0 * math.log10(gain_vdd))]


def measure(settings, ports, devices):
    calibration = tile.calibrate(settings, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, NAME)
    output = bench.run(deck_text(settings, ports, calibration, PARAMS.dac.reference_na), settings.folder, NAME)
    gains = bench.read_printed(output, ["gain_vin", "gain_vdd"])
    return figures(gains["gain_vin"], gains["gain_vdd"]) + [("code", calibration.code)]


def main():
    return tile.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
