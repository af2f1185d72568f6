# ============================================================================
# noise.py: front end noise groups and sampled variance
# ============================================================================

import math
import os
from dataclasses import dataclass

import numpy as np

from goose_bias.analysis import frontend
from goose_bias.analysis.bench import BenchError

BOLTZMANN_J_K   = 1.380649e-23

# noise components that ngspice names after the device, by the flicker terms of each model
FLICKER         = ("flicker", "1overf", "1overfbe", "1overfbep")

# a shared component name counts as 1/f noise where it falls this much over a decade
FLICKER_FALL    = 5.0

# The groups by where their noise enters, each of its parts, in print order.
# The reset gate and its inverter are a group of their own, which the
# transient does not inject, and the rest of the elements are unassigned.
PARTS           = {"vin": ("rb", "q0", "sensor"), "bias": ("dac", "mirror", "qd"),
                   "second": ("r1", "p0", "rs2", "r2"), "reset": ("reset",)}
GROUPS          = tuple(PARTS)
UNASSIGNED      = "unassigned"

# devices that make no noise, which no group needs to claim
NOISELESS       = ("cap_cmim",)

# kit devices that the group walk needs, with their terminals
TERMINALS       = dict(frontend.TERMINALS, sg13_lv_nmos=("d", "g", "s", "b"), rppd=("1", "2", "bn"),
                       rhigh=("1", "2", "bn"), dantenna=("1", "2"))
RESISTORS       = ("rppd", "rhigh")
SUPPLIES        = ("VDD", "VSS")

# Frequency grid of the windowed integrals: log points up to a tenth of the
# window's own frequency, a linear grid fine against its ripple up to RIPPLE_LIMIT
# times that frequency, and log points above, where the ripple is averaged out
LOG_POINTS      = 40
RIPPLE_POINTS   = 20
RIPPLE_LIMIT    = 200
CHUNK           = 256

# the windowed figure may exceed the matched filter only by rounding
BOUND_SLACK_DB  = 0.01


# A noise figure that cannot be made fails as any bench does
NoiseError = BenchError


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plot:
    names: tuple
    values: object

    def vector(self, name):
        if name not in self.names:
            raise NoiseError(f"the noise plot holds no vector {name}")
        return self.values[:, self.names.index(name)]


def _plain(name):
    for wrapper in ("v(", "i("):
        if name.startswith(wrapper) and name.endswith(")"):
            return name[2:-1]
    return name


