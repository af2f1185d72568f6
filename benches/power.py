#!/usr/bin/env python3
# ============================================================================
# power.py: readout tile mean power over whole symbols
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import bench, tile  # noqa: E402
from goose_bias.blocks.bias_dac import BITS  # noqa: E402
from params.readout_tile import PARAMS  # noqa: E402

NAME     = "power"
STATES   = (0, 1, 1, 0, 0, 1, 1, 0, 1, 0)
DROPPED  = 2

# sources whose mean power is measured, as name and power expression
SOURCES  = {"vdd": "v(vdd) * -i(vdd)",
            "vrst": "v(vrst) * -i(vrst)",
            "rst": "v(rst) * -i(vreset)",
            "d": " + ".join(f"v(d{bit}) * -i(vd{bit})" for bit in range(BITS))}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def window(symbol_s):
    """The whole symbols that are averaged, after the dropped ones."""
    return DROPPED * symbol_s, len(STATES) * symbol_s


def deck_text(settings, ports, calibration, reference_na, symbol_s):
    title = (f"{NAME}: {PARAMS.name} at code {calibration.code} over {len(STATES)} symbols "
             f"of {symbol_s * 1e6:g} us")
    lines = tile.symbols_head(title, settings, ports, calibration, reference_na, symbol_s,
                              tile.state_source(STATES, symbol_s))
    start, stop = window(symbol_s)
    lines += [".control", "set num_threads=1", "set numdgt=10", f"option {tile.TRAN_OPTIONS}",
              tile.tran_line(symbol_s, len(STATES))]
    for name, expression in SOURCES.items():
        lines += [f"let power_{name} = {expression}",
                  f"meas tran mean_{name} avg power_{name} from={start:.10g} to={stop:.10g}",
                  f"let {name}_w = mean_{name}",
                  f"print {name}_w"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(means, hand, reference_a, vdd, op_vdd_a):
    """The mean power of each source and their total, against the budget's hand sum at the op point.

    The reference current comes from VDD through the bench's current source, so
    VDD's own share leaves it out and IREF's is that current at VDD. op_power_uw
    is VDD's power at the op point, reference included, for the hand sum's sake.
    """
    shares = {"vdd": means["vdd"] - vdd * reference_a, "iref": vdd * reference_a,
              "vrst": means["vrst"], "rst": means["rst"], "d": means["d"]}
    powers, total = tile.source_powers(shares)
    result = [("power_uw", total * 1e6)]
    result += [(f"{name}_uw", value * 1e6) for name, value in powers.items()]
    result += [(f"{name}_pct", max(value, 0.0) / total * 100.0) for name, value in powers.items()]
    result += [("power_hand_uw", hand.power_w * 1e6),
               ("power_ratio", tile.ratio(total, hand.power_w, "power over its hand sum")),
               ("op_power_uw", vdd * op_vdd_a * 1e6)]
    result += [(f"hand_{name}_ua", current * 1e6) for name, current in hand.branches.items()]
    return result


def measure(settings, ports, devices):
    symbol_s = 1.0 / tile.symbol_rate()
    calibration = tile.calibrate(settings, ports, devices, PARAMS.q0_target_ua, PARAMS.dac.reference_na, NAME)
    output = bench.run(deck_text(settings, ports, calibration, PARAMS.dac.reference_na, symbol_s),
                       settings.folder, NAME)
    means = bench.read_printed(output, [f"{name}_w" for name in SOURCES])
    reference_a = PARAMS.dac.reference_na * 1e-9
    hand = tile.power_hand(calibration.point, reference_a)
    return figures({name: means[f"{name}_w"] for name in SOURCES}, hand, reference_a, settings.vdd,
                   calibration.point.i_vdd)


def main():
    return tile.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
