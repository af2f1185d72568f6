#!/usr/bin/env python3
# ============================================================================
# snr.py: histogram and windowed SNR of the readout tile
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import injection, tile  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME = "snr"


def main():
    return tile.run_bench(NAME, lambda settings, ports, devices: injection.measure(NAME, settings, ports, devices,
                                                                                  PARAMS))


if __name__ == "__main__":
    sys.exit(main())
