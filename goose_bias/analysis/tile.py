# ============================================================================
# tile.py: readout tile testbench, code calibration and power sums
# ============================================================================

import dataclasses
import math
import os
import re
from dataclasses import dataclass, field

from goose_bias.analysis import bench, frontend, merge, noise
from goose_bias.analysis.bench import BenchError, read_printed
from goose_bias.analysis.frontend import OpPoint
from goose_bias.blocks.bias_dac import BITS
from goose_bias.blocks.readout_tile import CODE_HIGH, CODE_LOW

CELL            = "readout_tile"
BENCH_NETS      = {"VDD": "vdd", "VSS": "0", "IREF": "iref", "VIN": "vin", "RST": "rst", "VRST": "vrst",
                   "VOUT": "vout", **{f"D{bit}": f"d{bit}" for bit in range(BITS)}}

# Bisection over the bracket, one code a step until the bracket closes
STEPS           = math.ceil(math.log2(CODE_HIGH - CODE_LOW))

# Reset pulse as in the front end's step bench, whose 50 ns edges ran at
# every corner on both netlists where 20 ns edges stalled the time step
RESET_S         = 200e-9
EDGE_S          = 50e-9
SAMPLE_AHEAD_S  = 10e-9
POINTS          = 500

# KLU solves the extracted tile's matrix about three times faster than the
# default sparse solver in a transient; an op run is slower with it
TRAN_OPTIONS    = "klu reltol=1e-3 abstol=1e-12 vntol=1e-6"

NODES_BEGIN     = "tile_nodes_begin"
NODES_END       = "tile_nodes_end"
NODE_LINE       = re.compile(r"^(\S+)\s*=\s*(\S+)$")

# bench nets on the tile that no source drives
OPEN_NETS       = ("vin", "iref", "vout")


# A tile figure that cannot be made fails as any bench does
TileError = BenchError


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TileDevices:
    frontend: frontend.FrontendDevices
    prefix: str
    ibias_net: str
    mirror_input: tuple
    resistor_nets: frozenset = frozenset()


def frontend_prefix(devices):
    """The front end's inner-net prefix, from the collector of the npn devices whose base is VIN."""
    collectors = sorted({device.terminals["c"] for device in devices
                         if device.model == "npn13g2" and device.terminals["b"] == "VIN"})
    if len(collectors) != 1:
        raise TileError(f"netlist: npn13g2 devices with base VIN have {len(collectors)} collector nets "
                        f"({', '.join(collectors) or 'none'}), expected Q0's V1 alone")
    if not collectors[0].endswith("V1"):
        raise TileError(f"netlist: Q0's collector is {collectors[0]}, which is not named as V1 of the front end")
    return collectors[0][:-2]


def find_tile_devices(text, cell=CELL):
    """The front end's devices, the IBIAS net and the mirror's input device, all under the tile."""
    devices = frontend.walk(text, cell, noise.TERMINALS)
    prefix = frontend_prefix(devices)
    found = frontend.find_devices(text, cell, prefix)

    # the mirror's output drives Qd, and its gate is the IBIAS net that the DAC sinks from
    vb = found.qd[0].terminals["c"]
    gates = sorted({device.terminals["g"] for device in devices
                    if device.model == "sg13_lv_pmos" and device.terminals["d"] == vb})
    if len(gates) != 1:
        raise TileError(f"netlist: the PMOS devices that feed {vb} have gates {', '.join(gates) or 'none'}, "
                        f"expected the one IBIAS net")
    mirror_input = tuple(device for device in devices if device.model == "sg13_lv_pmos"
                         and device.terminals["g"] == gates[0] and device.terminals["d"] == gates[0])
    if not mirror_input:
        raise TileError(f"netlist: no diode-connected PMOS on {gates[0]}, so the DAC's current cannot be read")
    return TileDevices(found, prefix, gates[0], mirror_input, resistor_nets(devices))


