# ============================================================================
# frontend.py: front end sensor figures, margins and netlist walk
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass, field

from goose_bias.analysis import bench
from goose_bias.analysis.bench import BenchError, Settings, read_printed, read_sweep, run  # noqa: F401

# sensor model
SENSOR_OHM             = 133e3
BIAS_OHM               = 1e6
SENSOR_FARAD           = 2e-12
SENSOR_BIAS_A          = 1e-9
SENSOR_STEP_A          = 300e-12
SHOT_A                 = SENSOR_BIAS_A + SENSOR_STEP_A / 2
ELECTRON_C             = 1.602176634e-19

# section 3.3.3 of the reference document, for comparison only
REFERENCE_POLE_KHZ     = 600.0

# Q0's V_CE,sat is where its current is this share below its value at 1.0 V
SATURATION_DROP        = 0.01
SATURATION_REFERENCE_V = 1.0

# the sensor's far end may carry no more than this at the op point
HOLD_LIMIT_A           = 1e-12


# kit models that the walk picks out, with the device that each holds
KIT_DEVICES            = {"npn13g2": "q.qnpn13g2", "sg13_lv_pmos": "n.nsg13_lv_pmos", "cap_cmim": "c.c1"}
TERMINALS              = {"npn13g2": ("c", "b", "e", "bn"), "sg13_lv_pmos": ("d", "g", "s", "b"),
                          "cap_cmim": ("plus", "minus")}
DEPTH_LIMIT            = 20


# A front end figure that cannot be made fails as any bench does
FrontendError = BenchError


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FrontendError(f"{what} = {value!r} is no number") from None
    if not math.isfinite(value):
        raise FrontendError(f"{what} is {value}")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise FrontendError(f"{what} = {value:.6g} must be above zero")
    return value


# ----------------------------------------------------------------------------
# Input pole
# ----------------------------------------------------------------------------

def parallel_ohm(*resistances):
    return 1.0 / sum(1.0 / _positive(value, "resistance") for value in resistances)


def pole_hz(resistance, capacitance):
    return 1.0 / (2.0 * math.pi * _positive(resistance, "resistance") * _positive(capacitance, "capacitance"))


def rpi_ohm(beta, gm):
    """Q0's small-signal input resistance, beta / gm."""
    return _positive(beta, "beta") / _positive(gm, "gm")


def input_pole_hz(rpi=None, bias_ohm=BIAS_OHM):
    """The sensor node's pole over the sensor, Rb and, when given, Q0's r_pi."""
    resistances = [SENSOR_OHM, bias_ohm] + ([rpi] if rpi is not None else [])
    return pole_hz(parallel_ohm(*resistances), SENSOR_FARAD)


# ----------------------------------------------------------------------------
# Signal step by hand
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StepHand:
    """The step of VOUT, state 1 minus state 0, from the op point alone.

    It leaves out C1's pole, the input pole, the sensor node's settling
    during reset and every r_o, so the simulated step falls a little short.
    """
    rin_ohm: float
    vin_step_v: float
    first_gain: float
    second_gm_s: float
    current_step_a: float
    integration: float
    vout_step_v: float


def step_hand(gm_q0, rpi, rb_ohm, r1_ohm, gm_p0, rs2_ohm, r2_ohm, c2_farad, sample_s):
    """More current out of VIN lowers VIN and Q0's current, which raises V1 and
    cuts P0's current, so a step to state 1 lowers VOUT."""
    for value, what in [(gm_q0, "gm of Q0"), (r1_ohm, "R1"), (gm_p0, "gm of P0"), (rs2_ohm, "Rs2"),
                        (r2_ohm, "R2"), (c2_farad, "C2"), (sample_s, "sample time")]:
        _positive(value, what)
    rin = parallel_ohm(SENSOR_OHM, rb_ohm, rpi)
    vin_step = -SENSOR_STEP_A * rin
    first_gain = gm_q0 * r1_ohm
    second_gm = gm_p0 / (1.0 + gm_p0 * rs2_ohm)
    current_step = second_gm * first_gain * vin_step
    integration = 1.0 - math.exp(-sample_s / (r2_ohm * c2_farad))
    return StepHand(rin_ohm=rin, vin_step_v=vin_step, first_gain=first_gain, second_gm_s=second_gm,
                    current_step_a=current_step, integration=integration,
                    vout_step_v=current_step * r2_ohm * integration)


