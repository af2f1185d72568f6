# ============================================================================
# spice.py: batch ngspice runs and their printed output
# ============================================================================

import math
import os
import re

import numpy as np

from goose_bias import ngspice

# corner: (cornerMOSlv section, cornerDIO section, VDD)
CORNERS = {
    "tt":   ("mos_tt", "dio_tt", 1.20),
    "slow": ("mos_ss", "dio_ss", 1.08),
    "fast": ("mos_ff", "dio_ff", 1.32),
}

PRINTED     = r"^{name}\s*=\s*(\S+)\s*$"


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder and runs
# ----------------------------------------------------------------------------

def prepare(folder):
    """Create the run folder and put the kit's .spiceinit beside the decks."""
    try:
        return ngspice.prepare(folder)
    except ngspice.NgspiceError as error:
        raise SpiceError(str(error)) from None


def run(folder, name, deck):
    """Run one deck in batch and return its log, which must hold no error."""
    try:
        return ngspice.run(folder, name, deck)
    except ngspice.NgspiceError as error:
        raise SpiceError(str(error)) from None


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def values(log, names):
    """Each named vector printed once as 'name = value', as finite numbers."""
    found = {}
    for name in names:
        matches = re.findall(PRINTED.format(name=re.escape(name)), log, re.MULTILINE | re.IGNORECASE)
        if len(matches) != 1:
            raise SpiceError(f"ngspice printed {len(matches)} values of {name}, expected one")
        try:
            value = float(matches[0])
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {matches[0]!r}, which is no number") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice printed {name} = {value}")
        found[name] = value
    return found


def table(path, columns, rows=None):
    """A wrdata file of real vectors: its x axis and one column of values per vector."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise SpiceError(f"ngspice wrote no table at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path} holds {data.shape[1]} columns, expected {2 * columns}")
    if rows is not None and data.shape[0] != rows:
        raise SpiceError(f"{path} holds {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds values that are not finite")
    axis = data[:, 0]
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], axis):
            raise SpiceError(f"{path} has columns on different axes")
    if axis.size > 1 and np.any(np.diff(axis) <= 0):
        raise SpiceError(f"{path} has an axis that does not rise")
    return axis, data[:, 1::2]