def read_raw(path):
    """A real plot that ngspice wrote with filetype=binary."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: ngspice wrote no raw file")
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    variables = None
    for line in header:
        if variables is not None:
            words = line.split()
            if len(words) < 3:
                raise NoiseError(f"{path}: variable line {line!r} is unreadable")
            names.append(_plain(words[1].lower()))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            variables = len(names)
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: the header gives no variable and point counts") from None
    if fields.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    if len(names) != count or count < 2:
        raise NoiseError(f"{path}: {len(names)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise NoiseError(f"{path}: {len(body)} bytes of values, expected {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    return Plot(tuple(names), values)


# ----------------------------------------------------------------------------
# Device terms
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Terms:
    """Output noise power densities of each device path, summed over its noise elements."""
    frequency: object
    total: object
    input_total: object
    devices: dict
    flicker: dict


def terms(plot):
    """Each element's total output density and its flicker components, by element name.

    ngspice names an element's total onoise_<element> and each component
    onoise_<element>_<component>, so a name that extends another by _ is a
    component. Verilog-A models may give two components one name (PSP103
    has two named flicker, r3_cmc two named body, its 1/f and thermal
    noise), so components are summed by column, and of a shared name the
    columns that fall over the sweep's first decade count as flicker.
    """
    frequency = plot.vector("frequency")
    total = plot.vector("onoise_spectrum") ** 2
    input_total = plot.vector("inoise_spectrum") ** 2
    if np.any(total <= 0) or np.any(input_total <= 0):
        raise NoiseError("the noise plot's total density is zero at some frequency")
    names = [name[len("onoise_"):] if name.startswith("onoise_") and name != "onoise_spectrum" else None
             for name in plot.names]
    elements = {name for name in names if name is not None}
    shared = {name for name in elements if names.count(name) > 1}
    devices = {}
    flicker = {}
    for column, name in enumerate(names):
        if name is None:
            continue
        owner = next((name[:cut] for cut in range(len(name)) if name[cut] == "_" and name[:cut] in elements), None)
        density = plot.values[:, column] ** 2
        if owner is None:
            if name in devices:
                raise NoiseError(f"the noise plot holds the total of {name} twice")
            devices[name] = density
        elif name[len(owner) + 1:] in FLICKER or (name in shared and falls(frequency, density)):
            flicker[owner] = flicker.get(owner, 0.0) + density
    if not devices:
        raise NoiseError("the noise plot holds no element's term; run noise with a summary count")
    return Terms(frequency, total, input_total, devices, flicker)


def falls(frequency, density):
    """Whether a density falls by FLICKER_FALL or more over the first decade of the sweep, as 1/f noise does."""
    decade = int(np.searchsorted(frequency, frequency[0] * 10))
    if decade >= frequency.size:
        raise NoiseError("the noise sweep spans less than a decade, so no 1/f term can be told by its slope")
    return bool(density[0] > 0 and density[0] >= FLICKER_FALL * density[decade])


def element_path(element):
    """The instance path of an element, n.xdut.x12.nsg13_lv_nmos read as xdut.x12.nsg13_lv_nmos.

    ngspice puts the element's kind in front of a name that it took from a
    subcircuit, and leaves a top-level name as written.
    """
    kind, dot, path = element.partition(".")
    if not element or (dot and not path):
        raise NoiseError(f"noise term {element!r} names no element")
    return path if dot and len(kind) == 1 else element


def part_densities(found, parts):
    """Output power density and flicker part of each named part; parts map a name to instance prefixes.

    Every element belongs to the first part whose prefix its path starts
    with, or to UNASSIGNED. The parts must add up to ngspice's own total.
    """
    names = list(parts) + [UNASSIGNED]
    sums = {name: np.zeros_like(found.total) for name in names}
    flicker = {name: np.zeros_like(found.total) for name in names}
    for element, density in found.devices.items():
        path = element_path(element) + "."
        owner = next((name for name, prefixes in parts.items()
                      if any(path.startswith(prefix) for prefix in prefixes)), UNASSIGNED)
        sums[owner] = sums[owner] + density
        if element in found.flicker:
            flicker[owner] = flicker[owner] + found.flicker[element]
    for name, prefixes in parts.items():
        if not prefixes:
            raise NoiseError(f"part {name} names no device")
    summed = sum(sums.values())
    worst = float(np.max(np.abs(summed - found.total) / found.total))
    if worst > 1e-6:
        raise NoiseError(f"the elements' terms add up to ngspice's total only within {worst:.3g}")
    return sums, flicker


def grouped(parts_sums):
    """The groups' sums from their parts' sums."""
    return {group: sum(parts_sums[part] for part in PARTS[group]) for group in GROUPS}


# ----------------------------------------------------------------------------
# Groups on the tile
# ----------------------------------------------------------------------------

def resistor_chains(devices, ports=()):
    """Series resistor segments by the pair of nets at the ends of their chain.

    A net that two segment ends share, that no other device touches and that
    is no port is a mid point of one chain.
    """
    touches = {}
    for device in devices:
        ends = ("1", "2") if device.model in RESISTORS else tuple(device.terminals)
        for terminal in ends:
            touches.setdefault(device.terminals[terminal], []).append(device)
    inner = {net for net, found in touches.items() if net not in ports
             and len(found) == 2 and all(device.model in RESISTORS for device in found)}

    chains = {}
    seen = set()
    for start in devices:
        if start.model not in RESISTORS or start.path in seen:
            continue
        members, ends, stack = [], [], [start]
        while stack:
            device = stack.pop()
            if device.path in seen:
                continue
            seen.add(device.path)
            members.append(device)
            for terminal in ("1", "2"):
                net = device.terminals[terminal]
                if net in inner:
                    stack += [other for other in touches[net] if other.path not in seen]
                else:
                    ends.append(net)
        if len(ends) != 2:
            raise NoiseError(f"resistor chain through {'.'.join(start.path)} has {len(ends)} ends")
        key = frozenset(ends)

        # dummy segments with both ends on one rail join no two nets
        if len(key) == 1:
            continue
        if key in chains:
            raise NoiseError(f"two resistor chains join {' and '.join(sorted(key))}")
        chains[key] = tuple(members)
    return chains


def connected(devices, seed_net, cut):
    """The devices reached from seed_net through nets outside cut."""
    by_net = {}
    for device in devices:
        for net in set(device.terminals.values()):
            by_net.setdefault(net, []).append(device)
    reached, nets, stack = {}, set(), [seed_net]
    while stack:
        net = stack.pop()
        if net in nets or net in cut:
            continue
        nets.add(net)
        for device in by_net.get(net, []):
            if device.path not in reached:
                reached[device.path] = device
                stack += list(device.terminals.values())
    return tuple(reached.values())


@dataclass(frozen=True)
class TileGroups:
    rb: tuple
    q0: tuple
    qd: tuple
    mirror: tuple
    dac: tuple
    r1: tuple
    p0: tuple
    rs2: tuple
    r2: tuple
    reset: tuple

    def prefixes(self, top="xdut", sensor="xsensor"):
        """Each part's instance prefixes in ngspice's names, as the bench's XDUT and XSENSOR."""
        found = {name: tuple(f"{top}.{'.'.join(device.path)}." for device in getattr(self, name))
                 for name in self.__dataclass_fields__}
        found["sensor"] = (f"{sensor}.",)
        return found


