# ============================================================================
# test_params.py: parameter sets outside the kit's limits
# ============================================================================

import glob
import os

import pytest

from goose_bias import cells
from goose_bias.primitives.guard_ring import GuardRing
from goose_bias.primitives.mirror_array import MirrorArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "params")

MIRROR = dict(name="mirror_test", bits=7, rows=3, unit_width_um=2.5, unit_length_um=10.0, reference_units=8)
RING = dict(name="ring_test", device="nmos", device_width_um=2.0, device_length_um=1.0)


def mirror(**changes):
    return MirrorArray(**{**MIRROR, **changes})


def ring(**changes):
    return GuardRing(**{**RING, **changes})


# ----------------------------------------------------------------------------
# Limits of the primitives
# ----------------------------------------------------------------------------

OUTSIDE = [
    (mirror, dict(unit_length_um=10.005),  "unit_length_um",   "0.13 to 10.0"),
    (mirror, dict(unit_width_um=0.145),    "unit_width_um",    "0.15 to 10.0"),
    (mirror, dict(unit_width_um=0.295),    "unit_width_um",    "0.3 um from which"),
    (mirror, dict(unit_width_um=10.005),   "unit_width_um",    "0.15 to 10.0"),
    (mirror, dict(unit_length_um=0.495),   "unit_length_um",   "0.5 um"),
    (mirror, dict(unit_width_um=2.502),    "unit_width_um",    "grid"),
    (mirror, dict(rows=2),                 "rows",             "odd"),
    (mirror, dict(rows=0),                 "rows",             "odd"),
    (mirror, dict(bits=0),                 "bits",             "1 to 8"),
    (mirror, dict(bits=9),                 "bits",             "1 to 8"),
    (mirror, dict(reference_units=7),      "reference_units",  "even"),
    (mirror, dict(reference_units=0),      "reference_units",  "at least 2"),
    (mirror, dict(kit="nokit"),            "kit",              "ihp-sg13g2"),
    (ring,   dict(ring_width_um=0.775),    "ring_width_um",    "0.78"),
    (ring,   dict(device="npn"),           "device",           "nmos"),
    (ring,   dict(device_length_um=10.005), "device_length_um", "0.13 to 10.0"),
    (ring,   dict(device_length_um=0.1275), "device_length_um", "0.13 to 10.0"),
    (ring,   dict(device_width_um=0.145),  "device_width_um",  "0.15 to 10.0"),
    (ring,   dict(device_width_um=0.295),  "device_width_um",  "0.3 um from which"),
    (ring,   dict(kit="nokit"),            "kit",              "ihp-sg13g2"),
]


@pytest.mark.parametrize("make, changes, field, limit", OUTSIDE)
def test_outside_limits(make, changes, field, limit):
    with pytest.raises(ValueError) as error:
        make(**changes)
    assert field in str(error.value) and limit in str(error.value)


def test_limits_hold_at_the_edges():
    mirror(unit_length_um=10.0, unit_width_um=0.3)
    mirror(unit_length_um=0.5, unit_width_um=10.0)
    ring(ring_width_um=0.78, device_width_um=0.3, device_length_um=0.13)
    ring(device_width_um=10.0, device_length_um=10.0)


def test_mirror_rows_beyond_units():
    with pytest.raises(ValueError, match="rows"):
        mirror(bits=1, reference_units=2, rows=5)


# ----------------------------------------------------------------------------
# Parameter modules
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(ROOT, "params", "*.py"))))
def test_every_module_loads(path):
    params = cells.load(path)
    assert params.name == os.path.splitext(os.path.basename(path))[0]


@pytest.mark.parametrize("case, message", [
    ("missing.py", "no such parameter module"),
    ("garbled_syntax.py", "cannot be read (SyntaxError"),
    ("no_params.py", "defines no PARAMS"),
    ("wrong_name.py", "PARAMS.name is 'mirror_other'"),
    ("long_unit.py", "unit_length_um: 10.005 um is outside"),
    ("not_a_primitive.py", "no primitive draws"),
])
def test_bad_module_fails(case, message):
    with pytest.raises(cells.ParameterError) as error:
        cells.load(os.path.join(CASES, case))
    assert message in str(error.value)


def test_every_module_is_signed_off():
    import tomllib

    with open(os.path.join(ROOT, "signoff", "readout.toml"), "rb") as stream:
        config = tomllib.load(stream)
    listed = config["library"]["cells"] + [cell["name"] for cell in config.get("cell", [])]
    modules = [os.path.splitext(os.path.basename(path))[0] for path in glob.glob(os.path.join(ROOT, "params", "*.py"))]
    assert sorted(listed) == sorted(modules)
