# ============================================================================
# bench.py: signoff command benches, their decks and ngspice output
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass

from goose_bias import ngspice

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


# One thread, and tables in the form that read_table takes
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_table(path, names, rows):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames, by name.

    The first line names the columns. rows=None takes any count from two,
    as a transient's time points come. Lines starting with # are comments,
    which ngspice never writes, so that case files can name their generator.
    """
    if not os.path.isfile(path):
        raise BenchError(f"{path}: ngspice wrote no table")
    with open(path, errors="replace") as stream:
        lines = [line.split() for line in stream if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise BenchError(f"{path}: empty table")
    header, body = lines[0], lines[1:]
    if header != list(names):
        raise BenchError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if rows is None:
        if len(body) < 2:
            raise BenchError(f"{path}: {len(body)} rows, expected two or more")
    elif len(body) != rows:
        raise BenchError(f"{path}: {len(body)} rows, expected {rows}")

    columns = {name: [] for name in names}
    for number, words in enumerate(body, start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}: line {number} holds {len(words)} values, expected {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path}: line {number}: {word!r} is no number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: line {number}: {name} is {value}")
            columns[name].append(value)
    return columns


def read_sweep(path, names, points, start, stop):
    """The columns of a sweep of points from start to stop, each in its order."""
    columns = read_table(path, ["v-sweep"] + list(names), points)
    scale = columns["v-sweep"]
    step = (stop - start) / (points - 1)
    for index, value in enumerate(scale):
        if abs(value - (start + index * step)) > 1e-6 * max(1.0, abs(step)):
            raise BenchError(f"{path}: point {index} is at {value:g}, expected {start + index * step:g}")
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
            raise BenchError(f"ngspice printed {name} {len(words)} times, expected once")
        try:
            values[name] = float(words[0])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {words[0]!r}, which is no number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"ngspice printed {name} = {values[name]}")
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    """The port list of .subckt CELL in a netlist, continuation lines included."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no netlist")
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
    raise BenchError(f"{path}: no .subckt {cell}")


def instance(name, cell, ports, nets):
    """An X line that joins each port of the cell to its bench net by name, whatever the port order."""
    wanted = {port.upper(): net for port, net in nets.items()}
    found = [port.upper() for port in ports]
    if len(set(found)) != len(found):
        raise BenchError(f".subckt {cell} names a port twice: {' '.join(ports)}")
    missing = sorted(set(wanted) - set(found))
    unknown = sorted(set(found) - set(wanted))
    if missing or unknown:
        raise BenchError(f".subckt {cell} lacks {', '.join(missing) or 'no port'} "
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
    kelvin: float = None


def settings(environment=None):
    """The corner and files that signoff hands a command bench."""
    environment = os.environ if environment is None else environment
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not environment.get(key):
            raise BenchError(f"{key} is not set, so this is no run of signoff")
        values[key] = environment[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[key]):
            raise BenchError(f"{key}: {values[key]} is missing")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {values['SIGNOFF_VDD']!r} is no number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD = {vdd} is no supply")
    kelvin = None
    if environment.get("SIGNOFF_TEMP"):
        try:
            kelvin = float(environment["SIGNOFF_TEMP"]) + 273.15
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is no number") from None
        if not math.isfinite(kelvin) or kelvin <= 0:
            raise BenchError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']} is no temperature")
    return Settings(folder=values["SIGNOFF_DIR"], header=values["SIGNOFF_HEADER"], netlist=values["SIGNOFF_NETLIST"],
                    corner=values["SIGNOFF_CORNER"], vdd=vdd, seed=environment.get("SIGNOFF_SEED", ""),
                    kelvin=kelvin)


def run(deck, folder, name, outputs=(), limit_s=ngspice.RUN_LIMIT_S):
    """Batch ngspice on one deck in its folder; returns what it printed."""
    try:
        return ngspice.run(folder, name, deck, outputs, limit_s)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def report(name, work):
    """Print the (name, value) pairs that work() gives as a bench's figures; 1 and the reason on any failure."""
    try:
        result = work()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in result:
        print(f"{figure} = {value:.6g}")
    return 0
