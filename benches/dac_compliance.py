#!/usr/bin/env python3
# ============================================================================
# dac_compliance.py: bias DAC code 64 over the output range
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import dac  # noqa: E402
from goose_bias.blocks.bias_dac import BITS  # noqa: E402
from params.bias_dac import PARAMS  # noqa: E402

NAME       = "dac_compliance"
TABLE      = "compliance.txt"
CODE       = 64
START_V    = 0.3
STOP_V     = 1.0
POINTS     = 15
PROBE_V    = 0.7

# the MSB mirror drain and the reference diode
PROBES     = {"drain": "v(xdut.m6)", "diode": "v(iref)"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bit_level(bit, vdd, code=CODE):
    return vdd if (code >> bit) & 1 else 0.0


def deck_text(settings, ports, reference_na):
    step = (STOP_V - START_V) / (POINTS - 1)
    title = f"{NAME}: {PARAMS.name} at code {CODE} from {START_V:g} V to {STOP_V:g} V"
    lines = dac.deck_head(title, settings, ports, PARAMS.name, BITS, reference_na, PROBE_V)
    lines += [f"* code {CODE}"]
    lines += [f"VD{bit} d{bit} 0 DC {bit_level(bit, settings.vdd):g}" for bit in range(BITS)]
    lines += [""] + dac.CONTROL
    lines += [f"dc vout {START_V:g} {STOP_V:g} {step:.10g}",
              "let current = -i(vout)",
              f"wrdata {TABLE} current",
              "",
              f"alter vout dc = {PROBE_V:g}",
              "op",
              "let current_probe = -i(vout)",
              "print current_probe"]
    for name, probe in PROBES.items():
        lines += [f"let {name} = {probe}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(currents, printed, lsb_na):
    """The printed figures, as (name, value) pairs."""
    current_na = printed["current_probe"] * 1e9
    return [("deviation_pct", dac.deviation_pct(currents)),
            ("drain_mv", printed["drain"] * 1e3),
            ("diode_mv", printed["diode"] * 1e3),
            (f"i{CODE}_na", current_na),
            ("gain_error_pct", (current_na / (CODE * lsb_na) - 1.0) * 100.0),
            ("min_na", min(currents) * 1e9),
            ("max_na", max(currents) * 1e9)]


def measure(table, output):
    currents = dac.read_sweep(table, ["current"], POINTS, START_V, STOP_V)
    printed = dac.read_printed(output, ["current_probe"] + list(PROBES))
    return figures(currents["current"], printed, PARAMS.lsb_na)


def main():
    return dac.run_bench(NAME, PARAMS.name, lambda settings, ports: deck_text(settings, ports, PARAMS.reference_na),
                         TABLE, measure)


if __name__ == "__main__":
    sys.exit(main())