def state_means(samples, states):
    """Mean sampled VOUT in states 0 and 1, and the largest distance of a sample from its state's mean."""
    if len(samples) != len(states):
        raise FrontendError(f"{len(samples)} samples for {len(states)} symbols")
    values = [_finite(value, f"sample {index}") for index, value in enumerate(samples)]
    means = []
    for state in (0, 1):
        chosen = [value for value, bit in zip(values, states) if bit == state]
        if not chosen:
            raise FrontendError(f"no symbol of state {state} is sampled")
        means.append(sum(chosen) / len(chosen))
    spread = max(abs(value - means[bit]) for value, bit in zip(values, states))
    return means[0], means[1], spread


def step_ratio(step, hand):
    step = _finite(step, "step")
    hand = _finite(hand, "hand step")
    if hand == 0:
        raise FrontendError("the hand step is zero, so no ratio can be formed")
    return step / hand


# ----------------------------------------------------------------------------
# Saturation margins
# ----------------------------------------------------------------------------

def vcesat(voltages, currents, drop=SATURATION_DROP, reference_v=SATURATION_REFERENCE_V):
    """V_CE where the collector current is first, coming down from the
    reference V_CE, a share drop below its value there; linear between points."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise FrontendError(f"{len(voltages)} sweep voltages and {len(currents)} currents")
    voltages = [_finite(value, f"V_CE {index}") for index, value in enumerate(voltages)]
    currents = [_finite(value, f"I_C {index}") for index, value in enumerate(currents)]
    if any(high <= low for low, high in zip(voltages, voltages[1:])):
        raise FrontendError("the V_CE sweep does not rise")
    if abs(voltages[-1] - reference_v) > 1e-9:
        raise FrontendError(f"the V_CE sweep ends at {voltages[-1]:g} V, not at {reference_v:g} V")
    reference = currents[-1]
    if reference <= 0:
        raise FrontendError(f"the collector current at {reference_v:g} V is {reference:.6g}, so no current flows")

    target = (1.0 - drop) * reference
    for index in range(len(voltages) - 1, 0, -1):
        low, high = currents[index - 1], currents[index]
        if low < target <= high:
            share = (target - low) / (high - low)
            return voltages[index - 1] + share * (voltages[index] - voltages[index - 1])
    raise FrontendError(f"the collector current never falls {drop:.0%} below its value at {reference_v:g} V "
                        f"over {voltages[0]:g} to {voltages[-1]:g} V")


def margin(headroom, saturation):
    """Headroom left above a saturation voltage, both as magnitudes."""
    return abs(_finite(headroom, "headroom")) - abs(_finite(saturation, "saturation voltage"))


def least_margin(pairs):
    """The least margin over devices given as (headroom, saturation) pairs, with its pair."""
    if not pairs:
        raise FrontendError("no device to take a margin of")
    return min(((margin(headroom, saturation), headroom, saturation) for headroom, saturation in pairs),
               key=lambda item: item[0])


def check_hold(current_a):
    """The sensor's far end must carry no DC current at the op point."""
    current_a = _finite(current_a, "sensor far-end current")
    if abs(current_a) >= HOLD_LIMIT_A:
        raise FrontendError(f"the sensor's far end carries {current_a:.3g} A at the op point, "
                            f"not below {HOLD_LIMIT_A:.0e} A, so it is not held at VIN's op point")
    return current_a


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Call:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    calls: tuple