def resistor_nets(devices):
    """Nets that resistor segments alone touch among the kit devices, the mid points of the banks.

    Such a net takes no nodeset, because KLU holds no matrix element for it
    in the schematic, where no parasitic capacitor touches it, and a nodeset
    there voids the run. Its segments settle it in the first iteration.
    """
    touched = {}
    for device in devices:
        for net in set(device.terminals.values()):
            touched.setdefault(net, set()).add(device.model in noise.RESISTORS)
    return frozenset(net for net, kinds in touched.items() if kinds == {True})


def read_tile_devices(path, cell=CELL):
    if not os.path.isfile(path):
        raise TileError(f"{path}: no netlist")
    with open(path, errors="replace") as stream:
        return find_tile_devices(stream.read(), cell)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise TileError(f"code {code!r} is no {BITS}-bit code")
    return [(code >> bit) & 1 for bit in range(BITS)]


def nodeset_lines(nodes):
    return [f".nodeset v({name})={value:.10g}" for name, value in sorted(nodes.items())]


def deck_head(title, settings, ports, code, reference_na, reset=None, state=None, hold_v=None, nodes=None):
    """Title, models, netlist and sensor, the tile on its bench nets, supply, reference, code and reset level.

    Reset is held open and the sensor in state 0 unless other sources are given.
    With hold_v the sensor's far end is held there, otherwise it is left to the
    op control, which opens it. nodes replaces VIN's nodeset with one of every node.
    """
    # Decks after calibration must start from its nodes. From VIN's nodeset
    # alone, the PSRR op on the extracted tile at tt failed gmin and source
    # stepping and had not finished its transient op after 600 s.
    start = nodeset_lines(nodes) if nodes else [frontend.NODESET]
    lines = [f"* {title} at {settings.corner}",
             f".include {settings.header}",
             f".include {settings.netlist}",
             f".include {frontend.SENSOR_DECK}",
             f".options {frontend.OPTIONS}",
             *start,
             "",
             bench.instance("XDUT", CELL, ports, BENCH_NETS),
             f"XSENSOR vin hold state sensor kelvin={settings.kelvin:.6g}",
             "",
             "* supply, reference and reset level",
             f"VDD vdd 0 DC {settings.vdd:g}",
             f"IREF vdd iref DC {reference_na:g}n",
             f"VRST vrst 0 DC {frontend.RESET_LEVEL_V:g}",
             "",
             f"* code {code}"]
    lines += [f"VD{bit} d{bit} 0 DC {settings.vdd * level:g}" for bit, level in enumerate(code_bits(code))]
    lines += ["",
              "* reset, sensor state and the sensor's far end",
              reset or "VRESET rst 0 DC 0",
              state or "VSTATE state 0 DC 0",
              f"VHOLD hold 0 DC {0.0 if hold_v is None else hold_v:.10g}",
              ""]
    return lines


def probes(devices):
    """Names and expressions of a tile op point's printed values."""
    found = {"vin": "v(vin)", "vout": "v(vout)", "ibias": f"v(xdut.{devices.ibias_net.lower()})",
             "i_vrst": "i(vrst)", "i_vdd": "-i(vdd)"}
    front = devices.frontend
    for name, device, terminal in [("vb", front.qd[0], "c"), ("v1", front.q0[0], "c"), ("vs2", front.p0[0], "s")]:
        found[name] = f"v(xdut.{device.terminals[terminal].lower()})"
    for group in frontend.PARAMETERS:
        for index, device in enumerate(getattr(front, group)):
            for parameter in frontend.PARAMETERS[group]:
                found[f"{group}_{parameter}_{index}"] = device.probe(parameter)
    for index, device in enumerate(devices.mirror_input):
        found[f"mirror_ids_{index}"] = device.probe("ids")
    return found


def op_control(devices):
    """The op point with the sensor's far end open, its node voltages and its probes."""
    lines = [".control", "set num_threads=1", "set numdgt=10",
             "alter @g.xsensor.gsense[gain] = 0",
             "op",
             f"echo {NODES_BEGIN}",
             "print all",
             f"echo {NODES_END}"]
    for name, expression in probes(devices).items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines


def symbols_head(title, settings, ports, calibration, reference_na, symbol_s, state, offset_s=0.0):
    """deck_head at the calibrated code, started from its nodes, with reset asserted at each symbol's start."""
    return deck_head(title, settings, ports, calibration.code, reference_na,
                     reset=reset_source(settings.vdd, symbol_s, offset_s), state=state, hold_v=calibration.point.vin,
                     nodes=calibration.point.nodes)


def op_deck(title, settings, ports, devices, code, reference_na, nodes=None):
    lines = deck_head(title, settings, ports, code, reference_na, nodes=nodes)
    lines += op_control(devices)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def split_nodes(output):
    """The node voltages that 'print all' wrote between the markers, and the output without them."""
    lines = output.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == NODES_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == NODES_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TileError(f"ngspice printed {len(begins)} node lists opened and {len(ends)} closed, expected one")

    nodes = {}
    for line in lines[begins[0] + 1:ends[0]]:
        match = NODE_LINE.match(line.strip())
        if not match:
            continue
        name = match.group(1).lower()

        # device-internal nodes and branch currents take no nodeset
        if "#" in name or "@" in name or "(" in name:
            continue
        if not (name.startswith("xdut.") or name in OPEN_NETS):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TileError(f"ngspice printed node {name} = {match.group(2)!r}, which is no number") from None
        if not math.isfinite(value):
            raise TileError(f"ngspice printed node {name} = {value}")
        nodes[name] = value
    if "vin" not in nodes:
        raise TileError("ngspice printed no voltage of vin among the nodes")
    rest = "\n".join(lines[:begins[0]] + lines[ends[0] + 1:])
    return nodes, rest


@dataclass(frozen=True)
class TilePoint(OpPoint):
    code: int = 0
    nodes: dict = field(default_factory=dict)
    mirror_count: int = 0

    @property
    def dac_ic(self):
        """The DAC's output current, which the mirror's input device carries alone."""
        return sum(abs(self.values[f"mirror_ids_{index}"]) for index in range(self.mirror_count))


def tile_point(output, devices, vdd, code):
    nodes, rest = split_nodes(output)
    nodes = {name: value for name, value in nodes.items()
             if not (name.startswith("xdut.") and name[len("xdut."):].upper() in devices.resistor_nets)}
    values = read_printed(rest, list(probes(devices)))
    return TilePoint(vdd=vdd, values=values, devices=devices.frontend, code=code, nodes=nodes,
                     mirror_count=len(devices.mirror_input))


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Calibration:
    code: int
    target_a: float
    point: object
    points: dict

    @property
    def current_a(self):
        return self.point.q0_ic

    @property
    def error_pct(self):
        return (self.current_a - self.target_a) / self.target_a * 100.0

    @property
    def step_pct(self):
        """The mean step of one code over the bracket, as a share of the target."""
        rise = self.current_at(CODE_HIGH) - self.current_at(CODE_LOW)
        return rise / (CODE_HIGH - CODE_LOW) / self.target_a * 100.0

    def current_at(self, code):
        return self.points[code].q0_ic


def _current(point, code):
    return frontend._finite(point.q0_ic, f"Q0's current at code {code}")


def search(measure, target_a, corner, steps=STEPS):
    """The code whose Q0 current is nearest target_a, by bisection between CODE_LOW and CODE_HIGH.

    measure(code, nodes) gives an op point with q0_ic and nodes, started from
    the node voltages given (None for none). CODE_HIGH starts from the code
    below it, and every bisection code from the nearest code already run.
    """
    target_a = frontend._positive(target_a, f"Q0's target current at {corner}")
    points = {CODE_LOW: measure(CODE_LOW, None)}
    points[CODE_HIGH - 1] = measure(CODE_HIGH - 1, None)
    points[CODE_HIGH] = measure(CODE_HIGH, points[CODE_HIGH - 1].nodes)
    low_a, high_a = _current(points[CODE_LOW], CODE_LOW), _current(points[CODE_HIGH], CODE_HIGH)
    if high_a <= low_a:
        raise TileError(f"at {corner}, Q0 carries {high_a * 1e6:.4g} uA at code {CODE_HIGH}, no more than "
                        f"{low_a * 1e6:.4g} uA at code {CODE_LOW}, so the code cannot be bisected")
    if not low_a <= target_a <= high_a:
        raise TileError(f"at {corner}, the target of {target_a * 1e6:.4g} uA lies outside the {low_a * 1e6:.4g} uA "
                        f"at code {CODE_LOW} and {high_a * 1e6:.4g} uA at code {CODE_HIGH}")

    low, high = CODE_LOW, CODE_HIGH
    for _ in range(steps):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if middle not in points:
            nearest = min(points, key=lambda code: (abs(code - middle), code))
            points[middle] = measure(middle, points[nearest].nodes)
        if _current(points[middle], middle) < target_a:
            low = middle
        else:
            high = middle
    if high - low > 1:
        raise TileError(f"at {corner}, {steps} bisection steps left codes {low} to {high} open")

    code = nearest_code(low, _current(points[low], low), high, _current(points[high], high), target_a)
    return Calibration(code=code, target_a=target_a, point=points[code], points=points)


