# ============================================================================
# sources.py: trrandom noise sources sized from .noise
# ============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

from goose_bias.analysis import frontend, noise
from goose_bias.analysis.bench import BenchError

# A held source loses sampled variance as its step grows against the
# integrator's time constant and its window; at 0.046 of the shorter the
# loss stays under 2 % (0.1 dB)
HOLD_RULE       = 0.046

# groups are sized at a tenth of the symbol rate, inside the window's main lobe
SIZING_SHARE    = 0.1

# injected densities must meet .noise within this at the sizing frequency
SIZING_TOLERANCE = 0.01

# flicker of a group is injected at or above this share of the sampled variance
FLICKER_SHARE   = 0.01

# Flicker is fitted up to where it falls under this share of the group's
# white density, with one RC source a decade from the band's lower edge
FLICKER_FLOOR   = 0.01
FIT_PER_DECADE  = 10

# The bias group's white part falls behind the mirror's gate filter, so it
# is a white source plus one through an RC, fitted from the band's lower edge
# to where the hold has taken a tenth of a source's density
SHAPE_TOP       = 0.25
SHAPE_CORNERS   = 61
NEGLIGIBLE      = 1e-9

# Every source is a trrandom voltage into a G element, through one RC where
# it is shaped. ngspice 45 steps a trrandom current at n times its step but a
# trrandom voltage at the running sum of its steps, so the two kinds' steps
# differ by rounding and their near meeting stalled the time step. A
# current source also stops drawing once a step misses its own grid. 1 nS puts
# a source's node near 0.1 V, far above the transient's vntol.
GAIN_S          = 1e-9
SHAPED_OHM      = 1e6

NODE_PREFIX     = "noise_"

SourceError = BenchError


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

def hold_limit(tau_s, window_s):
    """The longest step that the hold rule allows against R2 C2 and the window."""
    tau_s = frontend._positive(tau_s, "R2 C2")
    window_s = frontend._positive(window_s, "integration window")
    return HOLD_RULE * min(tau_s, window_s)


def hold_step(symbol_s, tau_s, window_s):
    """The longest step within the hold rule that divides the symbol, so every symbol sees one phase."""
    symbol_s = frontend._positive(symbol_s, "symbol time")
    return symbol_s / math.ceil(symbol_s / hold_limit(tau_s, window_s) * (1 - 1e-12))


def check_step(step_s, tau_s, window_s):
    """A step over the hold rule reads the SNR high, so it stops the bench."""
    limit = hold_limit(tau_s, window_s)
    if frontend._positive(step_s, "trrandom step") > limit * (1 + 1e-9):
        raise SourceError(f"trrandom step {step_s * 1e9:.4g} ns exceeds {HOLD_RULE} of the shorter of R2 C2 "
                          f"({tau_s * 1e6:.4g} us) and the window ({window_s * 1e6:.4g} us), {limit * 1e9:.4g} ns")
    return step_s


def hold_factor(frequency, step_s):
    """A held sequence's density over its low-frequency value, sinc^2(f dt)."""
    return np.sinc(np.asarray(frequency, dtype=float) * step_s) ** 2


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def white_sigma(density, step_s):
    """The standard deviation of a held Gaussian sequence of one-sided density S, sqrt(S / (2 dt))."""
    density = frontend._positive(density, "density")
    return math.sqrt(density / (2.0 * frontend._positive(step_s, "trrandom step")))


@dataclass(frozen=True)
class Source:
    """A held Gaussian voltage of sigma, through one RC where corner_hz is given, into a G element at node."""
    name: str
    group: str
    node: str
    sigma: float
    step_s: float
    corner_hz: float = None
    gain_s: float = GAIN_S

    @property
    def low_density(self):
        """The injected current density well below the corner and 1/dt, in A^2/Hz."""
        return 2.0 * (self.sigma * self.gain_s) ** 2 * self.step_s

    def density(self, frequency, held=True):
        frequency = np.asarray(frequency, dtype=float)
        found = np.full(frequency.shape, self.low_density)
        if self.corner_hz is not None:
            found = found / (1.0 + (frequency / self.corner_hz) ** 2)
        return found * hold_factor(frequency, self.step_s) if held else found

    def lines(self):
        source = f"{NODE_PREFIX}{self.name}"
        lines = [f"V{self.name} {source} 0 DC 0 TRRANDOM(2 {self.step_s:.10g} 0 {self.sigma:.10g} 0)"]
        if self.corner_hz is not None:
            filtered = f"{source}_rc"
            capacitance = 1.0 / (2.0 * math.pi * SHAPED_OHM * self.corner_hz)
            lines += [f"R{self.name} {source} {filtered} {SHAPED_OHM:.10g}",
                      f"C{self.name} {filtered} 0 {capacitance:.10g}"]
            source = filtered
        return lines + [f"G{self.name} 0 {self.node} {source} 0 {self.gain_s:.10g}"]