@dataclass(frozen=True)
class Device:
    """A kit-model call reached from the block, its terminals on the block's nets."""
    path: tuple
    model: str
    terminals: dict
    count: int
    params: dict = field(default_factory=dict)

    def probe(self, parameter, top="xdut"):
        kind, inner = KIT_DEVICES[self.model].split(".")
        return f"@{kind}.{'.'.join((top,) + self.path)}.{inner}[{parameter}]"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FrontendError(f"netlist: continuation {raw!r} follows no line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).split() for line in lines]


def _count(value, where):
    try:
        count = float(value)
    except ValueError:
        raise FrontendError(f"{where}: m={value!r} is no number") from None
    if count < 1 or count != int(count):
        raise FrontendError(f"{where}: m={value} is no whole device count")
    return int(count)


def parse_netlist(text):
    """The subcircuits of a netlist by lower-case name, with their X calls."""
    subckts = {}
    current = None
    for words in _logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FrontendError(f"netlist: .subckt {words[1]} opens inside .subckt {current[0]}")
            if len(words) < 2:
                raise FrontendError("netlist: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise FrontendError("netlist: .ends without .subckt")
            name, ports, calls = current
            if name.lower() in subckts:
                raise FrontendError(f"netlist: .subckt {name} is defined twice")
            subckts[name.lower()] = Subckt(name, tuple(ports), tuple(calls))
            current = None
        elif keyword.startswith("x") and current is not None:
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) < 2:
                raise FrontendError(f"netlist: {' '.join(words)!r} names no nets and model")
            current[2].append(Call(words[0], tuple(plain[:-1]), plain[-1],
                                   {key.lower(): value for key, value in params.items()}))
    if current is not None:
        raise FrontendError(f"netlist: .subckt {current[0]} has no .ends")
    return subckts


def walk(text, cell, terminals=TERMINALS):
    """Every call of a model in terminals under CELL, with its terminals on CELL's nets (upper case)
    or on path-qualified inner nets."""
    subckts = parse_netlist(text)
    if cell.lower() not in subckts:
        raise FrontendError(f"netlist: no .subckt {cell}")
    devices = []

    def descend(subckt, nets, path, count):
        if len(path) > DEPTH_LIMIT:
            raise FrontendError(f"netlist: calls nest deeper than {DEPTH_LIMIT} at {'.'.join(path)}")
        for call in subckt.calls:
            where = ".".join(path + (call.name,))
            mapped = tuple(nets.get(net.upper(), f"{'.'.join(path + (net,))}".upper()) for net in call.nets)
            multiple = count * _count(call.params.get("m", "1"), where)
            model = call.model.lower()
            if model in subckts:
                inner = subckts[model]
                if len(inner.ports) != len(call.nets):
                    raise FrontendError(f"netlist: {where} joins {len(call.nets)} nets to {inner.name}, "
                                        f"which has {len(inner.ports)} ports")
                descend(inner, {port.upper(): net for port, net in zip(inner.ports, mapped)},
                        path + (call.name.lower(),), multiple)
            elif model in terminals:
                if len(call.nets) != len(terminals[model]):
                    raise FrontendError(f"netlist: {where} joins {len(call.nets)} nets to {model}, "
                                        f"which has {len(terminals[model])} terminals")
                params = {key: value for key, value in call.params.items() if key != "m"}
                devices.append(Device(path + (call.name.lower(),), model, dict(zip(terminals[model], mapped)),
                                      multiple, params))

    top = subckts[cell.lower()]
    descend(top, {port.upper(): port.upper() for port in top.ports}, (), 1)
    return devices


@dataclass(frozen=True)
class FrontendDevices:
    q0: tuple
    qd: tuple
    p0: tuple
    c2: tuple

    @property
    def q0_count(self):
        return sum(device.count for device in self.q0)

    @property
    def q0_params(self):
        """The kit parameters that every Q0 device shares, m aside."""
        first = self.q0[0].params
        for device in self.q0[1:]:
            if device.params != first:
                raise FrontendError(f"Q0 devices differ: {'.'.join(device.path)} has {device.params}, "
                                    f"{'.'.join(self.q0[0].path)} has {first}")
        return first


def find_devices(text, cell="frontend", prefix=""):
    """Q0, Qd, P0 and C2 under CELL; prefix names the front end's inner nets
    (V1 and VB) where it sits inside a larger cell, as in "XFRONTEND." or "XFRONTEND_"."""
    devices = walk(text, cell)
    v1, vb = f"{prefix}V1".upper(), f"{prefix}VB".upper()
    q0 = tuple(device for device in devices if device.model == "npn13g2"
               and device.terminals["c"] == v1 and device.terminals["b"] == "VIN")
    qd = tuple(device for device in devices if device.model == "npn13g2"
               and device.terminals["c"] == vb and device.terminals["b"] == vb)
    p0 = tuple(device for device in devices if device.model == "sg13_lv_pmos" and device.terminals["g"] == v1)
    c2 = tuple(device for device in devices if device.model == "cap_cmim"
               and {device.terminals["plus"], device.terminals["minus"]} == {"VOUT", "VSS"})
    for found, what in [(q0, "Q0 (npn13g2 with collector V1 and base VIN)"),
                        (qd, "Qd (npn13g2 with collector and base on VB)"),
                        (p0, "P0 (sg13_lv_pmos with gate V1)")]:
        if not found:
            raise FrontendError(f"netlist: no {what} under {cell}")
    return FrontendDevices(q0, qd, p0, c2)


def read_devices(path, cell="frontend"):
    if not os.path.isfile(path):
        raise FrontendError(f"{path}: no netlist")
    with open(path, errors="replace") as stream:
        return find_devices(stream.read(), cell)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

ROOT                   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SENSOR_DECK            = os.path.join(ROOT, "benches", "sensor.sp")
RESET_LEVEL_V          = 0.3

# Tight tolerances, because the sensor's far end must carry well under 1 pA
# at the op point, and 1 pA is 133 nV across the sensor's 133 kOhm. The op
# starts with gmin stepping (noopiter): on the extracted block at slow, the
# first plain iteration found a singular matrix at a tied dummy npn, whose
# inner nodes carry almost no conductance with every terminal on VSS, and the
# stepping reaches the same point (within 1e-9 V) without that warning.
OPTIONS                = "reltol=1e-6 abstol=1e-15 vntol=1e-12 noopiter"

# A start near the diode's V_BE keeps the slow corner's first op from a
# singular first iteration in the rppd bank, which voids the run
NODESET                = ".nodeset v(vin)=0.63"

BENCH_NETS             = {"VIN": "vin", "IBIAS": "ibias", "RST": "rst", "VRST": "vrst", "VOUT": "vout",
                          "VDD": "vdd", "VSS": "0"}
NODES                  = {"vin": "v(vin)", "vout": "v(vout)", "ibias": "v(ibias)", "i_vrst": "i(vrst)",
                          "sensor_current": "(v(vin) - v(hold)) * sensor_gain"}
PARAMETERS             = {"q0": ("ic", "ib", "gm"), "qd": ("ic",), "p0": ("ids", "vdss", "vds", "gm"),
                          "c2": ("capacitance",)}


def settings(environment=None):
    """The corner and files that signoff hands a command bench, which must give its temperature here."""
    found = bench.settings(environment)
    if found.kelvin is None:
        raise FrontendError("SIGNOFF_TEMP is not set, so this is no run of signoff")
    return found


def instance(ports):
    return bench.instance("XDUT", "frontend", ports, BENCH_NETS)


def deck_head(title, settings, ports, bias_na):
    """Title, models, netlist and sensor, the block on its bench nets, its supply, bias and reset level."""
    return [f"* {title} at {settings.corner}",
            f".include {settings.header}",
            f".include {settings.netlist}",
            f".include {SENSOR_DECK}",
            f".options {OPTIONS}",
            NODESET,
            "",
            instance(ports),
            f"XSENSOR vin hold state sensor kelvin={settings.kelvin:.6g}",
            "",
            "* supply, bias, reset level and the sensor's far end",
            f"VDD vdd 0 DC {settings.vdd:g}",
            f"IBIAS ibias 0 DC {bias_na:g}n",
            f"VRST vrst 0 DC {RESET_LEVEL_V:g}",
            "VHOLD hold 0 DC 0",
            ""]


def probes(devices):
    """Names and expressions of the op point's printed values."""
    found = dict(NODES)

    # inner nodes by the nets that the walk found, as extraction may leave them unlabelled
    for name, device, terminal in [("vb", devices.qd[0], "c"), ("v1", devices.q0[0], "c"),
                                   ("vs2", devices.p0[0], "s")]:
        found[name] = f"v(xdut.{device.terminals[terminal].lower()})"

    for group in PARAMETERS:
        for index, device in enumerate(getattr(devices, group)):
            for parameter in PARAMETERS[group]:
                found[f"{group}_{parameter}_{index}"] = device.probe(parameter)
    return found


def op_control(devices):
    """The op point with the sensor's far end held at VIN's own op point.

    The sensor's conductance is set to zero for a first op, so that VIN
    settles where the far end carries nothing, and is restored once the far
    end is held there.
    """
    lines = [".control", "set num_threads=1", "set numdgt=10",
             "let sensor_gain = @g.xsensor.gsense[gain]",
             "alter @g.xsensor.gsense[gain] = 0",
             "op",
             "let vin_open = v(vin)",
             "alter vhold dc = vin_open",
             "alter @g.xsensor.gsense[gain] = sensor_gain",
             "op"]
    for name, expression in probes(devices).items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines


@dataclass(frozen=True)
class OpPoint:
    vdd: float
    values: dict
    devices: FrontendDevices

    def _sum(self, group, parameter):
        return sum(self.values[f"{group}_{parameter}_{index}"] for index in range(len(getattr(self.devices, group))))

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name]
        raise AttributeError(name)

    @property
    def q0_ic(self):
        return self._sum("q0", "ic")

    @property
    def q0_ib(self):
        return self._sum("q0", "ib")

    @property
    def q0_gm(self):
        return self._sum("q0", "gm")

    @property
    def qd_ic(self):
        return self._sum("qd", "ic")

    @property
    def p0_ids(self):
        return abs(self._sum("p0", "ids"))

    @property
    def p0_gm(self):
        return self._sum("p0", "gm")

    @property
    def c2(self):
        if not self.devices.c2:
            raise FrontendError("netlist: no C2 (cap_cmim from VOUT to VSS) under frontend")
        return self._sum("c2", "capacitance")

    @property
    def q0_beta(self):
        return _positive(self.q0_ic, "Q0 collector current") / _positive(self.q0_ib, "Q0 base current")

    @property
    def q0_rpi(self):
        return rpi_ohm(self.q0_beta, self.q0_gm)

    @property
    def p0_margin(self):
        """The least |V_DS| - V_DS,sat over P0's devices, with that device's two values."""
        return least_margin([(self.values[f"p0_vds_{index}"], self.values[f"p0_vdss_{index}"])
                             for index in range(len(self.devices.p0))])

    @property
    def rb(self):
        """Rb from its op drop over the current that leaves VIN (Q0's base, the sensor and its far end)."""
        current = self.q0_ib + SENSOR_BIAS_A + self.sensor_current
        return _positive((self.vb - self.vin) / _positive(current, "Rb current"), "Rb")

    @property
    def r1(self):
        return _positive((self.vdd - self.v1) / _positive(self.q0_ic, "Q0 collector current"), "R1")

    @property
    def rs2(self):
        return _positive((self.vdd - self.vs2) / _positive(self.p0_ids, "P0 current"), "Rs2")

    @property
    def r2(self):
        """R2 from VOUT over P0's current less what the reset gate returns to VRST."""
        return _positive(self.vout / _positive(self.p0_ids - self.i_vrst, "R2 current"), "R2")


