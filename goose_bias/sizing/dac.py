# ============================================================================
# dac.py: unit, reference, cascode and replica sizing of bias_dac
# ============================================================================

import argparse
import dataclasses
import math
import os
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

from goose_bias import kit
from goose_bias.blocks.bias_dac import BITS, BiasDac, schematic
from goose_bias.primitives.mirror_array import frame_of
from goose_bias.sizing import spice
from goose_bias.sizing.spice import SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUTPUT = os.path.join(ROOT, "params", "sizing", "dac.py")
COMMAND = "python3 -m goose_bias.sizing.dac"
DEFAULT_SEED = 1

# ----------------------------------------------------------------------------
# Starting point
# ----------------------------------------------------------------------------

# The sized fields start from the same values on every run, so that the
# result does not depend on the module that the last run generated.
STARTING = BiasDac(
    name                     = "bias_dac",
    lsb_na                   = 5.0,
    unit_width_um            = 2.5,
    unit_length_um           = 10.0,
    reference_units          = 8,
    mirror_rows              = 3,
    cascode_width_um         = 1.0,
    cascode_length_um        = 4.0,
    cascode_rows             = 5,
    switch_width_um          = 0.3,
    switch_length_um         = 0.13,
    switch_rows              = 3,
    replica_bottom_width_um  = 0.3,
    replica_bottom_length_um = 10.0,
    replica_bottom_series    = 2,
    turnaround_width_um      = 1.0,
    turnaround_length_um     = 10.0,
    turnaround_fingers       = 2,
)

# ----------------------------------------------------------------------------
# Targets and kit figures
# ----------------------------------------------------------------------------

# unit mismatch
STEP_UNITS        = 2 ** BITS - 1            # units that change between codes 63 and 64
Z_TARGET          = 4.0
A_VT_V_UM         = 3.9e-3
GM_ID_PER_V       = 31.0
UNIT_LENGTHS_UM   = (5.0, 6.0, 7.0, 8.0, 9.0, 10.0)
UNIT_SAMPLES      = 1000
UNIT_DRAIN_V      = 0.2
SIZE_STEP_UM      = 0.01
WIDTH_RANGE_UM    = (kit.MOS_RECTANGLE_WIDTH_UM, kit.MOS_WIDTH_UM[1])

# reference ratio and bias path noise
REFERENCE_UNITS   = (8, 16, 32, 64)
REFERENCE_LIMIT_A = 0.32e-6
CODE              = 64
HOLD_V            = 0.7
NOISE_CORNERS     = ("tt", "fast")
NOISE_SWEEP_HZ    = (10.0, 10e6)
NOISE_PER_DECADE  = 20
NOISE_BAND_HZ     = (10e3, 100e3)
INTEGRATION_S     = 10e-6
THERMAL_V         = 1.380649e-23 * 300.15 / 1.602176634e-19
BIAS_DIODE_A      = 0.3e-6
BIAS_RESISTOR_OHM = 1e6
BIAS_BUDGET       = {"tt": 0.17e-26, "fast": 0.18e-26}
RB_TERM           = {"tt": 1.66e-26, "fast": 1.84e-26}
OTHER_TERMS       = {"tt": 2.50e-26, "fast": 2.63e-26}

# cascode length
COMPLIANCE_SPAN_V = (0.3, 1.0)
COMPLIANCE_POINTS = 15
COMPLIANCE_TARGET = 0.01
COMPLIANCE_LIMIT  = 0.02
CASCODE_WIDTHS_UM = (0.3, 0.5, 1.0)
CASCODE_RANGE_UM  = (0.5, 10.0)

# replica bottom
DRAIN_FLOOR_V     = 0.130
DRAIN_MARGIN_V    = 0.020
REPLICA_OPTIONS   = ((2, 0.3, 10.0), (2, 0.3, 5.0), (2, 0.5, 10.0), (1, 0.3, 10.0),
                     (2, 1.0, 10.0), (1, 0.3, 5.0), (1, 0.5, 10.0), (1, 1.0, 10.0))


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def step_spread_lsb(sigma_unit, units=STEP_UNITS):
    """Spread of the code 63 to 64 step, in LSB, for a relative unit spread."""
    return math.sqrt(units) * sigma_unit


