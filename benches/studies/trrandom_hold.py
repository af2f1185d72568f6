#!/usr/bin/env python3
# ======================================================================
# trrandom_hold.py: trrandom hold loss into a leaky RC
# ======================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from goose_bias.analysis import noise  # noqa: E402
from goose_bias.analysis.bench import BenchError  # noqa: E402

# ----------------------------------------------------------------------
# Study values
# ----------------------------------------------------------------------

TAU_S           = 10e-6
RESISTANCE_OHM  = 1e6
CAPACITANCE_F   = TAU_S / RESISTANCE_OHM
SYMBOL_S        = 10e-6
RESET_S         = 20e-9
SETTLE_TAU      = 20
STATIC_TAU      = 20000
SAMPLED_SYMBOLS = 40000
PHASE_OFFSETS   = 6
BLOCKS          = 20
SEED            = 11

# The density gives exactly 1 V^2 of continuous static variance. A node
# near 1 V keeps the transient far above ngspice's 1 uV vntol, and every
# figure of the study is a ratio, so the scale drops out.
DENSITY_A2_HZ   = 4.0 * TAU_S / RESISTANCE_OHM ** 2

STATIC_TOLERANCE = 0.10
SAMPLED_LOSS     = 0.02


# ----------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------

def source_sigma(density_a2_hz, step_s):
    return math.sqrt(density_a2_hz / (2.0 * step_s))


def continuous_static_variance(density_a2_hz, resistance_ohm, tau_s):
    return density_a2_hz * resistance_ohm ** 2 / (4.0 * tau_s)


def continuous_sampled_variance(density_a2_hz, resistance_ohm, tau_s, window_s):
    static = continuous_static_variance(density_a2_hz, resistance_ohm, tau_s)
    return static * -math.expm1(-2.0 * window_s / tau_s)


def _decay_weight(x):
    return 1.0 + math.expm1(-x) / x


def _growth_weight(x):
    return math.expm1(x) / x - 1.0


def static_hold_ratio(x):
    if x <= 0.0:
        raise ValueError(f"step / tau must be positive, got {x}")
    return 2.0 / x * _decay_weight(x)


def edge_hold_ratio(x):
    if x <= 0.0:
        raise ValueError(f"step / tau must be positive, got {x}")
    return 2.0 * math.tanh(x / 2.0) / x


def sampled_hold_ratio(x, y):
    if x <= 0.0 or y <= 0.0:
        raise ValueError(f"step / tau and window / tau must be positive, got {x}, {y}")
    if x > y:
        raise ValueError(f"step {x} tau is longer than the window {y} tau")
    growth = math.exp(2.0 * y)
    return 2.0 / x * (growth * _decay_weight(x) - _growth_weight(x)) / (growth - 1.0)


def window_hold_ratio(step_s, tau_s, start_s, end_s):
    if end_s <= start_s:
        raise ValueError(f"window ends at {end_s} s before it starts at {start_s} s")
    first = math.floor(start_s / step_s + 1e-9)
    last = math.ceil(end_s / step_s - 1e-9)
    edges = np.arange(first, last + 1) * step_s
    edges = np.clip(edges, start_s, end_s)
    weights = np.exp(-(end_s - edges[1:]) / tau_s) - np.exp(-(end_s - edges[:-1]) / tau_s)
    continuous = step_s / (2.0 * tau_s) * -math.expm1(-2.0 * (end_s - start_s) / tau_s)
    return float(np.sum(weights ** 2) / continuous)


def snr_error_db(ratio):
    if ratio <= 0.0:
        raise ValueError(f"variance ratio must be positive, got {ratio}")
    return -10.0 * math.log10(ratio)


def largest_step(tau_s, window_s, loss):
    if not 0.0 < loss < 1.0:
        raise ValueError(f"loss must lie between 0 and 1, got {loss}")
    y = window_s / tau_s
    return tau_s * brentq(lambda x: 1.0 - sampled_hold_ratio(x, y) - loss, 1e-9, y)


def passes_static_test(ratio, tolerance=STATIC_TOLERANCE):
    return abs(ratio - 1.0) <= tolerance


def static_fail_probability(ratio, record_tau, tolerance=STATIC_TOLERANCE):
    if record_tau <= 0.0:
        raise ValueError(f"record must be positive, got {record_tau} tau")
    spread = ratio * math.sqrt(2.0 / record_tau)
    low = (1.0 - tolerance - ratio) / spread
    high = (1.0 + tolerance - ratio) / spread
    return 0.5 * math.erfc(-low / math.sqrt(2.0)) + 0.5 * math.erfc(high / math.sqrt(2.0))


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def stop_time(reset, symbols=SAMPLED_SYMBOLS, record_tau=STATIC_TAU, offset_s=0.0):
    if reset:
        return (symbols + 1) * SYMBOL_S + offset_s + RESET_S
    return (SETTLE_TAU + record_tau) * TAU_S


