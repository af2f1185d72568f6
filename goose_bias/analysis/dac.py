# ============================================================================
# dac.py: DAC linearity, compliance and the benches' ngspice runs
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass

from goose_bias import ngspice

CODES       = 128
PRINTED     = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# ngspice's default tolerances left code 64 of a mismatch sample 0.004 LSB
# away from its own op point. These keep every spot code within 0.0001 LSB.
OPTIONS     = "reltol=1e-5 vntol=1e-9"
CONTROL     = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]


class DacError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _finite(values, what):
    values = [float(value) for value in values]
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise DacError(f"{what} {index} is {value}")
    return values


@dataclass(frozen=True)
class Linearity:
    currents: tuple

    @property
    def lsb(self):
        """The endpoint LSB, (I127 - I0) / 127, in the unit of the currents."""
        return (self.currents[-1] - self.currents[0]) / (len(self.currents) - 1)

    @property
    def steps(self):
        """Each step from code k - 1 to code k (k = 1 to 127), in LSB."""
        return tuple((high - low) / self.lsb for low, high in zip(self.currents, self.currents[1:]))

    @property
    def dnl(self):
        return tuple(step - 1.0 for step in self.steps)

    @property
    def inl(self):
        """Each code's distance from the line through codes 0 and 127, in LSB."""
        start = self.currents[0]
        return tuple((current - start) / self.lsb - code for code, current in enumerate(self.currents))

    @property
    def dnl_lsb(self):
        return max(abs(value) for value in self.dnl)

    @property
    def inl_lsb(self):
        return max(abs(value) for value in self.inl)

    @property
    def min_step_lsb(self):
        return min(self.steps)

    @property
    def monotonic(self):
        return 1 if all(step > 0 for step in self.steps) else 0


def linearity(currents):
    """Linearity of the 128 code currents, code 0 first."""
    currents = _finite(currents, "code")
    if len(currents) != CODES:
        raise DacError(f"{len(currents)} code currents, expected {CODES}")

    # A falling or flat endpoint line would flip the sense of every step
    if currents[-1] <= currents[0]:
        raise DacError(f"code {CODES - 1} sinks {currents[-1]:.6g}, no more than code 0 ({currents[0]:.6g}), "
                       f"so there is no LSB to measure against")
    return Linearity(tuple(currents))


def deviation_pct(currents):
    """(largest - smallest) / smallest of a compliance sweep, in percent."""
    currents = _finite(currents, "point")
    if len(currents) < 2:
        raise DacError(f"{len(currents)} compliance points, expected two or more")
    smallest = min(currents)
    if smallest <= 0:
        raise DacError(f"the smallest output current is {smallest:.6g}, which is no current sunk")
    return (max(currents) - smallest) / smallest * 100.0


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_table(path, names, rows):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames, by name.

    The first line names the columns. Lines starting with # are comments,
    which ngspice never writes, so that case files can name their generator.
    """
    if not os.path.isfile(path):
        raise DacError(f"{path}: ngspice wrote no table")
    with open(path, errors="replace") as stream:
        lines = [line.split() for line in stream if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise DacError(f"{path}: empty table")
    header, body = lines[0], lines[1:]
    if header != list(names):
        raise DacError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if len(body) != rows:
        raise DacError(f"{path}: {len(body)} rows, expected {rows}")

    columns = {name: [] for name in names}
    for number, words in enumerate(body, start=2):
        if len(words) != len(names):
            raise DacError(f"{path}: line {number} holds {len(words)} values, expected {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise DacError(f"{path}: line {number}: {word!r} is no number") from None
            if not math.isfinite(value):
                raise DacError(f"{path}: line {number}: {name} is {value}")
            columns[name].append(value)
    return columns


def read_codes(path, name="current"):
    """The 128 code currents of a linearity sweep, which must run over codes 0 to 127 in order."""
    columns = read_table(path, ["v-sweep", name], CODES)
    for code, value in enumerate(columns["v-sweep"]):
        if abs(value - code) > 1e-6:
            raise DacError(f"{path}: row {code} is at code {value:g}")
    return columns[name]


def read_sweep(path, names, points, start, stop):
    """The columns of a sweep of points from start to stop, each in its order."""
    columns = read_table(path, ["v-sweep"] + list(names), points)
    scale = columns["v-sweep"]
    step = (stop - start) / (points - 1)
    for index, value in enumerate(scale):
        if abs(value - (start + index * step)) > 1e-6 * max(1.0, abs(step)):
            raise DacError(f"{path}: point {index} is at {value:g}, expected {start + index * step:g}")
    return columns


def read_printed(text, names):
    """Values that the deck prints as 'name = value', each exactly once."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))

    values = {}
    for name, words in found.items():
        if len(words) != 1:
            raise DacError(f"ngspice printed {name} {len(words)} times, expected once")
        try:
            values[name] = float(words[0])
        except ValueError:
            raise DacError(f"ngspice printed {name} = {words[0]!r}, which is no number") from None
        if not math.isfinite(values[name]):
            raise DacError(f"ngspice printed {name} = {values[name]}")
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    """The port list of .subckt CELL in a netlist, continuation lines included."""
    if not os.path.isfile(path):
        raise DacError(f"{path}: no netlist")
    with open(path, errors="replace") as stream:
        lines = stream.read().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise DacError(f"{path}: no .subckt {cell}")


