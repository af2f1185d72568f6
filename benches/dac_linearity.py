#!/usr/bin/env python3
# ============================================================================
# dac_linearity.py: bias DAC DNL, INL and monotonicity
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import dac  # noqa: E402
from goose_bias.blocks.bias_dac import BITS  # noqa: E402
from params.bias_dac import PARAMS  # noqa: E402

NAME          = "dac_linearity"
TABLE         = "linearity.txt"
IOUT_V        = 0.7
SPOT_CODES    = (0, 1, 63, 64, 126, 127)
AGREEMENT_LSB = 0.001


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bit_source(bit, vdd):
    # Half a code of offset keeps floor() clear of the sweep's rounding at whole codes
    code = "(v(code) + 0.5)"
    return f"BD{bit} d{bit} 0 V = {vdd:g} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"


def deck_text(settings, ports, reference_na):
    title = f"{NAME}: {PARAMS.name} over codes 0 to {dac.CODES - 1}"
    lines = dac.deck_head(title, settings, ports, PARAMS.name, BITS, reference_na, IOUT_V)
    lines += ["* code bits", "VCODE code 0 DC 0"]
    lines += [bit_source(bit, settings.vdd) for bit in range(BITS)]
    lines += [""] + dac.CONTROL
    lines += [f"dc vcode 0 {dac.CODES - 1} 1",
              "let current = -i(vout)",
              f"wrdata {TABLE} current"]

    # spot codes as separate op points
    for code in SPOT_CODES:
        lines += [f"alter vcode dc = {code}", "op", f"let spot_{code} = -i(vout)", f"print spot_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(currents, spots, lsb_na):
    """The printed figures, as (name, value) pairs; the sweep must agree with its op points."""
    result = dac.linearity(currents)
    worst = max(abs(currents[code] - spots[f"spot_{code}"]) for code in SPOT_CODES) / result.lsb
    if worst > AGREEMENT_LSB:
        raise dac.DacError(f"the code sweep is {worst:.3g} LSB away from a separate op point, "
                           f"more than {AGREEMENT_LSB:g} LSB")
    lsb = result.lsb * 1e9
    return [("dnl_lsb", result.dnl_lsb),
            ("inl_lsb", result.inl_lsb),
            ("monotonic", result.monotonic),
            ("min_step_lsb", result.min_step_lsb),
            ("lsb_na", lsb),
            ("gain_error_pct", (lsb / lsb_na - 1.0) * 100.0),
            ("i0_na", currents[0] * 1e9),
            ("i127_na", currents[-1] * 1e9),
            ("sweep_error_lsb", worst)]


def measure(table, output):
    spots = dac.read_printed(output, [f"spot_{code}" for code in SPOT_CODES])
    return figures(dac.read_codes(table), spots, PARAMS.lsb_na)


def main():
    return dac.run_bench(NAME, PARAMS.name, lambda settings, ports: deck_text(settings, ports, PARAMS.reference_na),
                         TABLE, measure)


if __name__ == "__main__":
    sys.exit(main())
