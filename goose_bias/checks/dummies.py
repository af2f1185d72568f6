# ============================================================================
# dummies.py: dummy ties and floating gates of an extracted cell
# ============================================================================

import os
import sys
from collections import defaultdict
from dataclasses import dataclass, field

from goose_bias import cells
from goose_bias.checks import arguments, plural, report_cells

MOS_MODELS    = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
DIRECTIONS    = {"input", "output", "inout", "supply", "ground"}
PIN_FIELDS    = 5
MIN_TERMINALS = 2


class DummiesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple

    @property
    def mos(self):
        return self.model.lower() in MOS_MODELS


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list
    resistors: list


@dataclass
class Verdict:
    cell: str
    expected: object
    tied: list = field(default_factory=list)
    signal: list = field(default_factory=list)
    floating: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def expected_total(self):
        return sum(self.expected.values()) if isinstance(self.expected, dict) else self.expected

    def figures(self):
        expected = self.expected
        if isinstance(expected, dict):
            rails = ", ".join(f"{count} on {rail}" for rail, count in sorted(expected.items()))
            expected = f"{self.expected_total} ({rails})"
        return (f"{len(self.tied)} tied of {expected} expected, {plural(len(self.signal), 'signal device')}, "
                f"{plural(len(self.floating), 'floating gate')}")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def logical_lines(text):
    """(line number, text) of each statement, with '+' continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DummiesError(f"line {number}: a '+' continuation with no line before it")
            joined[-1][1].append(line[1:].strip())
            continue
        joined.append((number, [line]))
    return [(number, " ".join(part for part in parts if part)) for number, parts in joined]


def parse_x(number, words):
    """An X line: its terminals run up to the model, the last word before the first key=value."""
    name = words[0]
    for word in words[1:]:
        if word.startswith("=") or word.endswith("="):
            raise DummiesError(f"line {number}: {name} has a parameter split around '=' ({word!r})")
    first_value = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[first_value:]):
        raise DummiesError(f"line {number}: {name} has a bare word among its parameters")
    terminals = tuple(words[1:first_value - 1])
    if len(terminals) < MIN_TERMINALS:
        raise DummiesError(f"line {number}: {name} has too few words for terminals and a model")
    model = words[first_value - 1]
    device = Device(name, model, terminals)
    if device.mos and len(terminals) != 4:
        raise DummiesError(f"line {number}: {name} is a {model} with {len(terminals)} terminals, not D G S B")
    return device


def parse_netlist(text, cell):
    """The cell's flat subcircuit: its ports, X devices and R lines; C lines make no DC path."""
    ports, devices, resistors, names = None, [], [], set()
    inside, closed = False, False

    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()

        # Cards
        if keyword == ".subckt":
            if inside or closed:
                raise DummiesError(f"line {number}: a second .subckt, so the netlist is not one flat cell")
            if len(words) < 2:
                raise DummiesError(f"line {number}: a .subckt with no name")
            if words[1].lower() != cell.lower():
                raise DummiesError(f"line {number}: .subckt {words[1]} is not {cell}")
            ports = words[2:]
            if any("=" in port for port in ports):
                raise DummiesError(f"line {number}: .subckt {cell} carries parameters, which this check does not read")
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise DummiesError(f"line {number}: .ends with no open .subckt")
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise DummiesError(f"line {number}: .ends {words[1]} closes {cell}")
            inside, closed = False, True
            continue
        if keyword == ".global" or (keyword == ".end" and closed):
            continue

        # Elements
        if keyword[0] not in "xrc":
            raise DummiesError(f"line {number}: {words[0]!r} is a line kind this check does not read")
        if not inside:
            raise DummiesError(f"line {number}: {words[0]} stands outside .subckt {cell}")
        if words[0] in names:
            raise DummiesError(f"line {number}: {words[0]} is named twice")
        names.add(words[0])
        if keyword[0] == "x":
            devices.append(parse_x(number, words))
        elif len(words) < 4:
            raise DummiesError(f"line {number}: {words[0]} needs two nodes and a value")
        elif keyword[0] == "r":
            resistors.append(Device(words[0], "r", tuple(words[1:3])))

    if ports is None:
        raise DummiesError(f"no .subckt {cell}")
    if not closed:
        raise DummiesError(f".subckt {cell} has no .ends")
    if not devices:
        raise DummiesError(f".subckt {cell} holds no device")
    return Netlist(cell, ports, devices, resistors)