def nearest_code(low, low_a, high, high_a, target_a):
    """The code of the two whose current is nearer the target; the lower one on a tie."""
    if abs(high_a - target_a) < abs(low_a - target_a):
        return high
    return low


def calibrate(settings, ports, devices, target_ua, reference_na, name, cache_folder=None):
    """The calibrated code at this corner, searched once for each set of inputs and shared through
    the calibration cache. The bench that searches runs each code in its own folder, named after it."""
    # imported here, because calibration imports this module
    from goose_bias.analysis import calibration

    def measure(code, nodes):
        title = f"{name}: {CELL} at code {code}, reset open, sensor's far end open"
        deck = op_deck(title, settings, ports, devices, code, reference_na, nodes)
        output = bench.run(deck, settings.folder, f"{name}_code_{code:03d}")
        return tile_point(output, devices, settings.vdd, code)

    if settings.corner not in target_ua:
        raise TileError(f"no Q0 target current for corner {settings.corner}")
    target_a = target_ua[settings.corner] * 1e-6
    return calibration.cached(settings, ports, devices, target_a, reference_na,
                              lambda: search(measure, target_a, settings.corner, STEPS), cache_folder)


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

def symbol_rate(environment=None):
    """The symbol rate that a spec row's at = {symbol_rate = ...} hands the bench."""
    environment = os.environ if environment is None else environment
    word = environment.get("SIGNOFF_SYMBOL_RATE", "")
    if not word:
        raise TileError("SIGNOFF_SYMBOL_RATE is not set, so no spec row gives this bench its symbol rate")
    try:
        rate = float(word)
    except ValueError:
        raise TileError(f"SIGNOFF_SYMBOL_RATE = {word!r} is no number") from None
    if not math.isfinite(rate) or rate <= 0:
        raise TileError(f"SIGNOFF_SYMBOL_RATE = {word} is no rate")
    if 1.0 / rate < 2 * (RESET_S + 2 * EDGE_S):
        raise TileError(f"a symbol of {1e6 / rate:.4g} us leaves less time to integrate than reset takes")
    return rate


def reset_source(vdd, symbol_s, offset_s=0.0):
    """Reset asserted for RESET_S from the start of each symbol; the symbols start at offset_s."""
    low = symbol_s - RESET_S - 2 * EDGE_S
    return (f"VRESET rst 0 PULSE({vdd:g} 0 {offset_s + RESET_S:.10g} {EDGE_S:.10g} {EDGE_S:.10g} {low:.10g} "
            f"{symbol_s:.10g})")


def reset_end(index, symbol_s, offset_s=0.0):
    """Mid-point of reset's falling edge in symbol index, where integration starts."""
    return offset_s + index * symbol_s + RESET_S + EDGE_S / 2


def sample_time(index, symbol_s, offset_s=0.0):
    """Just before the next reset's rising edge, where VOUT is sampled."""
    return offset_s + (index + 1) * symbol_s - EDGE_S - SAMPLE_AHEAD_S


