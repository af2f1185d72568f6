# ============================================================================
# snr.py: windowed SNR of the tile from .noise and its own step
# ============================================================================

import math
import os
from dataclasses import dataclass

import numpy as np

from goose_bias.analysis import bench, frontend, noise, tile

STRETCH_RATE_HZ = 1e6

# .noise and .ac grid
LOW_HZ          = 1.0
HIGH_HZ         = 100e6
PER_DECADE      = 20

# The histogram of the SNR stack holds this many symbols, whose record sets
# the band's lower edge at 1/(N T)
RECORD_SYMBOLS  = 1000
EDGES_HZ        = (1.0, 10.0, 1e3)

# The sensor steps as in the front end's step bench, whose balanced order
# keeps the last symbol's share out of mu1 - mu0. Three symbols of state 0
# follow, and the last of them carries a current step into VOUT, so that its
# difference from the one before is VOUT's own step response after reset.
STATES          = (0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 0)
KEPT            = range(2, 8)
BASE            = 9
PROBED          = 10

# A 5 nA step lifts VOUT by about 5 mV over a symbol, well inside P0's
# saturation margin and far above the transient's tolerances
PROBE_A         = 5e-9
PROBE_RISE_S    = 1e-9
STEP_S          = 20e-9

# The noise run's VOUT must lie this near the level that the samples have,
# after a fixed count of steps on its hold current
HOLD_TOLERANCE_V = 0.02
HOLD_STEPS       = 3

# VOUT's capacitance is read where its admittance is mostly C
CAPACITANCE_HZ  = 1e6

# decades of the sampled variance, by their lower edge
DECADES_HZ      = tuple(10.0 ** power for power in range(8))
DENSITY_UNIT    = 1e-26


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def window_length(symbol_s):
    return tile.sample_time(0, symbol_s) - tile.reset_end(0, symbol_s)


