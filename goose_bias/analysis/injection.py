# ============================================================================
# injection.py: noise sources on the tile and histogram SNR
# ============================================================================

import math
import os
from dataclasses import dataclass

import numpy as np

from goose_bias.analysis import bench, frontend, histogram, noise, snr, sources, tile

# symbols that settle the integrator and the sensor node from the op point
LEAD_SYMBOLS      = 2
SEQUENCE_SEED     = 1

# trrandom draws anew on every run unless a seed is set. ngspice keeps the
# first .option seed that it reads, so the deck's own seed follows the header,
# and a header's seed (a mismatch sample's) holds where there is one.
NOISE_SEED        = 1

STATE_LAG_S       = snr.STATE_LAG_S

# In ngspice 45 a trrandom current source holds its value for the rest of the
# run once one of its steps meets a corner of another source, and breakpoints
# a rounding error apart stalled the time step. Every corner of the reset and
# state sources is kept this share of a step away from the trrandom steps.
BREAK_CLEARANCE   = 0.05

# where each group's noise enters, and the group whose white part keeps its shape
NODES             = {"vin": "vin", "bias": "vin", "second": "vout"}
SHAPED            = ("bias",)

# the bench's checks of itself
GROUP_TOLERANCE   = 0.01
AGREEMENT_SLACK_DB = 0.3
STANDARD_ERRORS   = 3.0

# The CI form's noise transient ran about 10 minutes on one core of a loaded
# machine, so the run's bound is an hour
NOISE_RUN_LIMIT_S = 3600

InjectionError = bench.BenchError


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def corners(symbol_s, lag_s):
    """Where the reset and state sources turn within a symbol, from its start."""
    return (0.0, tile.RESET_S, tile.RESET_S + tile.EDGE_S, symbol_s - tile.EDGE_S, lag_s, lag_s + tile.EDGE_S)


def phase_offset(step_s, symbol_s, lag_s=STATE_LAG_S):
    """The symbols' start against the trrandom steps that keeps every corner furthest from a step.

    Returns the offset and the clearance, the least distance of a corner
    from a step as a share of the step.
    """
    count = symbol_s / step_s
    if abs(count - round(count)) > 1e-6:
        raise InjectionError(f"a symbol of {symbol_s * 1e9:.6g} ns holds {count:.6g} trrandom steps, not a whole count")
    residues = sorted({round(corner / step_s % 1.0, 9) % 1.0 for corner in corners(symbol_s, lag_s)})
    gaps = [(residues[(index + 1) % len(residues)] - residues[index]) % 1.0 or 1.0
            for index in range(len(residues))]
    widest = int(np.argmax(gaps))
    middle = (residues[widest] + gaps[widest] / 2) % 1.0
    clearance = gaps[widest] / 2
    if clearance < BREAK_CLEARANCE:
        raise InjectionError(f"the reset and state corners leave no phase with {BREAK_CLEARANCE:.0%} of a step "
                             f"clear of the trrandom steps (best {clearance:.1%})")
    return (1.0 - middle) % 1.0 * step_s, clearance


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def node_densities(found, group):
    """A group's .noise density and its flicker part at the group's node, as currents."""
    parts = noise.PARTS[group]
    if NODES[group] == "vin":
        return sum(found.at_vin[part] for part in parts), sum(found.flicker_at_vin[part] for part in parts)
    return sum(found.current[part] for part in parts), sum(found.flicker[part] for part in parts)


def flicker_share(rate, group, edge):
    return rate.variance(f"flicker_{group}", edge) / rate.total(edge)


def plans(found, rate, edge, step_s):
    """Each injected group's sources, sized at a tenth of the symbol rate."""
    sizing_hz = sources.SIZING_SHARE / rate.symbol_s
    found_plans = []
    for group, node in NODES.items():
        density, flicker = node_densities(found, group)
        found_plans.append(sources.plan(group, node, found.frequency, density, flicker,
                                        flicker_share(rate, group, edge), step_s, edge, sizing_hz,
                                        shaped=group in SHAPED))
    return found_plans


def deck_lines(found_plans):
    return [line for plan in found_plans for source in plan.sources for line in source.lines()]


