# ============================================================================
# conftest.py: import path, BLAS threads and calibration folder
# ============================================================================

import os
import sys
import tempfile

# one thread for numpy's BLAS too, when pytest runs outside make
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

# Calibrations made by tests go to a folder of the session's own, never into
# build/calibration beside the records of signoff runs
from goose_bias.analysis import calibration  # noqa: E402

calibration.FOLDER = tempfile.mkdtemp(prefix="goose_bias_calibration_")


def draw_cases(script, folder):
    """Run a case-drawing script under klayout -zz into folder; each case is FOLDER/NAME/NAME.gds."""
    import subprocess

    from goose_bias import kit

    scratch = folder / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_path(), TMPDIR=str(scratch))
    result = subprocess.run(["klayout", "-zz", "-r", script, "-rd", f"out={folder}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return lambda name: folder / name / f"{name}.gds"
