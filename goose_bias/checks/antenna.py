# ============================================================================
# antenna.py: a built cell on the kit's antenna rules
# ============================================================================

import os
import shutil
import subprocess
import sys

from goose_bias import kit
from goose_bias.checks import arguments, plural, report_cells

RULE_PREFIX = "Ant."
RUN_LIMIT_S = 600


class AntennaError(Exception):
    pass


def deck():
    return os.path.join(kit.klayout_path(), "tech", "drc", "run_drc.py")


def report_path(run_dir, cell):
    """run_drc.py names its result database LAYOUT_TOPCELL_antenna.lyrdb."""
    return os.path.join(run_dir, f"{cell}_{cell}_antenna.lyrdb")


# ----------------------------------------------------------------------------
# Result database
# ----------------------------------------------------------------------------

def read_report(path, cell):
    """Item count of every rule in the result database, by rule name."""
    import klayout.rdb as rdb

    if not os.path.isfile(path):
        raise AntennaError(f"{path}: no result database")
    database = rdb.ReportDatabase("")
    try:
        database.load(path)
    except RuntimeError as error:
        raise AntennaError(f"{path}: cannot be read ({error})") from error
    if database.top_cell_name != cell:
        raise AntennaError(f"{path}: reports top cell {database.top_cell_name!r}, not {cell!r}")

    counts = {category.name(): category.num_items() for category in database.each_category()}
    if not any(name.startswith(RULE_PREFIX) for name in counts):
        raise AntennaError(f"{path}: names no antenna rule")
    return counts


def summary(counts):
    failing = [f"{name} {count}" for name, count in counts.items() if count]
    line = f"{plural(len(counts), 'rule')} run, {plural(sum(counts.values()), 'violation')}"
    return f"{line} ({', '.join(failing)})" if failing else line


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(cell, layout, run_dir):
    """Rule counts of a clean run; raises AntennaError on a violation or when the run cannot be read."""
    if not os.path.isfile(layout):
        raise AntennaError(f"{layout}: missing")
    if not os.path.isfile(deck()):
        raise AntennaError(f"{deck()}: the kit's DRC runner is missing")

    shutil.rmtree(run_dir, ignore_errors=True)
    scratch = os.path.join(run_dir, "tmp")
    os.makedirs(scratch)

    # The deck takes its thread count from --density_thr, which defaults to every core of the machine
    command = [sys.executable, deck(), f"--path={os.path.abspath(layout)}", f"--topcell={cell}", "--antenna_only",
               "--density_thr=1", f"--run_dir={os.path.abspath(run_dir)}"]
    environment = dict(os.environ, TMPDIR=os.path.abspath(scratch))
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"{cell}: run_drc.py did not finish in {RUN_LIMIT_S} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(run_dir, "run_drc.out"), "w") as stream:
        stream.write(output)
    return outcome(cell, result.returncode, output, report_path(run_dir, cell), run_dir)


def outcome(cell, status, output, path, run_dir):
    # run_drc.py exits 1 both on violations and on a failed run, so the two must agree
    if status not in (0, 1):
        raise AntennaError(f"{cell}: run_drc.py exited {status}, see {run_dir}/run_drc.out")
    try:
        counts = read_report(path, cell)
    except AntennaError as error:
        errors = [line.strip() for line in output.splitlines() if "ERROR" in line or "Error" in line]
        reason = f" ({errors[0]})" if errors else ""
        raise AntennaError(f"{cell}: run_drc.py exited {status}{reason}, and {error}") from error
    found = sum(counts.values())
    if status == 0 and found:
        raise AntennaError(f"{cell}: run_drc.py exited 0 over a report of {summary(counts)}")
    if status == 1 and not found:
        raise AntennaError(f"{cell}: run_drc.py exited 1 over a report without violations, see {run_dir}/run_drc.out")
    if found:
        raise AntennaError(f"{cell}: {summary(counts)}")
    return counts


def report(cell, build="build"):
    counts = run(cell, os.path.join(build, cell, f"{cell}.gds"), os.path.join(build, "antenna", cell))
    return f"antenna {cell}: {summary(counts)}"


def main(argv=None):
    options = arguments("Run built cells through the kit's antenna rules.", argv)
    return report_cells("antenna", options.cells, lambda cell: report(cell, options.build), AntennaError)


if __name__ == "__main__":
    sys.exit(main())
