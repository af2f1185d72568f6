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
SWEEP_SPOTS   = tuple(sorted(set(SPOT_CODES) | set(dac.CARRY_CODES)))
AGREEMENT_LSB = 0.001
CARRY_LSB     = 0.01


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweeps_every_code(seed):
    """True at a corner and in the first mismatch sample, which sweep all 128 codes."""
    # signoff leaves SIGNOFF_SEED empty at a corner and numbers the mismatch samples from 1
    if seed == "":
        return True
    try:
        sample = int(seed)
    except ValueError:
        raise dac.DacError(f"SIGNOFF_SEED = {seed!r} is no sample number") from None
    if sample < 1:
        raise dac.DacError(f"SIGNOFF_SEED = {seed!r} is no sample number")
    return sample == 1


def spot_codes(full):
    return SWEEP_SPOTS if full else dac.CARRY_CODES


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bit_source(bit, vdd):
    # Half a code of offset keeps floor() clear of the sweep's rounding at whole codes
    code = "(v(code) + 0.5)"
    return f"BD{bit} d{bit} 0 V = {vdd:g} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"


def deck_text(settings, ports, reference_na, full=True):
    if full:
        title = f"{NAME}: {PARAMS.name} over codes 0 to {dac.CODES - 1}"
    else:
        codes = [str(code) for code in dac.CARRY_CODES]
        title = f"{NAME}: {PARAMS.name} at codes {', '.join(codes[:-1])} and {codes[-1]}"
    lines = dac.deck_head(title, settings, ports, PARAMS.name, BITS, reference_na, IOUT_V)
    lines += ["* code bits", "VCODE code 0 DC 0"]
    lines += [bit_source(bit, settings.vdd) for bit in range(BITS)]
    lines += [""] + dac.CONTROL
    if full:
        lines += [f"dc vcode 0 {dac.CODES - 1} 1",
                  "let current = -i(vout)",
                  f"wrdata {TABLE} current"]

    # each code its own op point
    for code in spot_codes(full):
        lines += [f"alter vcode dc = {code}", "op", f"let spot_{code} = -i(vout)", f"print spot_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def carry_steps(spots):
    return dac.carries({code: spots[f"spot_{code}"] for code in dac.CARRY_CODES})


def figures(currents, spots, lsb_na):
    """The figures of a full sweep, as (name, value) pairs; the sweep must agree with its op points."""
    result = dac.linearity(currents)
    worst = max(abs(currents[code] - spots[f"spot_{code}"]) for code in SWEEP_SPOTS) / result.lsb
    if worst > AGREEMENT_LSB:
        raise dac.DacError(f"the code sweep is {worst:.3g} LSB away from a separate op point, "
                           f"more than {AGREEMENT_LSB:g} LSB")

    # The later samples run the carries alone, so the least swept step must lie at a carry
    carries = carry_steps(spots)
    gap = carries.min_step_lsb - result.min_step_lsb
    if abs(gap) > CARRY_LSB:
        raise dac.DacError(f"the least carry step ({carries.min_step_lsb:.4f} LSB, into code "
                           f"{carries.min_step_code}) is {gap:+.4f} LSB from the least swept step "
                           f"({result.min_step_lsb:.4f} LSB, into code {result.min_step_code}), "
                           f"more than {CARRY_LSB:g} LSB")

    lsb = result.lsb * 1e9
    return [("dnl_lsb", result.dnl_lsb),
            ("inl_lsb", result.inl_lsb),
            ("monotonic", result.monotonic),
            ("min_step_lsb", result.min_step_lsb),
            ("min_carry_step_lsb", carries.min_step_lsb),
            ("min_carry_code", carries.min_step_code),
            ("lsb_na", lsb),
            ("gain_error_pct", (lsb / lsb_na - 1.0) * 100.0),
            ("i0_na", currents[0] * 1e9),
            ("i127_na", currents[-1] * 1e9),
            ("sweep_error_lsb", worst)]


def carry_figures(spots, lsb_na):
    """The figures of a mismatch sample from its carry op points alone."""
    carries = carry_steps(spots)
    lsb = carries.lsb * 1e9
    return [("monotonic", carries.monotonic),
            ("min_carry_step_lsb", carries.min_step_lsb),
            ("min_carry_code", carries.min_step_code),
            ("lsb_na", lsb),
            ("gain_error_pct", (lsb / lsb_na - 1.0) * 100.0),
            ("i0_na", carries.currents[0] * 1e9),
            ("i127_na", carries.currents[dac.CODES - 1] * 1e9)]


def measure(table, output, full=True):
    spots = dac.read_printed(output, [f"spot_{code}" for code in spot_codes(full)])
    if not full:
        return carry_figures(spots, PARAMS.lsb_na)
    return figures(dac.read_codes(table), spots, PARAMS.lsb_na)


def main():
    def work():
        found = dac.settings()
        full = sweeps_every_code(found.seed)
        ports = dac.subckt_ports(found.netlist, PARAMS.name)
        output = dac.run(deck_text(found, ports, PARAMS.reference_na, full), found.folder, NAME, [TABLE])
        return measure(os.path.join(found.folder, TABLE), output, full)

    return dac.report(NAME, work)


if __name__ == "__main__":
    sys.exit(main())