def lower_edge(symbol_s):
    return 1.0 / (RECORD_SYMBOLS * symbol_s)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def noise_deck(name, settings, ports, calibration, reference_na, level_v):
    """VOUT's impedance, then .noise at VOUT for a current into VIN, at the calibrated code with reset open.

    With reset open VOUT leaks up to I_P0 R2, above where a symbol is
    sampled, and P0 can leave saturation there. A noiseless DC current out
    of VOUT holds the op at level_v, where the samples lie.
    """
    title = f"{name}: {tile.CELL} at code {calibration.code}, reset open, VOUT held, noise at VOUT"
    lines = tile.deck_head(title, settings, ports, calibration.code, reference_na,
                           hold_v=calibration.point.vin, nodes=calibration.point.nodes)
    sweep = f"dec {PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}"
    lines += ["* input for .noise, a probe of VOUT's impedance and VOUT's hold",
              "IDRIVE 0 vin DC 0 AC 0",
              "IPROBE 0 vout DC 0 AC 1",
              "IHOLD vout 0 DC 0",
              ""]
    lines += bench.CONTROL
    lines += hold_steps(level_v)
    lines += ["print vout_leak",
              "print vout_held",
              f"ac {sweep}",
              "let zout_re = real(v(vout))",
              "let zout_im = imag(v(vout))",
              "wrdata zout.txt zout_re zout_im",
              "alter @iprobe[acmag] = 0",
              "alter @idrive[acmag] = 1",
              f"noise v(vout) idrive {sweep} 1",
              "* noise leaves its integrated plot current, so the spectrum is one plot back",
              "setplot previous",
              "set filetype=binary",
              "write noise.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def hold_steps(level_v, steps=HOLD_STEPS):
    """Newton steps on IHOLD from VOUT's resistance at the lowest frequency at each op.

    Each analysis opens a plot of its own (op1, ac1, op2, ...), so the
    values of an earlier step are named by their plot.
    """
    lines = []
    for step in range(1, steps + 1):
        earlier = f"ac{step - 1}.hold_{step - 1} + " if step > 1 else ""
        lines += ["op",
                  f"let vout_{step} = v(vout)",
                  f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
                  f"let hold_{step} = {earlier}(op{step}.vout_{step} - {level_v:.10g}) / real(v(vout))",
                  f"alter ihold dc = hold_{step}"]
    return lines + ["op",
                    "let vout_held = v(vout)",
                    "let vout_leak = op1.vout_1"]


def held_level(output, level_v):
    """VOUT with and without its hold, which must meet level_v within HOLD_TOLERANCE_V."""
    found = bench.read_printed(output, ["vout_leak", "vout_held"])
    if abs(found["vout_held"] - level_v) > HOLD_TOLERANCE_V:
        raise noise.NoiseError(f"VOUT held at {found['vout_held'] * 1e3:.1f} mV, not within "
                               f"{HOLD_TOLERANCE_V * 1e3:g} mV of the samples' {level_v * 1e3:.1f} mV")
    return found["vout_leak"], found["vout_held"]


def probe_source(symbol_s):
    start = tile.reset_end(PROBED, symbol_s)
    return f"IPROBE 0 vout PWL(0 0 {start:.10g} 0 {start + PROBE_RISE_S:.10g} {PROBE_A:g})"


def step_deck(name, settings, ports, calibration, reference_na, symbol_s):
    title = (f"{name}: {tile.CELL} at code {calibration.code} over {len(STATES)} symbols "
             f"of {symbol_s * 1e6:g} us")
    lines = tile.symbols_head(title, settings, ports, calibration, reference_na, symbol_s,
                              tile.state_source(STATES, symbol_s))
    lines += ["* current step into VOUT in the last symbol", probe_source(symbol_s), ""]
    lines += bench.CONTROL
    lines += [f"option {tile.TRAN_OPTIONS}",
              f"tran {STEP_S:.10g} {len(STATES) * symbol_s:.10g} 0 {STEP_S:.10g}",
              "wrdata tran.txt v(vout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def read_transient(path):
    columns = bench.read_table(path, ["time", "v(vout)"], None)
    times = np.array(columns["time"])
    if not np.all(np.diff(times) > 0):
        raise noise.NoiseError(f"{path}: the times do not rise")
    return times, np.array(columns["v(vout)"])


def at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise noise.NoiseError(f"no VOUT at {when * 1e6:.4g} us, the run covers {times[0] * 1e6:.4g} "
                               f"to {times[-1] * 1e6:.4g} us")
    return float(np.interp(when, times, values))


@dataclass(frozen=True)
class Transient:
    step: float
    level: float
    shape: object


def transient_figures(times, values, symbol_s):
    """The step and mean level of the kept samples, and VOUT's step response per ampere after reset."""
    samples = [at(times, values, tile.sample_time(index, symbol_s)) for index in KEPT]
    mu0, mu1, spread = frontend.state_means(samples, [STATES[index] for index in KEPT])

    length = window_length(symbol_s)
    offsets = np.append(np.arange(0.0, length, STEP_S), length)
    probed = np.array([at(times, values, tile.reset_end(PROBED, symbol_s) + offset) for offset in offsets])
    base = np.array([at(times, values, tile.reset_end(BASE, symbol_s) + offset) for offset in offsets])
    return Transient(mu1 - mu0, (mu0 + mu1) / 2, noise.window(offsets, (probed - base) / PROBE_A))


# ----------------------------------------------------------------------------
# AC and noise
# ----------------------------------------------------------------------------

def read_impedance(path, frequency):
    """VOUT's impedance at the noise run's frequencies."""
    columns = bench.read_table(path, ["frequency", "zout_re", "zout_im"], len(frequency))
    found = np.array(columns["frequency"])
    if np.max(np.abs(found / frequency - 1)) > 1e-9:
        raise noise.NoiseError(f"{path}: the AC frequencies differ from the noise run's")
    return np.array(columns["zout_re"]) + 1j * np.array(columns["zout_im"])


def output_capacitance(frequency, impedance, at_hz):
    """C from the imaginary part of VOUT's admittance at the grid point nearest at_hz."""
    index = int(np.argmin(np.abs(np.log(frequency / at_hz))))
    capacitance = (1 / impedance[index]).imag / (2 * math.pi * frequency[index])
    return frontend._positive(capacitance, "VOUT's capacitance")


@dataclass(frozen=True)
class Spectra:
    """Densities on the noise run's grid: each part at VOUT as a current, its flicker part, and the input's."""
    frequency: object
    current: dict
    flicker: dict
    at_vin: dict
    input_density: object


def spectra(terms, parts, impedance):
    sums, flicker = noise.part_densities(terms, parts)
    gain_squared = terms.total / terms.input_total
    magnitude = np.abs(impedance) ** 2
    return Spectra(frequency=terms.frequency,
                   current={name: value / magnitude for name, value in sums.items()},
                   flicker={name: value / magnitude for name, value in flicker.items()},
                   at_vin={name: value / gain_squared for name, value in sums.items()},
                   input_density=terms.input_total)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rate:
    """What one symbol rate gives: the step, the window and its running integrals."""
    symbol_s: float
    step: float
    shape: object
    grid: object
    running: dict
    mf_grid: object
    mf_running: object
    ktc: float

    @property
    def half_step(self):
        return abs(self.step) / 2

    def variance(self, name, low_hz):
        return noise.between(self.grid, self.running[name], low_hz, HIGH_HZ)

    def matched_filter(self, low_hz):
        return noise.between(self.mf_grid, self.mf_running, low_hz, HIGH_HZ)


def rate(found, step, shape, symbol_s, kelvin, capacitance):
    grid = noise.band_grid(LOW_HZ, HIGH_HZ, shape.length_s)
    densities = dict(found.current, flicker=sum(found.flicker.values()))
    mf_grid = noise.band_grid(LOW_HZ, HIGH_HZ, symbol_s)
    return Rate(symbol_s=symbol_s, step=step, shape=shape, grid=grid,
                running=noise.running(found.frequency, densities, noise.window_weight(shape, grid), grid),
                mf_grid=mf_grid,
                mf_running=noise.matched_filter_running(found.frequency, found.input_density,
                                                        frontend.SENSOR_STEP_A, symbol_s, mf_grid),
                ktc=noise.reset_variance(kelvin, capacitance, shape))


def density_at(found, name, hertz):
    return float(noise.interpolate(found.frequency, found.at_vin[name], [hertz])[0])


def figures(found, primary, stretch, capacitance, code):
    """The windowed and matched-filter figures at the primary rate, and the stretch rate's beside them."""
    parts = [part for group in noise.GROUPS for part in noise.PARTS[group]]
    edge = lower_edge(primary.symbol_s)

    def total(low_hz, at_rate=primary):
        return sum(at_rate.variance(part, low_hz) for part in parts) + at_rate.ktc

    variance = total(edge)
    result = [("code", code),
              ("step_mv", primary.step * 1e3),
              ("half_step_uv", primary.half_step * 1e6),
              ("window_us", primary.shape.length_s * 1e6),
              ("c_out_pf", capacitance * 1e12),
              ("edge_hz", edge),
              ("sigma_uv", math.sqrt(variance) * 1e6),
              ("sigma_1hz_uv", math.sqrt(total(LOW_HZ)) * 1e6)]

    window_db = noise.snr_db(primary.half_step, variance)
    bound_db = 10 * math.log10(primary.matched_filter(edge))
    result += [("snr_window_db", window_db),
               ("snr_window_1hz_db", noise.snr_db(primary.half_step, total(LOW_HZ))),
               ("snr_mf_db", bound_db),
               ("snr_mf_1hz_db", 10 * math.log10(primary.matched_filter(LOW_HZ))),
               ("mf_margin_db", noise.check_bound(window_db, bound_db))]
    result += [(f"snr_window_{edge_name(low)}_db", noise.snr_db(primary.half_step, total(low)))
               for low in EDGES_HZ if low != LOW_HZ]

    # groups at VIN and in the sampled variance
    at_vin = noise.grouped(found.at_vin)
    for group in noise.GROUPS:
        members = noise.PARTS[group]
        for hertz, label in ((10e3, "10k"), (100e3, "100k")):
            density = float(noise.interpolate(found.frequency, at_vin[group], [hertz])[0])
            result.append((f"{group}_density_{label}", density / DENSITY_UNIT))
        share = sum(primary.variance(part, edge) for part in members)
        result.append((f"{group}_share_pct", noise.share_pct(share, variance)))
    result.append(("ktc_share_pct", noise.share_pct(primary.ktc, variance)))
    result += [(f"{part}_share_pct", noise.share_pct(primary.variance(part, edge), variance))
               for part in parts if part != "other"]

    # band
    result += [("flicker_share_pct", noise.share_pct(primary.variance("flicker", edge), variance)),
               ("flicker_1hz_share_pct", noise.share_pct(primary.variance("flicker", LOW_HZ), total(LOW_HZ))),
               ("below_edge_pct", noise.share_pct(total(LOW_HZ) - variance, total(LOW_HZ)))]
    for low in DECADES_HZ:
        part = sum(noise.between(primary.grid, primary.running[name], low, min(10 * low, HIGH_HZ))
                   for name in parts)
        result.append((f"decade_{edge_name(low)}_pct", noise.share_pct(part, total(LOW_HZ) - primary.ktc)))

    # white limits at 100 kHz
    white = density_at(found, "rb", 100e3)
    whole = float(noise.interpolate(found.frequency, found.input_density, [100e3])[0])
    result += [("ideal_db", 10 * math.log10(noise.ideal_snr(frontend.SENSOR_STEP_A, primary.symbol_s, whole))),
               ("rb_limit_db", 10 * math.log10(noise.ideal_snr(frontend.SENSOR_STEP_A, primary.symbol_s, white)))]

    # stretch rate
    stretch_edge = lower_edge(stretch.symbol_s)
    stretch_variance = total(stretch_edge, stretch)
    result += [("step_1m_mv", stretch.step * 1e3),
               ("snr_window_1m_db", noise.snr_db(stretch.half_step, stretch_variance)),
               ("snr_mf_1m_db", 10 * math.log10(stretch.matched_filter(stretch_edge))),
               ("rb_limit_1m_db", 10 * math.log10(noise.ideal_snr(frontend.SENSOR_STEP_A, stretch.symbol_s, white))),
               ("bias_share_1m_pct", noise.share_pct(sum(stretch.variance(part, stretch_edge)
                                                         for part in noise.PARTS["bias"]), stretch_variance))]
    return result


def edge_name(hertz):
    for scale, unit in ((1e6, "mhz"), (1e3, "khz"), (1.0, "hz")):
        if hertz >= scale:
            return f"{hertz / scale:g}{unit}"
    raise noise.NoiseError(f"no name for {hertz:g} Hz")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def step_run(name, settings, ports, calibration, reference_na, symbol_s, run):
    folder = os.path.join(settings.folder, run)
    bench.run(step_deck(name, settings, ports, calibration, reference_na, symbol_s), folder, run,
              outputs=("tran.txt",))
    times, values = read_transient(os.path.join(folder, "tran.txt"))
    return transient_figures(times, values, symbol_s)


def measure(name, settings, ports, devices, params):
    """Every figure of the bench at one corner; params is the tile's parameter set, for its targets and IREF."""
    symbol_s = 1.0 / tile.symbol_rate()
    reference_na = params.dac.reference_na
    calibration = tile.calibrate(settings, ports, devices, params.q0_target_ua, reference_na, name)
    found, capacitance, rates, levels = spectra_and_rates(name, settings, ports, devices, calibration, reference_na,
                                                         symbol_s)
    return figures(found, *rates, capacitance, calibration.code) + [("vout_leak_mv", levels[0] * 1e3),
                                                                    ("vout_held_mv", levels[1] * 1e3)]


def spectra_and_rates(name, settings, ports, devices, calibration, reference_na, symbol_s):
    """Both rates' transients, then the noise run with VOUT held where the primary rate samples it."""
    with open(settings.netlist, errors="replace") as stream:
        groups = noise.tile_groups(stream.read(), tile.CELL, devices)

    transients = [(symbol, step_run(name, settings, ports, calibration, reference_na, symbol, run))
                  for symbol, run in ((symbol_s, "step"), (1.0 / STRETCH_RATE_HZ, "step_1m"))]
    level = transients[0][1].level

    folder = os.path.join(settings.folder, "noise")
    output = bench.run(noise_deck(name, settings, ports, calibration, reference_na, level), folder, "noise",
                       outputs=("zout.txt", "noise.raw"))
    leak, held = held_level(output, level)
    terms = noise.terms(noise.read_raw(os.path.join(folder, "noise.raw")))
    impedance = read_impedance(os.path.join(folder, "zout.txt"), terms.frequency)
    found = spectra(terms, groups.prefixes(), impedance)
    capacitance = output_capacitance(terms.frequency, impedance, CAPACITANCE_HZ)
    rates = [rate(found, transient.step, transient.shape, symbol, settings.kelvin, capacitance)
             for symbol, transient in transients]
    return found, capacitance, rates, (leak, held)