def check_groups(rate, edge):
    """The groups' windowed variance must make up the elements' whole within GROUP_TOLERANCE."""
    whole = rate.total(edge) - rate.ktc
    unassigned = rate.variance(noise.UNASSIGNED, edge)
    if unassigned > GROUP_TOLERANCE * whole:
        raise InjectionError(f"the noise groups leave {unassigned / whole:.2%} of the sampled variance to elements "
                             f"in no group, over {GROUP_TOLERANCE:.0%}")
    return unassigned / whole


def check_sizing(found_plans, lines):
    return {plan.group: sources.check_plan(plan, lines) for plan in found_plans}


# ----------------------------------------------------------------------------
# Variance accounting
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Accounting:
    """Windowed variances of the sources against the .noise figures that they stand for.

    represented is what the sources must carry, model what their sizes give
    continuously and held what they give as held sequences. missing is
    the rest of the .noise variance, kT/C included, which no source carries.
    """
    represented: float
    model: float
    held: float
    missing: float

    @property
    def total(self):
        return self.represented + self.missing

    @property
    def hold_loss_db(self):
        return 10 * math.log10(self.model / self.held)

    @property
    def shape_db(self):
        return 10 * math.log10(self.represented / self.model)

    @property
    def missing_pct(self):
        return self.missing / self.total * 100

    def corrected(self, variance):
        """The histogram's variance with the held sources scaled to .noise and the missing part added."""
        return variance * self.represented / self.held + self.missing


def source_variance(rate, found, plan, edge, held):
    """The sampled variance that a group's sources give, through the tile's gain to VOUT."""
    transfer = 1.0
    if plan.node == "vin":
        transfer = noise.interpolate(found.frequency, found.vin_to_vout, rate.grid)
    return rate.windowed(plan.model(rate.grid, held) * transfer, edge)


def accounting(rate, found, found_plans, edge):
    represented = 0.0
    for plan in found_plans:
        represented += sum(rate.variance(part, edge) for part in noise.PARTS[plan.group])
        if not plan.flicker_injected:
            represented -= rate.variance(f"flicker_{plan.group}", edge)
    model = sum(source_variance(rate, found, plan, edge, False) for plan in found_plans)
    held = sum(source_variance(rate, found, plan, edge, True) for plan in found_plans)
    return Accounting(represented, model, held, rate.total(edge) - represented)


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def transient_deck(name, settings, ports, calibration, reference_na, timing, states, step_s, lines):
    title = (f"{name}: {tile.CELL} at code {calibration.code} over {len(states)} symbols of "
             f"{timing.symbol_s * 1e6:g} us with noise sources")
    deck = tile.symbols_head(title, settings, ports, calibration, reference_na, timing.symbol_s,
                             timing.state(states), timing.offset_s)
    deck.insert(deck.index(f".include {settings.header}") + 1, f".option seed={NOISE_SEED}")
    deck += ["* noise sources, sized from .noise", *lines, ""]
    deck += snr.tran_control(step_s, timing.stop(len(states)), "noise_tran.txt")
    return "\n".join(deck)


def samples(times, values, timing, count):
    """VOUT at the end of each symbol after the lead."""
    return [snr.at(times, values, timing.sample_time(index)) for index in range(LEAD_SYMBOLS, count)]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_agreement(snr_db, window_db, se_db):
    """The histogram must meet the windowed .noise figure of its own band."""
    apart = snr_db - window_db
    if abs(apart) > STANDARD_ERRORS * se_db + AGREEMENT_SLACK_DB:
        raise InjectionError(f"the histogram SNR {snr_db:.3f} dB lies {apart:+.3f} dB from the windowed .noise "
                             f"figure {window_db:.3f} dB, beyond {STANDARD_ERRORS:g} standard errors of "
                             f"{se_db:.3f} dB and {AGREEMENT_SLACK_DB:g} dB")
    return apart