def tile_groups(text, cell, found):
    """The devices of each noise group under the tile, from its netlist and the walk of tile.find_tile_devices."""
    devices = frontend.walk(text, cell, TERMINALS)
    front = found.frontend
    v1, vb, vs2 = front.q0[0].terminals["c"], front.qd[0].terminals["c"], front.p0[0].terminals["s"]
    ports = {port.upper() for port in frontend.parse_netlist(text)[cell.lower()].ports}
    chains = resistor_chains(devices, ports)

    def chain(one, two, what):
        key = frozenset((one, two))
        if key not in chains:
            raise NoiseError(f"netlist: no resistor chain from {one} to {two} ({what})")
        return chains[key]

    mirror = tuple(device for device in devices if device.model == "sg13_lv_pmos"
                   and device.terminals["g"] == found.ibias_net)
    dac = connected(devices, "IREF", set(SUPPLIES) | {found.ibias_net})
    if not dac:
        raise NoiseError("netlist: no device on IREF, so the DAC cannot be found")
    reset = connected(devices, "RST", set(SUPPLIES) | {"VOUT", "VRST"})
    groups = TileGroups(rb=chain("VIN", vb, "Rb"), q0=front.q0, qd=front.qd, mirror=mirror, dac=dac,
                        r1=chain("VDD", v1, "R1"), p0=front.p0, rs2=chain("VDD", vs2, "Rs2"),
                        r2=chain("VOUT", "VSS", "R2"), reset=reset)
    claimed = {}
    for name in TileGroups.__dataclass_fields__:
        for device in getattr(groups, name):
            if device.path in claimed:
                raise NoiseError(f"netlist: {'.'.join(device.path)} is in both {claimed[device.path]} and {name}")
            claimed[device.path] = name

    # every device that can make noise must be in a part, or its noise drops out unseen
    missed = sorted(".".join(device.path) for device in devices if device.path not in claimed
                    and device.model not in NOISELESS and len(set(device.terminals.values())) > 1)
    if missed:
        raise NoiseError(f"netlist: {len(missed)} devices are in no noise group ({', '.join(missed[:6])})")
    return groups


# ----------------------------------------------------------------------------
# Densities on a grid
# ----------------------------------------------------------------------------

def _checked_grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise NoiseError("the frequencies do not rise")
    if frequency[0] <= 0:
        raise NoiseError("the frequencies must lie above zero")
    return frequency