def white_source(name, group, node, density, step_s, gain_s=GAIN_S):
    """A source whose current density at node is density."""
    return Source(name, group, node, white_sigma(density, step_s) / gain_s, step_s, None, gain_s)


def shaped_source(name, group, node, density, corner_hz, step_s, gain_s=GAIN_S):
    """A source whose current density is density / (1 + (f / corner_hz)^2)."""
    corner_hz = frontend._positive(corner_hz, "RC corner")
    return Source(name, group, node, white_sigma(density, step_s) / gain_s, step_s, corner_hz, gain_s)


# ----------------------------------------------------------------------------
# Deck lines read back
# ----------------------------------------------------------------------------

NUMBER    = r"([-+0-9.eE]+)"
DRIVE     = re.compile(rf"^V(\S+) (\S+) 0 DC 0 TRRANDOM\(2 {NUMBER} 0 {NUMBER} 0\)$")
RESISTOR  = re.compile(rf"^R(\S+) (\S+) (\S+) {NUMBER}$")
CAPACITOR = re.compile(rf"^C(\S+) (\S+) 0 {NUMBER}$")
GAIN      = re.compile(rf"^G(\S+) 0 (\S+) (\S+) 0 {NUMBER}$")


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise SourceError(f"source line {line!r}: {word!r} is no number") from None
    if not math.isfinite(value) or value <= 0:
        raise SourceError(f"source line {line!r}: {word} must be above zero")
    return value


def read_sources(lines):
    """The sources that a deck's lines hold, read from the lines alone.

    A wrong amplitude, step or RC in the deck then shows against .noise
    whatever the sizing meant. A line that fits no source fails.
    """
    tables = {DRIVE: {}, RESISTOR: {}, CAPACITOR: {}, GAIN: {}}
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        for pattern, table in tables.items():
            match = pattern.match(line)
            if match:
                if match.group(1) in table:
                    raise SourceError(f"source {match.group(1)} has two {line[0]} lines")
                table[match.group(1)] = (match.groups()[1:], line)
                break
        else:
            raise SourceError(f"source line {line!r} is unreadable")

    drives, resistors, capacitors, gains = tables.values()
    found = []
    for name, ((source, step, sigma), line) in sorted(drives.items()):
        if name not in gains:
            raise SourceError(f"source {name} drives no G element")
        (node, sense, gain), gain_line = gains[name]
        corner = None
        if name in resistors or name in capacitors:
            if name not in resistors or name not in capacitors:
                raise SourceError(f"shaped source {name} lacks its R or C line")
            (one, two, ohm), resistor_line = resistors[name]
            (filtered, farad), capacitor_line = capacitors[name]
            if one != source or two != filtered or sense != filtered:
                raise SourceError(f"shaped source {name}: its R, C and G lines do not form one RC into a G element")
            corner = 1.0 / (2.0 * math.pi * _number(ohm, resistor_line) * _number(farad, capacitor_line))
        elif sense != source:
            raise SourceError(f"source {name}: its G element senses {sense}, not {source}")
        found.append(Source(name, "", node, _number(sigma, line), _number(step, line), corner,
                            _number(gain, gain_line)))
    for table in (resistors, capacitors, gains):
        stray = sorted(set(table) - set(drives))
        if stray:
            raise SourceError(f"source lines {', '.join(stray)} belong to no trrandom drive")
    return found


def injected_density(lines, node, frequency, held=False):
    """The current density that the source lines put into node."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros(frequency.shape)
    for source in read_sources(lines):
        if source.node == node:
            total = total + source.density(frequency, held)
    return total


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def lorentzian(frequency, corner_hz):
    return 1.0 / (1.0 + (np.asarray(frequency, dtype=float) / corner_hz) ** 2)


def fit_grid(low_hz, high_hz):
    if not 0 < low_hz < high_hz:
        raise SourceError(f"fit band {low_hz:g} to {high_hz:g} Hz is empty")
    count = max(2, int(FIT_PER_DECADE * math.log10(high_hz / low_hz)) + 1)
    return np.logspace(math.log10(low_hz), math.log10(high_hz), count)


def _relative_fit(columns, target):
    """Non-negative weights of the columns that fit target in relative terms."""
    weights, _ = nnls(columns / target[:, None], np.ones(target.size))
    model = columns @ weights
    return weights, float(np.max(np.abs(model / target - 1)))


def decade_corners(low_hz, top_hz):
    """One corner a decade from the band's lower edge, the last at or above top_hz."""
    count = max(1, math.ceil(math.log10(max(top_hz, low_hz) / low_hz) - 1e-9) + 1)
    return [low_hz * 10.0 ** index for index in range(count)]


def fit_decades(frequency, density, low_hz, top_hz):
    """Lorentzians, one a decade, fitted to a flicker density from low_hz to top_hz; (corner, density) pairs."""
    corners = decade_corners(low_hz, top_hz)
    grid = fit_grid(low_hz, max(top_hz, 10 * low_hz))
    target = noise.interpolate(frequency, density, grid)
    if np.any(target <= 0):
        raise SourceError("the flicker density is zero inside its band, so no decade can be fitted")
    columns = np.stack([lorentzian(grid, corner) for corner in corners], axis=1)
    weights, worst = _relative_fit(columns, target)
    return [(corner, float(weight)) for corner, weight in zip(corners, weights) if weight > 0], worst