def op_point(output, devices, vdd):
    values = read_printed(output, list(probes(devices)))
    point = OpPoint(vdd=vdd, values=values, devices=devices)
    check_hold(point.sensor_current)
    return point


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(name, measure):
    """One signoff bench: measure(settings, ports, devices) gives (name, value) pairs; 1 on any failure."""
    def work():
        found = settings()
        ports = bench.subckt_ports(found.netlist, "frontend")
        return measure(found, ports, read_devices(found.netlist))

    return bench.report(name, work)


# ----------------------------------------------------------------------------
# Input-pole study
# ----------------------------------------------------------------------------

def study(printed_text=None):
    rin = parallel_ohm(SENSOR_OHM, BIAS_OHM)
    lines = [f"sensor || Rb            {rin / 1e3:8.1f} kOhm",
             f"input pole, model       {input_pole_hz() / 1e3:8.1f} kHz",
             f"input pole, reference   {REFERENCE_POLE_KHZ:8.1f} kHz  (comparison only)"]
    if printed_text is not None:
        values = read_printed(printed_text, ["q0_beta", "q0_gm_us", "q0_rpi_kohm"])
        rpi = rpi_ohm(values["q0_beta"], values["q0_gm_us"] * 1e-6)
        lines += [f"r_pi of Q0              {rpi / 1e3:8.1f} kOhm",
                  f"input pole, with r_pi   {input_pole_hz(rpi) / 1e3:8.1f} kHz"]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 -m goose_bias.analysis.frontend [OP_BENCH_OUTPUT]", file=sys.stderr)
        return 2
    try:
        text = None
        if arguments:
            with open(arguments[0], errors="replace") as stream:
                text = stream.read()
        print(study(text))
    except (OSError, FrontendError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