def z_score(sigma_unit, units=STEP_UNITS):
    if not sigma_unit > 0:
        raise SizingError(f"unit spread {sigma_unit!r} must be positive")
    return 1.0 / step_spread_lsb(sigma_unit, units)


def sigma_for_z(z, units=STEP_UNITS):
    return 1.0 / (z * math.sqrt(units))


def hand_sigma(width_um, length_um):
    """Pelgrom figure of the relative unit spread in weak inversion."""
    return GM_ID_PER_V * A_VT_V_UM / math.sqrt(width_um * length_um)


def on_grid(value):
    return round(round(value / kit.GRID_UM) * kit.GRID_UM, 3)


def snap_up(value, step=SIZE_STEP_UM):
    steps = math.ceil(round(value / step, 6))
    return round(steps * step, 3)


def transfer_to_input():
    """Power gain from the DAC's output current to the current at VIN, through Qd and Rb."""
    return (THERMAL_V / (BIAS_DIODE_A * BIAS_RESISTOR_OHM)) ** 2


def equivalent_density(frequency, density, integration_s=INTEGRATION_S):
    """White density that an integrate-and-dump over integration_s sees as the same power."""
    corner = 0.1 / integration_s
    low = np.geomspace(frequency[0], corner, 4000)
    high = np.arange(corner, frequency[-1], 0.005 / integration_s)
    grid = np.concatenate([low, high[1:]])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    power = np.trapezoid(values * np.sinc(grid * integration_s) ** 2, grid)
    return float(2.0 * integration_s * power)


def mirror_area_um2(params):
    """Outline of the mirror array inside its ring, from the primitive's own frame."""
    right, top = frame_of(params.mirror).ring_corner
    return right * top


def deviation(currents):
    currents = np.abs(np.asarray(currents, dtype=float))
    if currents.size < 2 or not np.all(currents > 0):
        raise SizingError("a compliance sweep needs at least two non-zero currents")
    return float((currents.max() - currents.min()) / currents.min())


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class UnitCandidate:
    width_um: float
    length_um: float
    sigma: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def z(self):
        return z_score(self.sigma)


@dataclass(frozen=True)
class ReferenceCandidate:
    units: int
    input_density: dict        # corner: judged density at VIN (A^2/Hz)

    @property
    def reference_a(self):
        return self.units * STARTING.lsb_na * 1e-9

    def meets(self, corner="tt"):
        return self.input_density[corner] <= BIAS_BUDGET[corner]


@dataclass(frozen=True)
class CascodeCandidate:
    width_um: float
    length_um: float
    deviations: dict           # corner: compliance deviation

    @property
    def worst(self):
        return max(self.deviations.values())

    @property
    def meets(self):
        return self.worst <= COMPLIANCE_TARGET


@dataclass(frozen=True)
class ReplicaCandidate:
    series: int
    width_um: float
    length_um: float
    drains: dict               # corner: mirror drain voltage

    def holds(self, margin=0.0):
        return (min(self.drains.values()) >= DRAIN_FLOOR_V
                and self.drains["fast"] >= DRAIN_FLOOR_V + margin)


def least_area(candidates, z_target=Z_TARGET):
    """The unit of least gate area whose z-score meets the target; longer L breaks a tie."""
    passing = [candidate for candidate in candidates if candidate.z >= z_target]
    if not passing:
        raise SizingError(f"no unit candidate reaches z = {z_target}")
    return min(passing, key=lambda candidate: (round(candidate.area_um2, 6), -candidate.length_um))


def choose_reference(candidates, corner="tt"):
    """The smallest reference group within the budget, or the quietest one if none is."""
    allowed = [candidate for candidate in candidates if candidate.reference_a <= REFERENCE_LIMIT_A * (1 + 1e-9)]
    if not allowed:
        raise SizingError("no reference group stays within the IREF limit")
    meeting = [candidate for candidate in allowed if candidate.meets(corner)]
    if meeting:
        return min(meeting, key=lambda candidate: candidate.units)
    return min(allowed, key=lambda candidate: (candidate.input_density[corner], candidate.units))


