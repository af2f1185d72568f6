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
EDGES_HZ        = (1.0, 10.0, 100.0, 1e3)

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

# The sensor steps one edge after the symbol starts, so that no corner of the
# state source meets the end of reset's rising edge
STATE_LAG_S     = tile.EDGE_S

# VOUT's capacitance is read where its admittance is mostly C
CAPACITANCE_HZ  = 1e6

# decades of the sampled variance, by their lower edge
DECADES_HZ      = tuple(10.0 ** power for power in range(8))
DENSITY_UNIT    = 1e-26


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    """The symbols of a transient, which start offset_s into the run, and the sensor's step lag_s into each."""
    symbol_s: float
    offset_s: float = 0.0
    lag_s: float = 0.0

    def reset(self, vdd):
        return tile.reset_source(vdd, self.symbol_s, self.offset_s)

    def state(self, states):
        return tile.state_source(states, self.symbol_s, self.offset_s, self.lag_s)

    def reset_end(self, index):
        return tile.reset_end(index, self.symbol_s, self.offset_s)

    def sample_time(self, index):
        return tile.sample_time(index, self.symbol_s, self.offset_s)

    def stop(self, count):
        """The end of a run of count symbols."""
        return self.offset_s + count * self.symbol_s


def window_length(symbol_s):
    return tile.sample_time(0, symbol_s) - tile.reset_end(0, symbol_s)


def lower_edge(symbol_s, symbols=RECORD_SYMBOLS):
    return 1.0 / (symbols * symbol_s)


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


def probe_source(timing):
    start = timing.reset_end(PROBED)
    return f"IPROBE 0 vout PWL(0 0 {start:.10g} 0 {start + PROBE_RISE_S:.10g} {PROBE_A:g})"


def step_deck(name, settings, ports, calibration, reference_na, timing):
    symbol_s = timing.symbol_s
    title = (f"{name}: {tile.CELL} at code {calibration.code} over {len(STATES)} symbols "
             f"of {symbol_s * 1e6:g} us")
    lines = tile.symbols_head(title, settings, ports, calibration, reference_na, symbol_s, timing.state(STATES),
                              timing.offset_s)
    lines += ["* current step into VOUT in the last symbol", probe_source(timing), ""]
    lines += tran_control(STEP_S, timing.stop(len(STATES)), "tran.txt")
    return "\n".join(lines)


def tran_control(step_s, stop_s, table):
    """A transient at most step_s a point that writes VOUT to table."""
    return bench.CONTROL + [f"option {tile.TRAN_OPTIONS}",
                            f"tran {step_s:.10g} {stop_s:.10g} 0 {step_s:.10g}",
                            f"wrdata {table} v(vout)",
                            ".endc", ".end", ""]


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def read_transient(path):
    """Time and VOUT of a wrdata table. ngspice may write a time point twice
    where a source's step meets the run's end, and the second copy is dropped."""
    columns = bench.read_table(path, ["time", "v(vout)"], None)
    times = np.array(columns["time"])
    values = np.array(columns["v(vout)"])
    steps = np.diff(times)
    if np.any(steps < 0):
        raise noise.NoiseError(f"{path}: the times do not rise")
    fresh = np.concatenate([[True], steps > 0])
    if np.any(np.abs(values[1:][~fresh[1:]] - values[:-1][~fresh[1:]]) > 1e-6):
        raise noise.NoiseError(f"{path}: a time point written twice holds two values of VOUT")
    if np.count_nonzero(fresh) < 2:
        raise noise.NoiseError(f"{path}: the run holds a single time point")
    return times[fresh], values[fresh]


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


def transient_figures(times, values, timing):
    """The step and mean level of the kept samples, and VOUT's step response per ampere after reset."""
    samples = [at(times, values, timing.sample_time(index)) for index in KEPT]
    mu0, mu1, spread = frontend.state_means(samples, [STATES[index] for index in KEPT])

    length = window_length(timing.symbol_s)
    offsets = np.append(np.arange(0.0, length, STEP_S), length)
    probed = np.array([at(times, values, timing.reset_end(PROBED) + offset) for offset in offsets])
    base = np.array([at(times, values, timing.reset_end(BASE) + offset) for offset in offsets])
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
    """Densities on the noise run's grid, each part's at VOUT and at VIN as currents, with their flicker parts.

    vin_to_vout is the squared gain from a current into VIN to a current
    into VOUT that gives the same VOUT, |H|^2 / |Z_out|^2.
    """
    frequency: object
    current: dict
    flicker: dict
    at_vin: dict
    flicker_at_vin: dict
    input_density: object
    vin_to_vout: object