def fit_shape(frequency, density, low_hz, high_hz):
    """A white floor plus one Lorentzian fitted to a falling density; (floor, height, corner) and the worst error."""
    grid = fit_grid(low_hz, high_hz)
    target = noise.interpolate(frequency, density, grid)
    if np.any(target <= 0):
        raise SourceError("the shaped density is zero inside its band")
    best = None
    for corner in np.logspace(math.log10(low_hz), math.log10(high_hz), SHAPE_CORNERS):
        columns = np.stack([np.ones(grid.size), lorentzian(grid, corner)], axis=1)
        weights, worst = _relative_fit(columns, target)
        if best is None or worst < best[1]:
            best = ((float(weights[0]), float(weights[1]), float(corner)), worst)
    return best


def flicker_top(frequency, flicker, white, low_hz):
    """The first frequency above low_hz where flicker falls under FLICKER_FLOOR of the white density."""
    above = frequency > low_hz
    under = above & (np.asarray(flicker) < FLICKER_FLOOR * np.asarray(white))
    if not np.any(under):
        return float(frequency[-1])
    return float(frequency[np.argmax(under)])


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """One group's sources and the .noise density that they must meet at the sizing frequency.

    density and flicker are the group's .noise densities at its node on the
    noise run's grid, as currents. With flicker under FLICKER_SHARE of the
    sampled variance, the sources carry the white part alone.
    """
    group: str
    node: str
    frequency: object
    density: object
    flicker: object
    flicker_share: float
    sizing_hz: float
    sources: tuple
    fit_error: float

    @property
    def flicker_injected(self):
        return self.flicker_share >= FLICKER_SHARE

    @property
    def represented(self):
        """The part of the group's .noise density that the sources stand for."""
        return self.density if self.flicker_injected else self.density - self.flicker

    def target(self):
        return float(noise.interpolate(self.frequency, self.represented, [self.sizing_hz])[0])

    def model(self, frequency, held=False):
        """The sources' own current density at the node, from their sizes."""
        total = np.zeros(np.asarray(frequency, dtype=float).shape)
        for source in self.sources:
            total = total + source.density(frequency, held)
        return total


def plan(group, node, frequency, density, flicker, flicker_share, step_s, low_hz, sizing_hz, shaped=False):
    """The trrandom sources of one group at its node, sized to its .noise density at sizing_hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    white = density - flicker
    if np.any(white <= 0):
        raise SourceError(f"group {group}: the flicker density exceeds the group's whole density")
    found = Plan(group, node, frequency, density, flicker, flicker_share, sizing_hz, (), 0.0)
    sources, worst = [], 0.0

    # flicker, one RC source a decade
    if found.flicker_injected:
        decades, worst = fit_decades(frequency, flicker, low_hz, flicker_top(frequency, flicker, white, low_hz))
        sources += [shaped_source(f"{group}_flicker{index}", group, node, height, corner, step_s)
                    for index, (corner, height) in enumerate(decades)]

    # white part, which meets the group's density at the sizing frequency
    rest = found.target() - sum(float(source.density([sizing_hz], held=False)[0]) for source in sources)
    if rest <= 0:
        raise SourceError(f"group {group}: the flicker sources exceed the group's density at {sizing_hz:g} Hz")
    if shaped:
        (floor, height, corner), shape_error = fit_shape(frequency, white, low_hz, SHAPE_TOP / step_s)
        scale = rest / (floor + height * float(lorentzian(sizing_hz, corner)))
        # NNLS leaves a part a rounding error above zero where the density has none
        if floor > NEGLIGIBLE * height:
            sources.append(white_source(f"{group}_white", group, node, floor * scale, step_s))
        if height > NEGLIGIBLE * floor:
            sources.append(shaped_source(f"{group}_shaped", group, node, height * scale, corner, step_s))
        worst = max(worst, shape_error)
    else:
        sources.append(white_source(f"{group}_white", group, node, rest, step_s))
    return Plan(group, node, frequency, density, flicker, flicker_share, sizing_hz, tuple(sources), worst)


def check_plan(found, lines):
    """The density that the deck's lines put into the group's node must meet .noise at the sizing frequency."""
    own = [line for line in lines if line.split() and line.split()[0][1:].startswith(f"{found.group}_")]
    injected = float(injected_density(own, found.node, [found.sizing_hz])[0])
    target = found.target()
    if abs(injected / target - 1) > SIZING_TOLERANCE:
        raise SourceError(f"group {found.group}: the deck injects {injected:.4g} A^2/Hz at {found.node} at "
                          f"{found.sizing_hz:g} Hz, against {target:.4g} from .noise")
    return injected / target - 1