def write_deck(step_s, stop_s, seed=SEED, reset=False, offset_s=0.0):
    sigma = source_sigma(DENSITY_A2_HZ, step_s)
    max_step = min(step_s / 10.0, TAU_S / 50.0)
    lines = [
        f"trrandom hold study, step {step_s * 1e6:g} us, reset {'on' if reset else 'off'}",
        f".option seed={seed}",
        "",
        "* noise into R || C",
        f"Inoise 0 out dc 0 trrandom(2 {step_s:.6e} 0 {sigma:.9e} 0)",
        f"Rleak out 0 {RESISTANCE_OHM:.6e}",
        f"Cint out 0 {CAPACITANCE_F:.6e}",
    ]
    if reset:
        width = RESET_S - 1e-9
        lines += [
            "",
            "* reset, 20 ns once a symbol",
            f"Vreset rst 0 dc 0 pulse(0 1 {SYMBOL_S + offset_s:.12e} 1n 1n {width:.6e} {SYMBOL_S:.6e})",
            "Sreset out 0 rst 0 swreset",
            ".model swreset sw vt=0.5 vh=0 ron=1 roff=1e15",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"set rndseed={seed}",
        "save v(out)",
        f"tran {max_step:.6e} {stop_s:.6e} 0 {max_step:.6e}",
        "set filetype=binary",
        "write hold.raw v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

def read_raw(path):
    """Time and v(out) of a binary transient raw file, as RuntimeError on any fault."""
    try:
        plot = noise.read_raw(path)
    except BenchError as error:
        raise RuntimeError(str(error)) from None
    if plot.names[0] != "time" or "out" not in plot.names or len(plot.values) < 2:
        raise RuntimeError(f"{path} lists {list(plot.names)} over {len(plot.values)} points, "
                           f"expected time and v(out) over two or more")
    time = plot.vector("time")
    value = plot.vector("out")

    # ngspice writes a time point twice where a hold edge meets a reset
    # edge late in a long record, so equal times are accepted.
    if np.any(np.diff(time) < 0.0):
        raise RuntimeError(f"{path} holds a time axis out of order")
    return time, value


def run_deck(deck, workdir):
    deck_path = os.path.join(workdir, "hold.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    raw_path = os.path.join(workdir, "hold.raw")
    if os.path.exists(raw_path):
        os.remove(raw_path)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run(
        [ngspice, "-b", deck_path], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stderr[-2000:]}")
    return read_raw(raw_path)


# ----------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------

def static_variance(time, value, start_s, blocks=BLOCKS):
    keep = time >= start_s
    time = time[keep]
    value = value[keep]
    if time.size < 10 * blocks:
        raise RuntimeError(f"only {time.size} points after {start_s} s")
    span = time[-1] - time[0]
    mean = np.trapezoid(value, time) / span
    variance = np.trapezoid((value - mean) ** 2, time) / span

    block_variances = []
    edges = np.linspace(time[0], time[-1], blocks + 1)
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (time >= lower) & (time <= upper)
        part_time = time[inside]
        part = value[inside] - mean
        block_variances.append(
            np.trapezoid(part ** 2, part_time) / (part_time[-1] - part_time[0]))
    spread = np.std(block_variances, ddof=1) / math.sqrt(blocks) / variance

    unweighted = float(np.var(value))
    return float(variance), float(spread), unweighted


def sample_at(time, value, instants):
    index = np.searchsorted(time, instants - 1e-12)
    if np.any(index >= time.size):
        raise RuntimeError("a sampling instant lies past the end of the record")
    miss = np.abs(time[index] - instants) > 1e-12
    if np.any(miss):
        raise RuntimeError(f"{int(np.sum(miss))} sampling instants have no time point")
    return value[index]


def sampled_variance(samples, blocks=BLOCKS):
    if samples.size < 10 * blocks:
        raise RuntimeError(f"only {samples.size} samples")
    variance = float(np.var(samples, ddof=1))
    parts = np.array_split(samples, blocks)
    block_variances = [np.var(part, ddof=1) for part in parts]
    spread = float(np.std(block_variances, ddof=1) / math.sqrt(blocks) / variance)
    return variance, spread


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_static(step_s, workdir, record_tau=STATIC_TAU, seed=SEED):
    deck = write_deck(step_s, stop_time(False, record_tau=record_tau), seed, reset=False)
    time, value = run_deck(deck, workdir)
    variance, spread, unweighted = static_variance(time, value, SETTLE_TAU * TAU_S)
    true = continuous_static_variance(DENSITY_A2_HZ, RESISTANCE_OHM, TAU_S)
    x = step_s / TAU_S
    return {
        "ratio": variance / true,
        "spread": spread,
        "unweighted_ratio": unweighted / true,
        "closed_form": static_hold_ratio(x),
        "edge_closed_form": edge_hold_ratio(x),
        "points": int(time.size),
    }


def run_sampled(step_s, workdir, symbols=SAMPLED_SYMBOLS, offsets=1, seed=SEED):
    window = SYMBOL_S - RESET_S
    per_run = symbols // offsets
    samples = []
    phases = []
    for index in range(offsets):
        offset = index * step_s / offsets
        deck = write_deck(step_s, stop_time(True, per_run, offset_s=offset),
                          seed + index, reset=True, offset_s=offset)
        time, value = run_deck(deck, workdir)

        # The first symbol starts from the operating point with no reset
        # before it, so its window is longer than the others and is dropped.
        instants = np.arange(2, per_run + 2) * SYMBOL_S + offset
        samples.append(sample_at(time, value, instants))
        phases += [window_hold_ratio(step_s, TAU_S, end - window, end)
                   for end in instants]

    samples = np.concatenate(samples)
    variance, spread = sampled_variance(samples)
    true = continuous_sampled_variance(DENSITY_A2_HZ, RESISTANCE_OHM, TAU_S, window)
    ratio = variance / true
    return {
        "ratio": ratio,
        "spread": spread,
        "snr_error_db": snr_error_db(ratio),
        "phase_closed_form": float(np.mean(phases)),
        "closed_form": sampled_hold_ratio(step_s / TAU_S, window / TAU_S),
        "symbols": int(samples.size),
    }


def print_closed_forms(steps_us):
    window = SYMBOL_S - RESET_S
    y = window / TAU_S
    print(f"density_a2_hz = {DENSITY_A2_HZ:.6e}")
    print(f"static_true_v2 = "
          f"{continuous_static_variance(DENSITY_A2_HZ, RESISTANCE_OHM, TAU_S):.6e}")
    print(f"sampled_true_v2 = "
          f"{continuous_sampled_variance(DENSITY_A2_HZ, RESISTANCE_OHM, TAU_S, window):.6e}")
    limit = largest_step(TAU_S, window, SAMPLED_LOSS)
    print(f"largest_step_us = {limit * 1e6:.4f}")
    print(f"largest_step_tau = {limit / TAU_S:.4f}")
    print(f"sampled_loss_at_0p05tau = {1.0 - sampled_hold_ratio(0.05, y):.5f}")
    print(f"snr_error_at_0p05tau_db = {snr_error_db(sampled_hold_ratio(0.05, y)):.4f}")
    for step_us in steps_us:
        x = step_us * 1e-6 / TAU_S
        label = f"{step_us:g}us".replace(".", "p")
        print(f"closed_{label}_static = {static_hold_ratio(x):.6f}")
        print(f"closed_{label}_sampled = {sampled_hold_ratio(x, y):.6f}")
        print(f"closed_{label}_snr_error_db = {snr_error_db(sampled_hold_ratio(x, y)):.4f}")
        print(f"closed_{label}_static_fail_probability_1800tau = "
              f"{static_fail_probability(static_hold_ratio(x), 1800):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="trrandom hold loss study")
    parser.add_argument("--deck", choices=["static", "sampled"],
                        help="print one deck and exit")
    parser.add_argument("--closed-forms", action="store_true",
                        help="print the closed forms only")
    parser.add_argument("--steps-us", type=float, nargs="+", default=[3.0, 0.5])
    arguments = parser.parse_args(argv)

    if arguments.deck:
        reset = arguments.deck == "sampled"
        step = arguments.steps_us[0] * 1e-6
        sys.stdout.write(write_deck(step, stop_time(reset), SEED, reset))
        return 0

    print_closed_forms(arguments.steps_us)
    if arguments.closed_forms:
        return 0

    with tempfile.TemporaryDirectory(prefix="trrandom_hold_") as workdir:
        for step_us in arguments.steps_us:
            step = step_us * 1e-6
            label = f"{step_us:g}us".replace(".", "p")
            static = run_static(step, workdir)
            for key, value in static.items():
                print(f"static_{label}_{key} = {value:.6g}")
            print(f"static_{label}_passes = {int(passes_static_test(static['ratio']))}")
            for name, offsets in (("aligned", 1), ("spread", PHASE_OFFSETS)):
                sampled = run_sampled(step, workdir, offsets=offsets)
                for key, value in sampled.items():
                    print(f"sampled_{name}_{label}_{key} = {value:.6g}")
            sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