def spectra(terms, parts, impedance):
    sums, flicker = noise.part_densities(terms, parts)
    gain_squared = terms.total / terms.input_total
    magnitude = np.abs(impedance) ** 2
    return Spectra(frequency=terms.frequency,
                   current={name: value / magnitude for name, value in sums.items()},
                   flicker={name: value / magnitude for name, value in flicker.items()},
                   at_vin={name: value / gain_squared for name, value in sums.items()},
                   flicker_at_vin={name: value / gain_squared for name, value in flicker.items()},
                   input_density=terms.input_total,
                   vin_to_vout=gain_squared / magnitude)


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
    weight: object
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

    def total(self, low_hz):
        """The sampled variance of every element and of kT/C over the band from low_hz."""
        return sum(self.variance(part, low_hz) for part in PARTS) + self.ktc

    def windowed(self, density, low_hz):
        """The sampled variance of a current density into VOUT given on this rate's grid."""
        return noise.between(self.grid, noise.cumulative(np.asarray(density, dtype=float) * self.weight, self.grid),
                              low_hz, HIGH_HZ)


# every part of every group and the elements that no part claims
PARTS = tuple(part for group in noise.GROUPS for part in noise.PARTS[group]) + (noise.UNASSIGNED,)


def rate(found, step, shape, symbol_s, kelvin, capacitance):
    grid = noise.band_grid(LOW_HZ, HIGH_HZ, shape.length_s)
    weight = noise.window_weight(shape, grid)
    densities = dict(found.current, flicker=sum(found.flicker.values()))
    for group in noise.GROUPS:
        densities[f"flicker_{group}"] = sum(found.flicker[part] for part in noise.PARTS[group])
    mf_grid = noise.band_grid(LOW_HZ, HIGH_HZ, symbol_s)
    return Rate(symbol_s=symbol_s, step=step, shape=shape, grid=grid, weight=weight,
                running=noise.running(found.frequency, densities, weight, grid),
                mf_grid=mf_grid,
                mf_running=noise.matched_filter_running(found.frequency, found.input_density,
                                                        frontend.SENSOR_STEP_A, symbol_s, mf_grid),
                ktc=noise.reset_variance(kelvin, capacitance, shape))


def density_at(found, name, hertz):
    return float(noise.interpolate(found.frequency, found.at_vin[name], [hertz])[0])


