# ============================================================================
# passives.py: extracted resistance and capacitance against hand values
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass

from goose_bias import cells, ngspice
from goose_bias.checks import arguments
from goose_bias.primitives.cap_array import CapArray
from goose_bias.primitives.resistor_bank import ResistorBank

# Typical sheet values and MIM density, as the kit notes give them
SHEET_OHM       = {"rppd": 260.0, "rhigh": 1360.0}
MIM_AREA_FF_UM2 = 1.5
MIM_EDGE_FF_UM  = 0.04

# From the r3_cmc cards of the kit's resistors_mod.lib: the width offset,
# which the subcircuit and the card both add, so the body sees it twice, and
# rzspec, the resistance of each head times the width.
WIDTH_BIAS_UM   = {"rppd": 2 * 0.006, "rhigh": 2 * -0.04}
HEAD_OHM_UM     = {"rppd": 35.0, "rhigh": 80.0}

# The hand value leaves out the wiring and the parasitic capacitance, which
# stay well inside this bound. A factor of 2 or a missing group does not.
AGREEMENT       = 0.10
FREQUENCY_HZ    = 100e3
RESULT          = re.compile(r"^(resistance|capacitance)\s+(\S+)\s*$")


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    cell: str
    quantity: str
    terminal: str
    extracted: float
    hand: float

    @property
    def deviation(self):
        return self.extracted / self.hand - 1.0

    @property
    def agrees(self):
        return abs(self.deviation) <= AGREEMENT

    def row(self):
        unit, scale = ("kOhm", 1e3) if self.quantity == "resistance" else ("pF", 1e-12)
        return (f"{self.cell:<18} {self.terminal:<8} {self.extracted / scale:>11.3f} {self.hand / scale:>11.3f} "
                f"{unit:<5} {100 * self.deviation:>+7.2f} %  {'agrees' if self.agrees else 'DISAGREES'}")


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def hand_resistance(model, segments, width_um, length_um):
    """Series value of equal straight segments from the sheet value, the width bias and the heads (ohm)."""
    if model not in SHEET_OHM:
        raise PassiveError(f"model {model!r} has no sheet value here (only {', '.join(SHEET_OHM)})")
    body = SHEET_OHM[model] * length_um / (width_um + WIDTH_BIAS_UM[model])
    return segments * (body + 2 * HEAD_OHM_UM[model] / width_um)


def hand_capacitance(units, side_um):
    """Parallel value of equal square MIM units from the area and edge densities (F)."""
    return units * (MIM_AREA_FF_UM2 * side_um ** 2 + MIM_EDGE_FF_UM * 4 * side_um) * 1e-15


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def subckt_ports(text, cell):
    """The port list of .subckt CELL in a netlist."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise PassiveError(f"no .subckt {cell} in the extracted netlist")


def deck_text(cell, netlist_path, ports, driven, quantity):
    """A testbench that drives one port with every other port grounded."""
    nodes = ["drive" if port == driven else "0" for port in ports]
    if quantity == "resistance":
        source = "VDRIVE drive 0 DC 1"
        analysis = ["op", "let value = -1 / i(vdrive)"]
    else:
        source = "VDRIVE drive 0 DC 0 AC 1"
        analysis = [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                    f"let value = imag(-i(vdrive)) / (2 * pi * {FREQUENCY_HZ:g})"]
    lines = [f"* {cell}: extracted {quantity} from {driven} at tt",
             ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".include {os.path.abspath(netlist_path)}",
             f"XDUT {' '.join(nodes)} {cell}", source,
             ".control", "set num_threads=1"] + analysis + [f'echo "{quantity} $&value"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_result(text, quantity):
    """The one value that the deck echoes, which must be a finite positive number."""
    found = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == quantity:
            found.append(match.group(2))
    if len(found) != 1:
        raise PassiveError(f"ngspice printed {len(found)} {quantity} lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise PassiveError(f"ngspice printed {quantity} {found[0]!r}, which is no number") from None
    if not math.isfinite(value) or value <= 0:
        raise PassiveError(f"ngspice printed {quantity} {value}, which is no positive value")
    return value


def simulate(cell, netlist_path, driven, quantity, folder):
    """The extracted value seen from one port, from a one-thread batch run in its own folder."""
    if not os.path.isfile(netlist_path):
        raise PassiveError(f"{netlist_path}: no extracted netlist")
    with open(netlist_path, errors="replace") as stream:
        ports = subckt_ports(stream.read(), cell)
    if driven not in ports:
        raise PassiveError(f"{driven} is no port of .subckt {cell}")
    try:
        output = ngspice.run(folder, f"{cell}_{driven}", deck_text(cell, netlist_path, ports, driven, quantity))
    except ngspice.NgspiceError as error:
        raise PassiveError(str(error)) from None
    return parse_result(output, quantity)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def cases(params):
    """(terminal, quantity, hand value) of each figure that a parameter set asks for."""
    if isinstance(params, ResistorBank):
        return [(params.ends[0], "resistance",
                 hand_resistance(params.model, params.segments, params.width_um, params.segment_length_um))]
    if isinstance(params, CapArray):
        return [(group.top, "capacitance", hand_capacitance(group.units, params.side_um)) for group in params.groups]
    raise PassiveError(f"{params.name} is a {type(params).__name__}, which has no resistance or capacitance "
                       f"to compare")


def measure(cell, build="build", params_folder="params"):
    try:
        params = cells.load(os.path.join(params_folder, f"{cell}.py"))
    except cells.ParameterError as error:
        raise PassiveError(str(error)) from error
    netlist = os.path.join(build, "extracted", f"{cell}.spice")
    folder = os.path.join(build, "passives", cell)
    return [Figure(cell, quantity, terminal, simulate(cell, netlist, terminal, quantity, folder), hand)
            for terminal, quantity, hand in cases(params)]


def main(argv=None):
    options = arguments("Compare extracted resistance and capacitance with hand values at tt.", argv, params=True)

    print(f"{'cell':<18} {'terminal':<8} {'extracted':>11} {'hand':>11}       deviation")
    failed = 0
    for cell in options.cells:
        try:
            figures = measure(cell, options.build, options.params)
        except PassiveError as error:
            print(f"{cell:<18} FAIL: {error}")
            failed += 1
            continue
        for figure in figures:
            print(figure.row())
            failed += not figure.agrees
    print(f"passives: {'every figure within' if not failed else f'{failed} failed against'} "
          f"{100 * AGREEMENT:.0f} % of its hand value")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
