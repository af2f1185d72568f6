# ============================================================================
# kit_lvs.py: a cell against its CDL on the kit's LVS deck
# ============================================================================

import os
import shutil
import subprocess
import sys

from goose_bias import kit
from goose_bias.checks import arguments, report_cells

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
RUN_LIMIT_S = 1800


class KitLvsError(Exception):
    pass


def deck():
    return os.path.join(kit.klayout_path(), "tech", "lvs", "run_lvs.py")


# ----------------------------------------------------------------------------
# Outcome of a finished run
# ----------------------------------------------------------------------------

def log_verdict(path):
    """True for a match and False for a mismatch, from the deck's own log of the cell."""
    if not os.path.isfile(path):
        raise KitLvsError(f"{path}: no log, so the run did not finish")
    with open(path, errors="replace") as stream:
        text = stream.read()
    found = [verdict for phrase, verdict in ((MATCH, True), (MISMATCH, False)) if phrase in text]
    if len(found) != 1:
        raise KitLvsError(f"{path}: {'both verdicts' if found else 'no verdict'} in the log")
    return found[0]


def xref_summary(path):
    """Circuit and device pairs of the .lvsdb cross-reference, and those that do not match."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise KitLvsError(f"{path}: no .lvsdb")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except RuntimeError as error:
        raise KitLvsError(f"{path}: cannot be read ({error})") from error
    xref = lvs.xref()
    if xref is None:
        raise KitLvsError(f"{path}: holds no cross-reference")

    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    circuits, devices, faults = 0, 0, []
    for circuit in xref.each_circuit_pair():
        circuits += 1
        names = [side.name if side else "-" for side in (circuit.first(), circuit.second())]
        if circuit.status() not in good:
            faults.append(f"circuit {names[0]} / {names[1]}: {circuit.status()}")
        for device in xref.each_device_pair(circuit):
            devices += 1
            if device.status() not in good:
                sides = [side.expanded_name() if side else "-" for side in (device.first(), device.second())]
                faults.append(f"device {sides[0]} / {sides[1]}: {device.status()}")
    if circuits == 0:
        raise KitLvsError(f"{path}: the cross-reference holds no circuit")
    return devices, faults


def outcome(run_dir, cell):
    """Matched device pairs; raises KitLvsError unless the log and the cross-reference both match."""
    matched = log_verdict(os.path.join(run_dir, f"{cell}.log"))
    devices, faults = xref_summary(os.path.join(run_dir, f"{cell}.lvsdb"))
    if matched and faults:
        raise KitLvsError(f"{cell}: the log reports a match, but the cross-reference does not: {faults[0]}")
    if not matched:
        detail = "; ".join(faults[:6]) if faults else "no device pair named"
        raise KitLvsError(f"{cell}: netlists do not match ({detail})")
    return devices


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(cell, layout, netlist, run_dir):
    for path in (layout, netlist):
        if not os.path.isfile(path):
            raise KitLvsError(f"{path}: missing")
    if not os.path.isfile(deck()):
        raise KitLvsError(f"{deck()}: the kit's LVS deck is missing")

    shutil.rmtree(run_dir, ignore_errors=True)
    scratch = os.path.join(run_dir, "tmp")
    os.makedirs(scratch)
    command = [sys.executable, deck(), f"--layout={os.path.abspath(layout)}",
               f"--netlist={os.path.abspath(netlist)}", f"--topcell={cell}",
               f"--run_dir={os.path.abspath(run_dir)}"]
    environment = dict(os.environ, TMPDIR=os.path.abspath(scratch))
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise KitLvsError(f"{cell}: the kit's LVS deck did not finish in {RUN_LIMIT_S} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as stream:
        stream.write(output)

    # The deck exits 0 on a mismatch too, so only its log and .lvsdb decide
    if result.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if "ERROR" in line]
        reason = errors[0] if errors else f"see {run_dir}/run_lvs.out"
        raise KitLvsError(f"{cell}: run_lvs.py exited {result.returncode}: {reason}")
    return outcome(run_dir, cell)


def report(cell, build="build"):
    folder = os.path.join(build, cell)
    devices = run(cell, os.path.join(folder, f"{cell}.gds"), os.path.join(folder, f"{cell}.cdl"),
                  os.path.join(build, "kit_lvs", cell))
    return f"kit_lvs {cell}: match, {devices} device pairs"


def main(argv=None):
    options = arguments("Run a built cell through the kit's KLayout LVS deck.", argv)
    return report_cells("kit_lvs", options.cells, lambda cell: report(cell, options.build), KitLvsError)


if __name__ == "__main__":
    sys.exit(main())