def interpolate(frequency, density, grid):
    """density at grid, straight between points on log-log axes; zero where it is zero at both ends."""
    frequency = _checked_grid(frequency)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise NoiseError(f"{density.size} densities for {frequency.size} frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a density is negative or not finite")
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {grid.min():.4g} to {grid.max():.4g} Hz leaves the simulated "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    floor = np.where(density > 0, density, np.nan)
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.nan_to_num(floor, nan=1.0)))
    linear = np.interp(grid, frequency, density)
    use_log = np.interp(np.log(grid), np.log(frequency), (density > 0).astype(float)) >= 1.0
    return np.where(use_log, np.exp(logs), linear)


def ripple_limit(period_s):
    return RIPPLE_LIMIT / period_s


def band_grid(low_hz, high_hz, period_s):
    """Frequencies from low_hz to high_hz, fine against the ripple of 1/period_s where it is resolved."""
    if not 0 < low_hz < high_hz:
        raise NoiseError(f"band {low_hz:g} to {high_hz:g} Hz is empty")
    if period_s <= 0:
        raise NoiseError(f"period {period_s:g} s is no period")

    def logs(start, stop):
        if stop <= start:
            return np.array([])
        return np.logspace(math.log10(start), math.log10(stop), max(2, int(LOG_POINTS * math.log10(stop / start)) + 1))

    split = min(max(0.1 / period_s, low_hz), high_hz)
    top = max(min(ripple_limit(period_s), high_hz), split)
    linear = np.arange(split, top, 1.0 / (RIPPLE_POINTS * period_s))
    return np.unique(np.concatenate([logs(low_hz, split), linear, [top], logs(top, high_hz), [high_hz]]))


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    """VOUT's response to a unit current step from the end of reset to the sample, in V/A."""
    times: object
    response: object

    @property
    def length_s(self):
        return float(self.times[-1])

    @property
    def final(self):
        return float(self.response[-1])

    def slope(self, where):
        """The response's slope over its first or last segment, in V/(A s)."""
        index = 0 if where == "start" else -1
        step = self.times[1] - self.times[0] if index == 0 else self.times[-1] - self.times[-2]
        rise = self.response[1] - self.response[0] if index == 0 else self.response[-1] - self.response[-2]
        return float(rise / step)

    def transform(self, frequency):
        """The Fourier transform of the response's derivative over the window.

        The response is taken as straight between its points, so each
        segment's slope is transformed exactly.
        """
        frequency = np.asarray(frequency, dtype=float)
        slopes = np.diff(self.response) / np.diff(self.times)
        middles = (self.times[1:] + self.times[:-1]) / 2
        widths = np.diff(self.times)
        found = np.empty(frequency.size, dtype=complex)
        for start in range(0, frequency.size, CHUNK):
            omega = 2 * math.pi * frequency[start:start + CHUNK, None]
            pieces = widths * np.sinc(omega * widths / (2 * math.pi)) * np.exp(-1j * omega * middles)
            found[start:start + CHUNK] = pieces @ slopes
        return found

    def weight(self, frequency):
        """|transform|^2, with its ripple averaged above the ripple limit: the two ends' slopes over (2 pi f)^2."""
        frequency = np.asarray(frequency, dtype=float)
        above = frequency > ripple_limit(self.length_s) * (1 + 1e-9)
        found = np.empty(frequency.size)
        found[~above] = np.abs(self.transform(frequency[~above])) ** 2
        ends = self.slope("start") ** 2 + self.slope("end") ** 2
        found[above] = ends / (2 * math.pi * frequency[above]) ** 2
        return found


def window(times, response):
    """A step response that starts at zero at time zero and has at least three points."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if times.ndim != 1 or times.shape != response.shape or times.size < 3:
        raise NoiseError("a step response needs at least three times and as many values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(response))):
        raise NoiseError("the step response holds a value that is not finite")
    if times[0] != 0 or not np.all(np.diff(times) > 0):
        raise NoiseError("the step response's times must start at zero and rise")
    if response[-1] <= 0:
        raise NoiseError(f"the step response ends at {response[-1]:.4g} V/A, so a current into VOUT does not raise it")
    return Window(times, response - response[0])


def rc_window(resistance, capacitance, length_s, points=2001):
    """The step response of R || C, the integrator's ideal shape."""
    tau = resistance * capacitance
    times = np.linspace(0.0, length_s, points)
    return window(times, resistance * (1 - np.exp(-times / tau)))


