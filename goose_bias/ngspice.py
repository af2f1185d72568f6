# ============================================================================
# ngspice.py: batch ngspice runs with the kit's set-up
# ============================================================================

import os
import re
import shutil
import subprocess

from goose_bias import kit

# A hung run is a failure, so every run has a bound
RUN_LIMIT_S = 600

# ngspice in batch mode exits 0 after a failed analysis, and settles a
# singular circuit through a transient op, so these lines void a run too
FAILURE     = re.compile(r"^\s*(error\b.*|.*\baborted\b.*|doanalyses:.*|.*vector \S+ is not available.*"
                         r"|.*no such vector.*|.*singular matrix.*)$", re.MULTILINE | re.IGNORECASE)


class NgspiceError(Exception):
    pass


def spiceinit_path():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), kit.KIT, "libs.tech", "ngspice", ".spiceinit")


def prepare(folder):
    """The run folder, with the kit's .spiceinit beside the decks."""
    source = spiceinit_path()
    if not os.path.isfile(source):
        raise NgspiceError(f"{source}: the kit's set-up is missing, so no .spiceinit loads its models")
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(source, os.path.join(folder, ".spiceinit"))
    return folder


def run(folder, name, deck, outputs=(), limit_s=RUN_LIMIT_S):
    """One deck in batch, one thread, in its folder; returns what ngspice printed.

    The files named in outputs are removed first, so that a table left by an
    earlier run is never read as this run's.
    """
    prepare(folder)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, f"{name}.cir"), "w") as stream:
        stream.write(deck)

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=limit_s)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice on {name}.cir did not finish in {limit_s} s") from None

    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(output)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice on {name}.cir exited {result.returncode}: {output.strip()[-300:]}")
    failure = FAILURE.search(output)
    if failure:
        raise NgspiceError(f"ngspice on {name}.cir reported: {failure.group(0).strip()}")
    return output