def deck_head(title, settings, ports, cell, bits, reference_na, iout_v):
    """Title, models, netlist and options, the DAC on its bench nets, and its supply, reference and output."""
    nets = {"IREF": "iref", "IOUT": "iout", "VDD": "vdd", "VSS": "0"}
    nets.update({f"D{bit}": f"d{bit}" for bit in range(bits)})
    sample = f", seed {settings.seed}" if settings.seed else ""
    return [f"* {title} at {settings.corner}{sample}",
            f".include {settings.header}",
            f".include {settings.netlist}",
            f".options {OPTIONS}",
            "",
            instance("XDUT", cell, ports, nets),
            "",
            "* supply, reference and output",
            f"VDD vdd 0 DC {settings.vdd:g}",
            f"IREF vdd iref DC {reference_na:g}n",
            f"VOUT iout 0 DC {iout_v:g}",
            ""]


def instance(name, cell, ports, nets):
    """An X line that joins each port of the cell to its bench net by name, whatever the port order."""
    wanted = {port.upper(): net for port, net in nets.items()}
    found = [port.upper() for port in ports]
    if len(set(found)) != len(found):
        raise DacError(f".subckt {cell} names a port twice: {' '.join(ports)}")
    missing = sorted(set(wanted) - set(found))
    unknown = sorted(set(found) - set(wanted))
    if missing or unknown:
        raise DacError(f".subckt {cell} lacks {', '.join(missing) or 'no port'} "
                       f"and has {', '.join(unknown) or 'no other port'}")
    return f"{name} {' '.join(wanted[port] for port in found)} {cell}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    folder: str
    header: str
    netlist: str
    corner: str
    vdd: float
    seed: str


def settings(environment=None):
    """The corner and files that signoff hands a command bench."""
    environment = os.environ if environment is None else environment
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not environment.get(key):
            raise DacError(f"{key} is not set, so this is no run of signoff")
        values[key] = environment[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[key]):
            raise DacError(f"{key}: {values[key]} is missing")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise DacError(f"SIGNOFF_VDD = {values['SIGNOFF_VDD']!r} is no number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise DacError(f"SIGNOFF_VDD = {vdd} is no supply")
    return Settings(folder=values["SIGNOFF_DIR"], header=values["SIGNOFF_HEADER"], netlist=values["SIGNOFF_NETLIST"],
                    corner=values["SIGNOFF_CORNER"], vdd=vdd, seed=environment.get("SIGNOFF_SEED", ""))


def run(deck, folder, name, outputs=()):
    """Batch ngspice on one deck in its folder; returns what it printed."""
    try:
        return ngspice.run(folder, name, deck, outputs)
    except ngspice.NgspiceError as error:
        raise DacError(str(error)) from None


def run_bench(name, cell, deck, table, measure):
    """One signoff bench: its deck around the netlist, run once, and its figures printed; 1 on any failure.

    deck(settings, ports) writes the deck, and measure(table_path, output) gives (name, value) pairs."""
    try:
        found = settings()
        ports = subckt_ports(found.netlist, cell)
        output = run(deck(found, ports), found.folder, name, [table])
        result = measure(os.path.join(found.folder, table), output)
    except DacError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in result:
        print(f"{figure} = {value:.6g}")
    return 0