def check_matched_filter(snr_db, bound_db, se_db):
    """No filter of the samples beats the matched filter by more than its spread."""
    excess = snr_db - bound_db
    if excess > STANDARD_ERRORS * se_db:
        raise InjectionError(f"the histogram SNR {snr_db:.3f} dB exceeds the matched filter's {bound_db:.3f} dB "
                             f"by more than {STANDARD_ERRORS:g} standard errors of {se_db:.3f} dB")
    return excess


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(name, settings, ports, devices, params, symbols=None):
    """Every figure of the snr bench at this corner and rate, over RECORD_SYMBOLS unless symbols is given."""
    symbols = snr.RECORD_SYMBOLS if symbols is None else symbols
    symbol_s = 1.0 / tile.symbol_rate()
    reference_na = params.dac.reference_na
    calibration = tile.calibrate(settings, ports, devices, params.q0_target_ua, reference_na, name)
    with open(settings.netlist, errors="replace") as stream:
        groups = noise.tile_groups(stream.read(), tile.CELL, devices)

    # noise-free step and window, then .noise where the samples lie
    step = snr.step_run(name, settings, ports, calibration, reference_na,
                        snr.Timing(symbol_s, lag_s=STATE_LAG_S), "step")
    found, capacitance, levels = snr.noise_run(name, settings, ports, groups, calibration, reference_na, step.level)
    rate = snr.rate(found, step.step, step.shape, symbol_s, settings.kelvin, capacitance)
    edge = snr.lower_edge(symbol_s, symbols)
    windowed = dict(snr.window_figures(found, rate, capacitance, calibration.code, edge))
    unassigned = check_groups(rate, edge)

    # sources
    tau = calibration.point.r2 * capacitance
    step_s = sources.check_step(sources.hold_step(symbol_s, tau, rate.shape.length_s), tau, rate.shape.length_s)
    offset, clearance = phase_offset(step_s, symbol_s)
    timing = snr.Timing(symbol_s, offset, STATE_LAG_S)
    found_plans = plans(found, rate, edge, step_s)
    lines = deck_lines(found_plans)
    sizing = check_sizing(found_plans, lines)

    # transient
    states = histogram.sequence(LEAD_SYMBOLS + symbols, SEQUENCE_SEED)
    folder = os.path.join(settings.folder, "noise_tran")
    deck = transient_deck(name, settings, ports, calibration, reference_na, timing, states, step_s, lines)
    bench.run(deck, folder, "noise_tran", outputs=("noise_tran.txt",), limit_s=NOISE_RUN_LIMIT_S)
    times, values = snr.read_transient(os.path.join(folder, "noise_tran.txt"))
    found_histogram = histogram.histogram(samples(times, values, timing, len(states)), states[LEAD_SYMBOLS:])

    # figures
    books = accounting(rate, found, found_plans, edge)
    half = (found_histogram.mu1 - found_histogram.mu0) / 2
    snr_db = noise.snr_db(half, books.corrected(found_histogram.sigma ** 2))
    se_db = found_histogram.se_db
    apart = check_agreement(snr_db, windowed["snr_window_db"], se_db)
    excess = check_matched_filter(snr_db, windowed["snr_mf_db"], se_db)
    return figures(found_histogram, snr_db, books, windowed, apart, excess, found_plans, sizing, step_s, tau,
                   clearance, unassigned, levels, symbols)


def figures(found_histogram, snr_db, books, windowed, apart, excess, found_plans, sizing, step_s, tau, clearance,
            unassigned, levels, symbols):
    result = [("snr_db", snr_db),
              ("snr_se_db", found_histogram.se_db),
              ("ber", histogram.ber(10 ** (snr_db / 10))),
              ("symbols", symbols),
              ("count_0", found_histogram.count_0),
              ("count_1", found_histogram.count_1),
              ("mu0_mv", found_histogram.mu0 * 1e3),
              ("mu1_mv", found_histogram.mu1 * 1e3),
              ("sigma_uv", found_histogram.sigma * 1e6),
              ("histogram_snr_db", found_histogram.snr_db),
              ("hold_loss_db", books.hold_loss_db),
              ("shape_db", books.shape_db),
              ("missing_pct", books.missing_pct),
              ("sensor_dc_na", frontend.SENSOR_BIAS_A * 1e9),
              ("window_apart_db", apart),
              ("mf_excess_db", excess),
              ("trrandom_step_ns", step_s * 1e9),
              ("tau_us", tau * 1e6),
              ("clearance_pct", clearance * 100),
              ("unassigned_pct", unassigned * 100),
              ("sources", sum(len(plan.sources) for plan in found_plans)),
              ("vout_leak_mv", levels[0] * 1e3),
              ("vout_held_mv", levels[1] * 1e3)]
    for plan in found_plans:
        result += [(f"{plan.group}_flicker_share_pct", plan.flicker_share * 100),
                   (f"{plan.group}_flicker_injected", int(plan.flicker_injected)),
                   (f"{plan.group}_sizing_error_pct", sizing[plan.group] * 100),
                   (f"{plan.group}_fit_error_pct", plan.fit_error * 100)]
    return result + list(windowed.items())
