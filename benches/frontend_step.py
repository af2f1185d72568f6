#!/usr/bin/env python3
# ============================================================================
# frontend_step.py: front end output step for one sensor step
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import frontend  # noqa: E402
from params.frontend import PARAMS  # noqa: E402

NAME           = "frontend_step"
SYMBOL_S       = 10e-6
RESET_S        = 200e-9

# Reset edges of 50 ns, 500 points a symbol (20 ns) and reltol 1e-3 are the
# settings that ran at every corner on both netlists. With 20 ns edges or
# reltol 1e-4 the time step collapsed at a reset edge at one corner or
# another (the extracted block at slow stalled past 600 s), and 5 ns steps
# cost 116 s a corner there. The step moved by under 0.1 uV between these
# settings on the extracted block at slow.
EDGE_S         = 50e-9
STEPS          = 500
SAMPLE_AHEAD_S = 10e-9

# The first two symbols settle the input and the integrator and are dropped.
# The first stage settles for part of each integration, so a sample keeps a
# share of the last symbol (about 5 % of the step), and each kept state follows
# a 1 twice and a 0 once, which keeps that memory out of the step.
STATES         = (0, 1, 1, 0, 0, 1, 1, 0)
DROPPED        = 2

# The op's tight tolerances made the transient take minutes (over 300 s at reltol 1e-5)
TRAN_OPTIONS   = "reltol=1e-3 abstol=1e-12 vntol=1e-6"


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def reset_end():
    """Mid-point of reset's falling edge, where integration starts."""
    return RESET_S + EDGE_S / 2


def sample_times():
    """Just before the next reset's rising edge, once a symbol."""
    return [(index + 1) * SYMBOL_S - EDGE_S - SAMPLE_AHEAD_S for index in range(len(STATES))]


def sample_after_reset():
    return SYMBOL_S - EDGE_S - SAMPLE_AHEAD_S - reset_end()


def reset_source(vdd):
    low = SYMBOL_S - RESET_S - 2 * EDGE_S
    return (f"VRESET rst 0 PULSE({vdd:g} 0 {RESET_S:.10g} {EDGE_S:.10g} {EDGE_S:.10g} {low:.10g} "
            f"{SYMBOL_S:.10g})")


def state_source():
    """The sensor steps at the start of each symbol, while reset is asserted."""
    points = [(0.0, STATES[0])]
    for index in range(1, len(STATES)):
        start = index * SYMBOL_S
        points += [(start, STATES[index - 1]), (start + EDGE_S, STATES[index])]
    return "VSTATE state 0 PWL(" + " ".join(f"{time:.10g} {level:g}" for time, level in points) + ")"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(settings, ports, devices, bias_na):
    title = f"{NAME}: {PARAMS.name} over {len(STATES)} symbols of {SYMBOL_S * 1e6:g} us"
    lines = frontend.deck_head(title, settings, ports, bias_na)
    lines += ["* reset once a symbol, sensor in a fixed sequence",
              reset_source(settings.vdd),
              state_source(),
              ""]
    lines += frontend.op_control(devices)
    stop = len(STATES) * SYMBOL_S
    lines += ["", f"option {TRAN_OPTIONS}", f"tran {SYMBOL_S / STEPS:.10g} {stop:.10g} 0 {SYMBOL_S / STEPS:.10g}"]
    for index, time in enumerate(sample_times()):
        lines += [f"meas tran at_{index} find v(vout) at={time:.10g}", f"let sample_{index} = at_{index}",
                  f"print sample_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(point, samples):
    kept = samples[DROPPED:]
    mu0, mu1, spread = frontend.state_means(kept, STATES[DROPPED:])
    hand = frontend.step_hand(gm_q0=point.q0_gm, rpi=point.q0_rpi, rb_ohm=point.rb, r1_ohm=point.r1,
                              gm_p0=point.p0_gm, rs2_ohm=point.rs2, r2_ohm=point.r2, c2_farad=point.c2,
                              sample_s=sample_after_reset())
    step = mu1 - mu0
    return [("mu0_mv", mu0 * 1e3),
            ("mu1_mv", mu1 * 1e3),
            ("step_mv", step * 1e3),
            ("step_hand_mv", hand.vout_step_v * 1e3),
            ("step_ratio", frontend.step_ratio(step, hand.vout_step_v)),
            ("spread_uv", spread * 1e6),
            ("vin_step_uv", hand.vin_step_v * 1e6),
            ("first_gain", hand.first_gain),
            ("second_gm_us", hand.second_gm_s * 1e6),
            ("r2c2_us", point.r2 * point.c2 * 1e6),
            ("sample_us", sample_after_reset() * 1e6)]


def measure(settings, ports, devices):
    output = frontend.run(deck_text(settings, ports, devices, PARAMS.bias_na), settings.folder, NAME)
    point = frontend.op_point(output, devices, settings.vdd)
    names = [f"sample_{index}" for index in range(len(STATES))]
    printed = frontend.read_printed(output, names)
    return figures(point, [printed[name] for name in names])


def main():
    return frontend.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