def parse_pins(text):
    """{port: direction} of a pin list."""
    directions = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != PIN_FIELDS:
            raise DummiesError(f"pin list line {number}: {len(words)} fields where a row has {PIN_FIELDS}")
        port, direction = words[0], words[1]
        if direction not in DIRECTIONS:
            raise DummiesError(f"pin list line {number}: {port} has the unknown direction {direction!r}")
        if port in directions:
            raise DummiesError(f"pin list line {number}: {port} is listed twice")
        directions[port] = direction
    if not directions:
        raise DummiesError("the pin list holds no port")
    return directions


def supplies_of(directions):
    return {port for port, direction in directions.items() if direction == "supply"}


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def judge(netlist, supplies, expected):
    """Tied dummies against the expected count, dummy gates and bulks off their rail, and floating gates.

    expected is one total, or a count for each rail."""
    if not supplies:
        raise DummiesError("the pin list names no supply port")
    missing = sorted(set(supplies) - set(netlist.ports))
    if missing:
        raise DummiesError(f"supply {', '.join(missing)} of the pin list is no port of .subckt {netlist.cell}")
    verdict = Verdict(netlist.cell, expected)

    # Nets are told apart by name alone. R lines are not shorted, as they may
    # be real resistors, so a rail split into sub-nodes hides its dummies.

    # Dummies and signal devices
    rails = defaultdict(int)
    for device in netlist.devices:
        if device.mos:
            drain, gate, source, bulk = device.terminals
            if drain != source or drain not in supplies:
                verdict.signal.append(device.name)
                continue
            stray = [(role, net) for role, net in (("gate", gate), ("bulk", bulk)) if net != drain]
            for role, net in stray:
                verdict.faults.append(f"dummy {device.name} on {drain} has its {role} on {net}")
            if not stray:
                verdict.tied.append(device.name)
                rails[drain] += 1
        elif len(set(device.terminals)) == 1 and device.terminals[0] in supplies:
            verdict.tied.append(device.name)
            rails[device.terminals[0]] += 1
        else:
            verdict.signal.append(device.name)

    if isinstance(expected, dict):
        for rail in sorted(set(expected) | set(rails)):
            if rails[rail] != expected.get(rail, 0):
                verdict.faults.append(f"tied dummies on {rail}: {rails[rail]}, where the parameter set has "
                                      f"{expected.get(rail, 0)}")
    elif len(verdict.tied) != expected:
        verdict.faults.append(f"tied dummies: {len(verdict.tied)}, where the parameter set has {expected}")

    # Floating gates
    gates, held = defaultdict(list), set(netlist.ports)
    for device in netlist.devices:
        if device.mos:
            drain, gate, source, bulk = device.terminals
            gates[gate].append(device.name)
            held.update((drain, source, bulk))
        else:
            held.update(device.terminals)
    for resistor in netlist.resistors:
        held.update(resistor.terminals)
    for net in sorted(set(gates) - held):
        verdict.floating.append(net)
        verdict.faults.append(f"gate net {net} floats ({', '.join(gates[net])})")
    return verdict


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read(path, what):
    if not os.path.isfile(path):
        raise DummiesError(f"{path}: no {what}")
    with open(path, errors="replace") as stream:
        return stream.read()


def expected_dummies(params):
    """The tied dummies of a parameter set, by rail where its primitive counts them so."""
    by_rail = getattr(cells.generator(params), "dummy_rails", None)
    if by_rail is not None:
        return by_rail(params)
    count = getattr(cells.generator(params), "dummy_count", None)
    if count is None:
        raise DummiesError(f"{params.name}: its primitive has no dummy_count")
    return count(params)


def check_files(netlist_path, pins_path, params):
    """The verdict on one extracted netlist and pin list, against a parameter set."""
    netlist = parse_netlist(read(netlist_path, "extracted netlist"), params.name)
    directions = parse_pins(read(pins_path, "pin list"))
    return judge(netlist, supplies_of(directions), expected_dummies(params))


def check(cell, build="build", params="params"):
    netlist_path = os.path.join(build, "extracted", f"{cell}.spice")
    pins_path = os.path.join(build, cell, f"{cell}.pins")
    try:
        loaded = cells.load(os.path.join(params, f"{cell}.py"))
    except cells.ParameterError as error:
        raise DummiesError(str(error)) from error
    return check_files(netlist_path, pins_path, loaded)


def report(cell, build="build", params="params"):
    verdict = check(cell, build, params)
    if verdict.faults:
        raise DummiesError("; ".join(verdict.faults))
    return f"dummies {cell}: {verdict.figures()}"


def main(argv=None):
    options = arguments("Check the dummies and gate nets of extracted cells.", argv, params=True)
    return report_cells("dummies", options.cells, lambda cell: report(cell, options.build, options.params),
                        DummiesError)


if __name__ == "__main__":
    sys.exit(main())