def state_source(states, symbol_s, offset_s=0.0, lag_s=0.0):
    """The sensor steps lag_s after the start of each symbol, while reset is asserted."""
    if not 0.0 <= lag_s <= RESET_S - EDGE_S:
        raise TileError(f"a state step {lag_s * 1e9:g} ns into the symbol does not end inside reset")
    points = [(0.0, states[0])]
    for index in range(1, len(states)):
        start = offset_s + index * symbol_s + lag_s
        points += [(start, states[index - 1]), (start + EDGE_S, states[index])]
    return "VSTATE state 0 PWL(" + " ".join(f"{time:.10g} {level:g}" for time, level in points) + ")"


def tran_line(symbol_s, symbols):
    step = symbol_s / POINTS
    return f"tran {step:.10g} {symbols * symbol_s:.10g} 0 {step:.10g}"


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PowerHand:
    """Branch currents of the power budget, each from VDD, at the op point."""
    vdd: float
    q0_a: float
    qd_a: float
    mirror_a: float
    p0_a: float
    reference_a: float

    @property
    def branches(self):
        return {"q0": self.q0_a, "qd": self.qd_a, "mirror": self.mirror_a, "p0": self.p0_a,
                "reference": self.reference_a}

    @property
    def current_a(self):
        return sum(self.branches.values())

    @property
    def power_w(self):
        return self.vdd * self.current_a


def power_hand(point, reference_a):
    """The budget's branches at a tile op point; the switches draw nothing there."""
    hand = PowerHand(vdd=frontend._positive(point.vdd, "VDD"), q0_a=point.q0_ic, qd_a=point.qd_ic,
                     mirror_a=point.dac_ic, p0_a=point.p0_ids, reference_a=reference_a)
    for name, current in hand.branches.items():
        frontend._positive(current, f"the {name} branch current")
    return hand


def source_powers(means):
    """Each source's mean power and the total that counts it.

    A source that takes in power on average (the reset level sinks P0's
    current during reset) counts as zero, because its driver dissipates that
    power rather than returning it to the supply.
    """
    if not means:
        raise TileError("no source powers to sum")
    values = {name: frontend._finite(value, f"mean power of {name}") for name, value in means.items()}
    total = sum(max(value, 0.0) for value in values.values())
    if total <= 0:
        raise TileError("no source delivers power on average, so the run drew nothing")
    return values, total


def largest_swing(swings, count):
    """The largest of count peak-to-peak swings, and how far the last lies from the first."""
    values = [frontend._finite(value, f"swing {index}") for index, value in enumerate(swings)]
    if len(values) != count:
        raise TileError(f"{len(values)} symbol swings, expected {count}")
    if min(values) < 0:
        raise TileError(f"a peak-to-peak swing of {min(values):.6g} V is below zero")
    return max(values), abs(values[-1] - values[0])


def rejection_db(gain_vin, gain_vdd):
    """The gain from VIN over the gain from VDD, in dB."""
    gain_vin = frontend._positive(gain_vin, "gain from VIN")
    gain_vdd = frontend._positive(gain_vdd, "gain from VDD")
    return 20.0 * math.log10(gain_vin / gain_vdd)


def ratio(value, reference, what):
    value = frontend._finite(value, what)
    reference = frontend._finite(reference, f"{what} reference")
    if reference == 0:
        raise TileError(f"{what}: the reference is zero, so no ratio can be formed")
    return value / reference


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def mismatch_run(header):
    """Whether a corner header loads the kit's mismatch sections, as a sample of a mismatch row does."""
    if not os.path.isfile(header):
        raise TileError(f"{header}: no corner header")
    with open(header, errors="replace") as stream:
        cards = [line.lower().split() for line in stream]
    return any(words and words[0] == ".lib" and words[-1].endswith("_mismatch") for words in cards)


def run_bench(name, measure):
    """One signoff bench on the tile: measure(settings, ports, devices) gives (name, value) pairs.

    The netlist is merged, except in a mismatch sample, where every finger
    carries its own mismatch.
    """
    def work():
        found = frontend.settings()
        if not mismatch_run(found.header):
            found = dataclasses.replace(found, netlist=merge.merged_netlist(found.netlist, found.folder))
        ports = bench.subckt_ports(found.netlist, CELL)
        return measure(found, ports, read_tile_devices(found.netlist))

    return bench.report(name, work)