# ----------------------------------------------------------------------------
# Sampled variance and SNR
# ----------------------------------------------------------------------------

def cumulative(values, grid):
    """The running trapezoid integral of values over grid, from zero at grid's start."""
    values = np.asarray(values, dtype=float)
    return np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(grid))])


def running(frequency, densities, weight, grid):
    """The running integral over grid of each density times weight, from zero at grid's start."""
    return {name: cumulative(interpolate(frequency, density, grid) * weight, grid)
            for name, density in densities.items()}


def between(grid, integral, low_hz, high_hz):
    """A running integral's part from low_hz to high_hz."""
    if not grid[0] * (1 - 1e-9) <= low_hz < high_hz <= grid[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low_hz:g} to {high_hz:g} Hz is not inside {grid[0]:g} to {grid[-1]:g} Hz")
    return float(np.interp(high_hz, grid, integral) - np.interp(low_hz, grid, integral))


def window_weight(shape, grid):
    return shape.weight(grid)


def windowed_variance(frequency, current_density, shape, low_hz, high_hz):
    """The sampled variance of a stationary current into VOUT with one-sided density current_density (A^2/Hz)."""
    grid = band_grid(low_hz, high_hz, shape.length_s)
    integral = running(frequency, {"one": current_density}, window_weight(shape, grid), grid)["one"]
    return float(integral[-1])


def reset_variance(kelvin, capacitance, shape):
    """kT/C left on VOUT at reset, decayed over the window as the response's slope decays."""
    if capacitance <= 0 or kelvin <= 0:
        raise NoiseError(f"kT/C needs a temperature and capacitance above zero, got {kelvin:g} K, {capacitance:g} F")
    decay = shape.slope("end") * capacitance
    return BOLTZMANN_J_K * kelvin / capacitance * decay ** 2


def symbol_weight(step_a, symbol_s, grid):
    """The squared transform of a current step lasting one symbol."""
    if step_a == 0 or symbol_s <= 0:
        raise NoiseError("the matched filter needs a step and a symbol time")
    grid = np.asarray(grid, dtype=float)
    ripple = np.sin(math.pi * grid * symbol_s) ** 2
    ripple[grid > ripple_limit(symbol_s) * (1 + 1e-9)] = 0.5
    return step_a ** 2 * ripple / (math.pi * grid) ** 2


def matched_filter_running(frequency, input_density, step_a, symbol_s, grid):
    """The running matched-filter SNR, (mu1 - mu0)^2 / 4 over the variance, of the best linear filter."""
    density = interpolate(frequency, input_density, grid)
    if np.any(density <= 0):
        raise NoiseError("the input density is zero in the band, so the matched filter has no bound")
    return cumulative(symbol_weight(step_a, symbol_s, grid) / density, grid)


def matched_filter_snr(frequency, input_density, step_a, symbol_s, low_hz, high_hz):
    grid = band_grid(low_hz, high_hz, symbol_s)
    return float(matched_filter_running(frequency, input_density, step_a, symbol_s, grid)[-1])


def snr_db(half_step, variance):
    half_step = frontend._finite(half_step, "half-step")
    variance = frontend._positive(variance, "sampled variance")
    if half_step == 0:
        raise NoiseError("the step is zero, so there is no signal")
    return 10 * math.log10(half_step ** 2 / variance)


def ideal_snr(step_a, symbol_s, density):
    """Integrate-and-dump over one symbol of a white input density, dI^2 T / (2 S)."""
    return step_a ** 2 * symbol_s / (2 * frontend._positive(density, "input density"))


def check_bound(window_db, bound_db):
    """The windowed SNR may never exceed the matched filter's; a larger one is an error of the method."""
    if window_db > bound_db + BOUND_SLACK_DB:
        raise NoiseError(f"windowed SNR {window_db:.3f} dB exceeds the matched-filter bound {bound_db:.3f} dB")
    return bound_db - window_db


def share_pct(part, whole):
    part = frontend._finite(part, "part")
    whole = frontend._positive(whole, "whole")
    if part < 0:
        raise NoiseError(f"a variance share of {part:.4g} is below zero")
    return part / whole * 100