def window_figures(found, primary, capacitance, code, edge):
    """The windowed and matched-filter figures of one rate, with the band from edge."""
    variance = primary.total(edge)
    whole = primary.total(LOW_HZ)
    result = [("code", code),
              ("step_mv", primary.step * 1e3),
              ("half_step_uv", primary.half_step * 1e6),
              ("window_us", primary.shape.length_s * 1e6),
              ("c_out_pf", capacitance * 1e12),
              ("edge_hz", edge),
              ("window_sigma_uv", math.sqrt(variance) * 1e6),
              ("window_sigma_1hz_uv", math.sqrt(whole) * 1e6)]

    window_db = noise.snr_db(primary.half_step, variance)
    bound_db = 10 * math.log10(primary.matched_filter(edge))
    result += [("snr_window_db", window_db),
               ("snr_mf_db", bound_db),
               ("snr_mf_1hz_db", 10 * math.log10(primary.matched_filter(LOW_HZ))),
               ("mf_margin_db", noise.check_bound(window_db, bound_db))]
    result += [(f"snr_window_{edge_name(low)}_db", noise.snr_db(primary.half_step, primary.total(low)))
               for low in EDGES_HZ]

    # groups at VIN and in the sampled variance
    at_vin = noise.grouped(found.at_vin)
    for group in noise.GROUPS:
        for hertz, label in ((10e3, "10k"), (100e3, "100k")):
            density = float(noise.interpolate(found.frequency, at_vin[group], [hertz])[0])
            result.append((f"{group}_density_{label}", density / DENSITY_UNIT))
        share = sum(primary.variance(part, edge) for part in noise.PARTS[group])
        result.append((f"{group}_share_pct", noise.share_pct(share, variance)))
    result.append(("ktc_share_pct", noise.share_pct(primary.ktc, variance)))
    result += [(f"{part}_share_pct", noise.share_pct(primary.variance(part, edge), variance)) for part in PARTS]

    # band
    result += [("flicker_share_pct", noise.share_pct(primary.variance("flicker", edge), variance)),
               ("flicker_1hz_share_pct", noise.share_pct(primary.variance("flicker", LOW_HZ), whole)),
               ("below_edge_pct", noise.share_pct(whole - variance, whole))]
    for low in DECADES_HZ:
        part = sum(noise.between(primary.grid, primary.running[name], low, min(10 * low, HIGH_HZ))
                   for name in PARTS)
        result.append((f"decade_{edge_name(low)}_pct", noise.share_pct(part, whole - primary.ktc)))

    # white limits at the sizing frequency's decade
    white = density_at(found, "rb", 100e3)
    input_density = float(noise.interpolate(found.frequency, found.input_density, [100e3])[0])
    result += [("ideal_db", 10 * math.log10(noise.ideal_snr(frontend.SENSOR_STEP_A, primary.symbol_s,
                                                            input_density))),
               ("rb_limit_db", 10 * math.log10(noise.ideal_snr(frontend.SENSOR_STEP_A, primary.symbol_s, white)))]
    return result


def figures(found, primary, stretch, capacitance, code):
    """The windowed figures at the primary rate, and the stretch rate's beside them, for the sizing."""
    result = window_figures(found, primary, capacitance, code, lower_edge(primary.symbol_s))
    stretch_edge = lower_edge(stretch.symbol_s)
    stretch_variance = stretch.total(stretch_edge)
    white = density_at(found, "rb", 100e3)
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

def step_run(name, settings, ports, calibration, reference_na, timing, run):
    folder = os.path.join(settings.folder, run)
    bench.run(step_deck(name, settings, ports, calibration, reference_na, timing), folder, run,
              outputs=("tran.txt",))
    times, values = read_transient(os.path.join(folder, "tran.txt"))
    return transient_figures(times, values, timing)


def noise_run(name, settings, ports, groups, calibration, reference_na, level):
    """The noise run with VOUT held at level, its spectra by part, and VOUT's capacitance."""
    folder = os.path.join(settings.folder, "noise")
    output = bench.run(noise_deck(name, settings, ports, calibration, reference_na, level), folder, "noise",
                       outputs=("zout.txt", "noise.raw"))
    levels = held_level(output, level)
    terms = noise.terms(noise.read_raw(os.path.join(folder, "noise.raw")))
    impedance = read_impedance(os.path.join(folder, "zout.txt"), terms.frequency)
    found = spectra(terms, groups.prefixes(), impedance)
    return found, output_capacitance(terms.frequency, impedance, CAPACITANCE_HZ), levels


def spectra_and_rates(name, settings, ports, devices, calibration, reference_na, symbol_s):
    """Both rates' transients, then the noise run with VOUT held where the primary rate samples it."""
    with open(settings.netlist, errors="replace") as stream:
        groups = noise.tile_groups(stream.read(), tile.CELL, devices)

    transients = [(symbol, step_run(name, settings, ports, calibration, reference_na,
                                    Timing(symbol, lag_s=STATE_LAG_S), run))
                  for symbol, run in ((symbol_s, "step"), (1.0 / STRETCH_RATE_HZ, "step_1m"))]
    found, capacitance, levels = noise_run(name, settings, ports, groups, calibration, reference_na,
                                           transients[0][1].level)
    rates = [rate(found, transient.step, transient.shape, symbol, settings.kelvin, capacitance)
             for symbol, transient in transients]
    return found, capacitance, rates, levels