def choose_cascode(candidates):
    """The shortest cascode within the target, narrower W on a tie; else the smallest worst case."""
    if not candidates:
        raise SizingError("no cascode candidate")
    meeting = [candidate for candidate in candidates if candidate.meets]
    if meeting:
        return min(meeting, key=lambda candidate: (candidate.length_um, candidate.width_um))
    return min(candidates, key=lambda candidate: (candidate.worst, candidate.length_um, candidate.width_um))


def choose_replica(candidates, margin=DRAIN_MARGIN_V):
    """The replica bottom with the lowest fast drain level that still holds the floor with margin."""
    holding = [candidate for candidate in candidates if candidate.holds(margin)]
    if not holding:
        raise SizingError(f"no replica bottom holds the mirror drains at {DRAIN_FLOOR_V * 1e3:.0f} mV "
                          f"plus {margin * 1e3:.0f} mV at fast")
    return min(holding, key=lambda candidate: candidate.drains["fast"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def unit_deck(width_um, length_um, units, seed):
    """Units on one gate, each its own instance so that the kit draws its own mismatch."""
    lines = [f"unit mismatch, {units} sg13_lv_nmos {width_um:g}/{length_um:g} um at {STARTING.lsb_na:g} nA",
             f".option seed={seed}",
             ".lib cornerMOSlv.lib mos_tt_mismatch",
             "",
             "* reference diode without mismatch",
             f"Iref 0 gate dc {STARTING.lsb_na:g}n",
             f"Xref gate gate 0 0 sg13_lv_nmos w={width_um:g}u l={length_um:g}u ng=1 m=1 mm_ok=0",
             f"Vdrain drain 0 dc {UNIT_DRAIN_V:g}",
             ""]
    for index in range(units):
        lines.append(f"Vu{index} drain d{index} dc 0")
        lines.append(f"Xu{index} d{index} gate 0 0 sg13_lv_nmos w={width_um:g}u l={length_um:g}u ng=1 m=1")
    lines += ["", ".control", "set num_threads=1", "op", "print v(gate)"]
    for first in range(0, units, 20):
        lines.append("print " + " ".join(f"i(vu{index})" for index in range(first, min(units, first + 20))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_nets(code):
    if not 0 <= code < 2 ** BITS:
        raise SizingError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return " ".join("high" if code >> bit & 1 else "0" for bit in range(BITS))


def bench(params, corner, code=CODE):
    """The DAC at one corner with IOUT held by a source and its current sensed as a voltage."""
    section, diodes, supply = spice.CORNERS[corner]
    return "\n".join([
        f"bias_dac sizing bench, {corner}, code {code}",
        f".lib cornerMOSlv.lib {section}",
        f".lib cornerDIO.lib {diodes}",
        schematic(params),
        f"Vdd vdd 0 dc {supply:g}",
        f"Vhigh high 0 dc {supply:g}",
        f"Iref vdd iref dc {params.reference_na:g}n ac 1",
        f"X1 iref {code_nets(code)} iout vdd 0 {params.name}",
        f"Vout iout 0 dc {HOLD_V:g}",
        "Hsense sense 0 Vout 1",
        ""])


def compliance_deck(params, corner):
    low, high = COMPLIANCE_SPAN_V
    step = (high - low) / (COMPLIANCE_POINTS - 1)
    return bench(params, corner) + "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        "print v(x1.m6) v(iref) i(vout)",
        f"dc vout {low:g} {high:g} {step:g}",
        "wrdata compliance.txt i(vout)",
        ".endc",
        ".end"]) + "\n"


def noise_deck(params, corner):
    low, high = NOISE_SWEEP_HZ
    return bench(params, corner) + "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        "print i(vout)",
        f"noise v(sense) Iref dec {NOISE_PER_DECADE} {low:g} {high:g}",
        "* noise leaves its integrated plot current, so the spectrum is one plot back",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runs:
    """Every run of one sizing in its own folder, with names by count."""

    def __init__(self, folder, seed):
        self.folder = spice.prepare(folder)
        self.seed = seed
        self.count = 0
        self.unit_cache = {}

    def run(self, stage, deck):
        self.count += 1
        name = f"{self.count:04d}_{stage}"
        return name, spice.run(self.folder, name, deck)

    def unit_sigma(self, width_um, length_um, units=UNIT_SAMPLES):
        key = (round(width_um, 6), round(length_um, 6), units)
        if key not in self.unit_cache:
            name, log = self.run("unit", unit_deck(width_um, length_um, units, self.seed))
            currents = unit_currents(log, units)
            self.unit_cache[key] = float(np.std(currents, ddof=1) / np.mean(currents))
        return self.unit_cache[key]

    def table_path(self, name):
        """The fixed name that a deck's wrdata writes, cleared so that no earlier table is read."""
        path = os.path.join(self.folder, name)
        if os.path.exists(path):
            os.remove(path)
        return path

    def compliance(self, params, corner):
        path = self.table_path("compliance.txt")
        name, log = self.run(f"compliance_{corner}", compliance_deck(params, corner))
        operating = spice.values(log, ["v(x1.m6)", "v(iref)", "i(vout)"])
        axis, currents = spice.table(path, 1, rows=COMPLIANCE_POINTS)
        os.replace(path, os.path.join(self.folder, f"{name}.txt"))
        expected = np.linspace(*COMPLIANCE_SPAN_V, COMPLIANCE_POINTS)
        if not np.allclose(axis, expected, atol=1e-6):
            raise SizingError(f"{name}: the sweep ran over {axis[0]:g} to {axis[-1]:g} V, "
                              f"not {expected[0]:g} to {expected[-1]:g} V")
        return {"drain": operating["v(x1.m6)"], "diode": operating["v(iref)"],
                "current": abs(operating["i(vout)"]), "deviation": deviation(currents[:, 0])}

    def noise(self, params, corner):
        path = self.table_path("noise.txt")
        name, log = self.run(f"noise_{corner}", noise_deck(params, corner))
        current = abs(spice.values(log, ["i(vout)"])["i(vout)"])
        frequency, magnitude = spice.table(path, 1)
        os.replace(path, os.path.join(self.folder, f"{name}.txt"))
        decades = math.log10(NOISE_SWEEP_HZ[1] / NOISE_SWEEP_HZ[0])
        if frequency.size < decades * NOISE_PER_DECADE or np.any(magnitude <= 0):
            raise SizingError(f"{name}: the noise spectrum holds {frequency.size} points or non-positive values")
        return current, frequency, magnitude[:, 0] ** 2


def unit_currents(log, units):
    names = [f"i(vu{index})" for index in range(units)]
    found = spice.values(log, names)
    currents = np.abs(np.array([found[name] for name in names]))
    if not np.all(currents > 0):
        raise SizingError("a unit carries no current")
    return currents


# ----------------------------------------------------------------------------
# a. Unit W and L
# ----------------------------------------------------------------------------

def unit_width(runs, length_um, z_target=Z_TARGET):
    """Least width on the size step whose unit spread meets z_target at this length, or None."""
    target = sigma_for_z(z_target)
    low_limit, high_limit = WIDTH_RANGE_UM

    def excess(width_um):
        return runs.unit_sigma(width_um, length_um) - target

    # bracket around the hand figure
    guess = (GM_ID_PER_V * A_VT_V_UM / target) ** 2 / length_um
    low = min(max(0.8 * guess, low_limit), high_limit)
    high = min(max(1.25 * guess, low_limit), high_limit)
    while excess(low) < 0 and low > low_limit:
        low = max(low / 1.25, low_limit)
    while excess(high) > 0:
        if high >= high_limit:
            return None
        high = min(high * 1.25, high_limit)
    if excess(low) < 0:
        return low_limit
    root = optimize.brentq(excess, low, high, xtol=SIZE_STEP_UM / 5)

    # on the grid, one step up at a time if the snapped point still misses
    width = snap_up(root)
    for _ in range(20):
        if excess(width) <= 0:
            return width
        width = round(width + SIZE_STEP_UM, 3)
    raise SizingError(f"no width near {root:.3f} um meets z = {z_target} at L = {length_um} um")


def size_unit(runs):
    candidates = []
    for length in UNIT_LENGTHS_UM:
        width = unit_width(runs, length)
        if width is not None:
            candidates.append(UnitCandidate(width, length, runs.unit_sigma(width, length)))
    return candidates, least_area(candidates)


# ----------------------------------------------------------------------------
# b. Reference ratio
# ----------------------------------------------------------------------------

def size_reference(runs, params):
    rows = []
    for units in REFERENCE_UNITS:
        trial = dataclasses.replace(params, reference_units=units)
        figures = {}
        for corner in NOISE_CORNERS:
            current, frequency, density = runs.noise(trial, corner)
            at = {hz: float(np.exp(np.interp(np.log(hz), np.log(frequency), np.log(density))))
                  for hz in NOISE_BAND_HZ}
            equivalent = equivalent_density(frequency, density)
            judged = equivalent * transfer_to_input()
            figures[corner] = dict(current=current, low=at[NOISE_BAND_HZ[0]], high=at[NOISE_BAND_HZ[1]],
                                   equivalent=equivalent, judged=judged)
        rows.append((ReferenceCandidate(units, {corner: figures[corner]["judged"] for corner in NOISE_CORNERS}),
                     figures))
    return rows, choose_reference([candidate for candidate, _ in rows])


# ----------------------------------------------------------------------------
# c. Cascode length
# ----------------------------------------------------------------------------

def cascode_deviations(runs, params, width_um, length_um):
    trial = dataclasses.replace(params, cascode_width_um=width_um, cascode_length_um=length_um)
    return {corner: runs.compliance(trial, corner)["deviation"] for corner in spice.CORNERS}


def cascode_for_width(runs, params, width_um):
    """The shortest length on the size step within the target, or the length of least worst case."""
    cache = {}

    # The block takes lengths on the kit's grid only, so the solvers see a staircase
    def worst(length_um):
        key = on_grid(length_um)
        if key not in cache:
            cache[key] = cascode_deviations(runs, params, width_um, key)
        return max(cache[key].values())

    low, high = CASCODE_RANGE_UM
    if worst(high) > COMPLIANCE_TARGET:
        found = optimize.minimize_scalar(worst, bounds=(low, high), method="bounded",
                                         options={"xatol": kit.GRID_UM})
        below = max(low, math.floor(round(found.x / SIZE_STEP_UM, 6)) * SIZE_STEP_UM)
        above = min(high, snap_up(found.x))
        length = min((round(below, 3), round(above, 3)), key=lambda value: (worst(value), value))
    elif worst(low) <= COMPLIANCE_TARGET:
        length = low
    else:
        root = optimize.brentq(lambda value: worst(value) - COMPLIANCE_TARGET, low, high, xtol=kit.GRID_UM)
        length = snap_up(root)
        for _ in range(20):
            if worst(length) <= COMPLIANCE_TARGET:
                break
            length = round(length + SIZE_STEP_UM, 3)
        else:
            raise SizingError(f"no cascode length near {root:.3f} um meets the target at W = {width_um} um")
    worst(length)
    return CascodeCandidate(width_um, length, cache[on_grid(length)])


def size_cascode(runs, params):
    candidates = [cascode_for_width(runs, params, width) for width in CASCODE_WIDTHS_UM]
    return candidates, choose_cascode(candidates)


# ----------------------------------------------------------------------------
# d. Replica bottom
# ----------------------------------------------------------------------------

def replica_levels(runs, params, option=None):
    if option is not None:
        series, width, length = option
        params = dataclasses.replace(params, replica_bottom_series=series, replica_bottom_width_um=width,
                                     replica_bottom_length_um=length)
    figures = {corner: runs.compliance(params, corner) for corner in spice.CORNERS}
    candidate = ReplicaCandidate(params.replica_bottom_series, params.replica_bottom_width_um,
                                 params.replica_bottom_length_um,
                                 {corner: figures[corner]["drain"] for corner in figures})
    return candidate, figures


def size_replica(runs, params):
    """Keep the starting bottom while it holds the drains with margin, else take the lowest that does."""
    start, _ = replica_levels(runs, params)
    if start.holds(DRAIN_MARGIN_V):
        return [start], start, False
    candidates = [replica_levels(runs, params, option)[0] for option in REPLICA_OPTIONS]
    return candidates, choose_replica(candidates), True


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def rule(title):
    print()
    print(title)
    print("-" * len(title))


def module_text(command, notes):
    lines = [
        "# " + "=" * 76,
        "# dac.py: bias DAC sizes chosen by the sizing run",
        "# " + "=" * 76,
        f"# Generated by `{command}`; run it again rather than editing.",
        ""]
    for block in notes:
        comments, constants = block
        lines += [f"# {line}" for line in comments]
        lines += [f"{name:<25}= {value!r}" for name, value in constants]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the bias DAC's units, reference, cascodes and replica")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="ngspice seed of the mismatch runs")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    started = time.perf_counter()
    runs = Runs(os.path.join(ROOT, "build", "sizing", f"dac_seed{arguments.seed}"), arguments.seed)
    print(f"command = {command}")
    print(f"run_folder = {os.path.relpath(runs.folder, ROOT)}")

    # a. unit
    rule("a. Unit W and L")
    units, unit = size_unit(runs)
    print(f"target: z >= {Z_TARGET:g}, so sigma_u <= {100 * sigma_for_z(Z_TARGET):.3f} %; "
          f"{UNIT_SAMPLES} units at {STARTING.lsb_na:g} nA, drains at {UNIT_DRAIN_V:g} V, "
          f"mos_tt_mismatch, seed {arguments.seed}")
    print(f"{'W (um)':>8} {'L (um)':>8} {'area (um2)':>11} {'sigma_u (%)':>12} {'hand (%)':>9} "
          f"{'step (LSB)':>11} {'z':>6}")
    for candidate in units:
        print(f"{candidate.width_um:>8.2f} {candidate.length_um:>8.2f} {candidate.area_um2:>11.2f} "
              f"{100 * candidate.sigma:>12.3f} {100 * hand_sigma(candidate.width_um, candidate.length_um):>9.3f} "
              f"{step_spread_lsb(candidate.sigma):>11.4f} {candidate.z:>6.2f}")
    start = runs.unit_sigma(STARTING.unit_width_um, STARTING.unit_length_um)
    print(f"starting unit {STARTING.unit_width_um:g}/{STARTING.unit_length_um:g} um: sigma_u {100 * start:.3f} %, "
          f"hand {100 * hand_sigma(STARTING.unit_width_um, STARTING.unit_length_um):.3f} %, z {z_score(start):.3f}")
    standard_error = unit.sigma / math.sqrt(2 * (UNIT_SAMPLES - 1))
    print(f"unit = {unit.width_um:.2f}/{unit.length_um:.2f} um, area {unit.area_um2:.2f} um2")
    print(f"sigma_u = {100 * unit.sigma:.3f} % (standard error {100 * standard_error:.3f} %), "
          f"hand figure {100 * hand_sigma(unit.width_um, unit.length_um):.3f} % "
          f"({GM_ID_PER_V:g} /V x {A_VT_V_UM * 1e3:g} mV um / sqrt(WL))")
    print(f"step_spread_lsb = {step_spread_lsb(unit.sigma):.4f}")
    print(f"z = {unit.z:.3f}")
    print(f"negative step in any of 40 samples: {100 * (1 - stats.norm.cdf(unit.z) ** 40):.3f} % chance")
    params = dataclasses.replace(STARTING, unit_width_um=unit.width_um, unit_length_um=unit.length_um)

    # b. reference ratio
    rule("b. Reference ratio")
    references, reference = size_reference(runs, params)
    print(f"code {CODE}, IOUT held at {HOLD_V:g} V; output densities in A^2/Hz, S_eq seen by a "
          f"{INTEGRATION_S * 1e6:g} us integrate-and-dump")
    print(f"at VIN: x (kT/q / (I_d Rb))^2 = {transfer_to_input():.4e} with I_d {BIAS_DIODE_A * 1e6:g} uA "
          f"and Rb {BIAS_RESISTOR_OHM / 1e6:g} MOhm; budget {BIAS_BUDGET['tt'] * 1e26:.2f}e-26 at tt, "
          f"{BIAS_BUDGET['fast'] * 1e26:.2f}e-26 at fast, judged on S_eq")
    print(f"{'units':>5} {'ratio':>5} {'IREF (nA)':>9} {'mirror (um2)':>12} {'corner':>6} {'IOUT (nA)':>9} {'S 10k':>10} {'S 100k':>10} "
          f"{'S_eq':>10} {'VIN 10k':>8} {'VIN 100k':>8} {'VIN eq':>8} {'of Rb (%)':>9} {'of all (%)':>10} "
          f"{'budget':>6}")
    transfer = transfer_to_input() * 1e26
    for candidate, figures in references:
        for corner in NOISE_CORNERS:
            figure = figures[corner]
            judged = candidate.input_density[corner]
            area = mirror_area_um2(dataclasses.replace(params, reference_units=candidate.units))
            print(f"{candidate.units:>5} {64 / candidate.units:>4g}:1 {candidate.reference_a * 1e9:>9.0f} "
                  f"{area:>12.0f} {corner:>6} {figure['current'] * 1e9:>9.1f} {figure['low']:>10.3e} {figure['high']:>10.3e} "
                  f"{figure['equivalent']:>10.3e} {figure['low'] * transfer:>8.3f} {figure['high'] * transfer:>8.3f} "
                  f"{judged * 1e26:>8.3f} {100 * judged / RB_TERM[corner]:>9.1f} "
                  f"{100 * judged / (OTHER_TERMS[corner] + judged):>10.1f} "
                  f"{'meets' if candidate.meets(corner) else 'over':>6}")
    smallest = dataclasses.replace(params, reference_units=min(REFERENCE_UNITS))
    extra = mirror_area_um2(dataclasses.replace(params, reference_units=reference.units)) - mirror_area_um2(smallest)
    if reference.meets("tt"):
        reason = (f"the fewest reference units whose bias path stays within {BIAS_BUDGET['tt'] * 1e26:.2f}e-26 "
                  f"A^2/Hz at tt without the 10 pF gate filter")
    else:
        reason = "the quietest group, and the bias path still needs the 10 pF gate filter"
    print(f"reference_units = {reference.units} ({64 // reference.units}:1), {reason}")
    print(f"cost: IREF {reference.reference_a * 1e9:.0f} nA ({reference.reference_a * 1.2 * 1e6:.3f} uW from 1.2 V), "
          f"mirror {extra:.0f} um2 larger than with {min(REFERENCE_UNITS)} reference units")
    print(f"gate_filter_needed = {0 if reference.meets('tt') else 1}")
    params = dataclasses.replace(params, reference_units=reference.units)

    # d. replica bottom, before the cascode search that depends on it
    rule("d. Replica bottom, starting cascode")
    replicas, replica, adjusted = size_replica(runs, params)
    print(f"{'series':>6} {'W (um)':>7} {'L (um)':>7} " + " ".join(f"{corner + ' (mV)':>10}" for corner in spice.CORNERS))
    for candidate in replicas:
        print(f"{candidate.series:>6} {candidate.width_um:>7.2f} {candidate.length_um:>7.2f} "
              + " ".join(f"{candidate.drains[corner] * 1e3:>10.1f}" for corner in spice.CORNERS))
    print(f"replica bottom {'adjusted' if adjusted else 'kept'}: {replica.series} x "
          f"{replica.width_um:g}/{replica.length_um:g} um (floor {DRAIN_FLOOR_V * 1e3:.0f} mV, "
          f"{DRAIN_MARGIN_V * 1e3:.0f} mV margin at fast)")
    params = dataclasses.replace(params, replica_bottom_series=replica.series,
                                 replica_bottom_width_um=replica.width_um,
                                 replica_bottom_length_um=replica.length_um)

    # c. cascode length
    rule("c. Cascode length")
    cascodes, cascode = size_cascode(runs, params)
    print(f"code {CODE}, IOUT {COMPLIANCE_SPAN_V[0]:g} to {COMPLIANCE_SPAN_V[1]:g} V in {COMPLIANCE_POINTS} points, "
          f"target {100 * COMPLIANCE_TARGET:g} % at every corner, limit {100 * COMPLIANCE_LIMIT:g} %")
    print(f"{'W (um)':>7} {'L (um)':>7} " + " ".join(f"{corner + ' (%)':>9}" for corner in spice.CORNERS)
          + f" {'worst (%)':>9} {'target':>6}")
    for candidate in cascodes:
        print(f"{candidate.width_um:>7.2f} {candidate.length_um:>7.2f} "
              + " ".join(f"{100 * candidate.deviations[corner]:>9.4f}" for corner in spice.CORNERS)
              + f" {100 * candidate.worst:>9.4f} {'meets' if candidate.meets else 'over':>6}")
    how = ("the shortest within the target" if cascode.meets
           else "no length up to 10 um reaches the target, so the smallest worst case")
    print(f"cascode = {cascode.width_um:g}/{cascode.length_um:g} um, {how}")
    params = dataclasses.replace(params, cascode_width_um=cascode.width_um, cascode_length_um=cascode.length_um)

    # final figures
    rule("Chosen block")
    final = {corner: runs.compliance(params, corner) for corner in spice.CORNERS}
    print(f"{'corner':>6} {'IREF (mV)':>9} {'M6 (mV)':>8} {'IOUT (nA)':>9} {'deviation (%)':>13}")
    for corner, figure in final.items():
        print(f"{corner:>6} {figure['diode'] * 1e3:>9.1f} {figure['drain'] * 1e3:>8.1f} "
              f"{figure['current'] * 1e9:>9.1f} {100 * figure['deviation']:>13.4f}")
    low_drain = [corner for corner, figure in final.items() if figure["drain"] < DRAIN_FLOOR_V]
    over = [corner for corner, figure in final.items() if figure["deviation"] > COMPLIANCE_LIMIT]
    for corner, figure in final.items():
        print(f"drain_{corner}_mv = {figure['drain'] * 1e3:.1f}")
    for corner, figure in final.items():
        print(f"deviation_{corner}_pct = {100 * figure['deviation']:.4f}")

    elapsed = time.perf_counter() - started
    if low_drain or over:
        print(f"FAIL: mirror drains under {DRAIN_FLOOR_V * 1e3:.0f} mV at {', '.join(low_drain) or 'no corner'}, "
              f"compliance over {100 * COMPLIANCE_LIMIT:g} % at {', '.join(over) or 'no corner'}; "
              f"{os.path.relpath(OUTPUT, ROOT)} is left as it was")
        print(f"runs = {runs.count}")
        print(f"sizing_time_s = {elapsed:.0f}")
        return 1

    # generated module
    seed = arguments.seed
    notes = [
        ([f"Unit: sigma_u {100 * unit.sigma:.3f} % over {UNIT_SAMPLES} units (seed {seed}), hand "
          f"{100 * hand_sigma(unit.width_um, unit.length_um):.3f} %,",
          f"step spread {step_spread_lsb(unit.sigma):.4f} LSB, z {unit.z:.3f} against {Z_TARGET:g}, "
          f"least area of L {', '.join(f'{length:g}' for length in UNIT_LENGTHS_UM)} um"],
         [("UNIT_WIDTH_UM", unit.width_um), ("UNIT_LENGTH_UM", unit.length_um)]),
        ([f"Reference: bias path at VIN "
          + ", ".join(f"{candidate.units} units {candidate.input_density['tt'] * 1e26:.3f}e-26"
                      for candidate, _ in references),
          f"A^2/Hz at tt against {BIAS_BUDGET['tt'] * 1e26:.2f}e-26, "
          f"{'no gate filter needed' if reference.meets('tt') else 'gate filter needed'}"],
         [("REFERENCE_UNITS", reference.units)]),
        ([f"Cascode: code {CODE} compliance " + ", ".join(
            f"{corner} {100 * final[corner]['deviation']:.4f} %" for corner in final)
          + f" (target {100 * COMPLIANCE_TARGET:g} %),",
          how],
         [("CASCODE_WIDTH_UM", cascode.width_um), ("CASCODE_LENGTH_UM", cascode.length_um)]),
        ([f"Replica bottom: mirror drains " + ", ".join(
            f"{corner} {final[corner]['drain'] * 1e3:.1f} mV" for corner in final)
          + f", floor {DRAIN_FLOOR_V * 1e3:.0f} mV"],
         [("REPLICA_BOTTOM_WIDTH_UM", replica.width_um), ("REPLICA_BOTTOM_LENGTH_UM", replica.length_um),
          ("REPLICA_BOTTOM_SERIES", replica.series)]),
    ]
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    with open(OUTPUT, "w") as stream:
        stream.write(module_text(command, notes))
    print()
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}")
    print(f"runs = {runs.count}")
    print(f"sizing_time_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
