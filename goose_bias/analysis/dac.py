# ============================================================================
# dac.py: DAC linearity, compliance and the benches' ngspice runs
# ============================================================================

import math
import os
from dataclasses import dataclass

from goose_bias.analysis.bench import (CONTROL, BenchError, Settings, instance, read_printed,  # noqa: F401
                                       read_sweep, read_table, report, run, settings, subckt_ports)

CODES       = 128

# Both codes of every major carry (2^k - 1 to 2^k), and code 127 for the endpoint LSB
CARRIES     = tuple((2 ** bit - 1, 2 ** bit) for bit in range(CODES.bit_length() - 1))
CARRY_CODES = tuple(sorted({code for pair in CARRIES for code in pair} | {CODES - 1}))

# ngspice's default tolerances left code 64 of a mismatch sample 0.004 LSB
# away from its own op point. These keep every spot code within 0.0001 LSB.
OPTIONS     = "reltol=1e-5 vntol=1e-9"


# A DAC figure that cannot be made fails as any bench does
DacError = BenchError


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
    def min_step_code(self):
        """The code that the least step leads into."""
        return self.steps.index(self.min_step_lsb) + 1

    @property
    def monotonic(self):
        return 1 if all(step > 0 for step in self.steps) else 0


def _endpoints(first, last):
    # A falling or flat endpoint line would flip the sense of every step
    if last <= first:
        raise DacError(f"code {CODES - 1} sinks {last:.6g}, no more than code 0 ({first:.6g}), "
                       f"so there is no LSB to measure against")


def linearity(currents):
    """Linearity of the 128 code currents, code 0 first."""
    currents = _finite(currents, "code")
    if len(currents) != CODES:
        raise DacError(f"{len(currents)} code currents, expected {CODES}")
    _endpoints(currents[0], currents[-1])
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
# Major carries
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Carries:
    currents: dict

    @property
    def lsb(self):
        """The endpoint LSB, (I127 - I0) / 127, as in the full sweep."""
        return (self.currents[CODES - 1] - self.currents[0]) / (CODES - 1)

    @property
    def steps(self):
        """The step into the upper code of each major carry, by that code, in LSB."""
        return {high: (self.currents[high] - self.currents[low]) / self.lsb for low, high in CARRIES}

    @property
    def min_step_lsb(self):
        return min(self.steps.values())

    @property
    def min_step_code(self):
        steps = self.steps
        return min(steps, key=steps.get)

    @property
    def monotonic(self):
        return 1 if all(step > 0 for step in self.steps.values()) else 0


def carries(currents):
    """The major carry steps from a mapping of code to current, which must hold every code of CARRY_CODES."""
    missing = [str(code) for code in CARRY_CODES if code not in currents]
    if missing:
        raise DacError(f"no current for code {', '.join(missing)} of the major carries")
    values = {}
    for code in CARRY_CODES:
        try:
            values[code] = float(currents[code])
        except (TypeError, ValueError):
            raise DacError(f"code {code} is {currents[code]!r}, which is no current") from None
        if not math.isfinite(values[code]):
            raise DacError(f"code {code} is {values[code]}")
    _endpoints(values[0], values[CODES - 1])
    return Carries(values)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_codes(path, name="current"):
    """The 128 code currents of a linearity sweep, which must run over codes 0 to 127 in order."""
    columns = read_table(path, ["v-sweep", name], CODES)
    for code, value in enumerate(columns["v-sweep"]):
        if abs(value - code) > 1e-6:
            raise DacError(f"{path}: row {code} is at code {value:g}")
    return columns[name]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(name, cell, deck, table, measure):
    """One signoff bench: its deck around the netlist, run once, and its figures printed; 1 on any failure.

    deck(settings, ports) writes the deck, and measure(table_path, output) gives (name, value) pairs."""
    def work():
        found = settings()
        ports = subckt_ports(found.netlist, cell)
        output = run(deck(found, ports), found.folder, name, [table])
        return measure(os.path.join(found.folder, table), output)

    return report(name, work)
