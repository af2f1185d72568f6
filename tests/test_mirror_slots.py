# ============================================================================
# test_mirror_slots.py: binary slot pitch and serpentine symmetry
# ============================================================================

import glob
import os
from fractions import Fraction

import pytest

from goose_bias import cells
from goose_bias.primitives import mirror_array
from goose_bias.primitives.mirror_array import MirrorArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATIONS = [params for params in map(cells.load, sorted(glob.glob(os.path.join(ROOT, "params", "*.py"))))
                  if isinstance(params, MirrorArray)]


def test_slot_bits_for_seven_bits():
    assert mirror_array.bit_of_slot(7, 64) == 0
    assert mirror_array.bit_of_slot(7, 32) == 1
    assert mirror_array.bit_of_slot(7, 96) == 1
    assert mirror_array.bit_of_slot(7, 1) == 6
    assert mirror_array.bit_of_slot(7, 127) == 6
    for slot in (0, 128):
        with pytest.raises(ValueError):
            mirror_array.bit_of_slot(7, slot)


def test_three_rows_of_forty_five():
    params = next(params for params in CONFIGURATIONS if params.name == "mirror_n7_r3")
    assert (params.sequence_length, params.columns) == (135, 45)


@pytest.mark.parametrize("params", CONFIGURATIONS, ids=lambda params: params.name)
def test_bit_slots_pitch_and_centre(params):
    order = mirror_array.sequence(params)
    for bit in range(params.bits):
        slots = [slot for kind, owner, slot in order if kind == "bit" and owner == bit]
        assert len(slots) == 2 ** bit
        assert all(later - earlier == 2 ** (params.bits - bit) for earlier, later in zip(slots, slots[1:]))
        assert Fraction(sum(slots), len(slots)) == 2 ** (params.bits - 1)


@pytest.mark.parametrize("params", CONFIGURATIONS, ids=lambda params: params.name)
def test_fold_is_point_symmetric(params):
    total = params.rows * params.columns
    for position in range(total):
        row, column = mirror_array.serpentine(position, params.columns)
        mirror_row, mirror_column = mirror_array.serpentine(total - 1 - position, params.columns)
        assert (mirror_row, mirror_column) == (params.rows - 1 - row, params.columns - 1 - column)


@pytest.mark.parametrize("params", CONFIGURATIONS, ids=lambda params: params.name)
def test_every_group_centred_on_the_grid(params):
    units = mirror_array.placement(params)
    centre = (Fraction(params.rows - 1, 2), Fraction(params.columns - 1, 2))
    groups = {}
    for row, column, kind, bit, slot in units:
        groups.setdefault((kind, bit), []).append((row, column))
    assert len(groups[("ref", None)]) == params.reference_units
    for places in groups.values():
        assert (Fraction(sum(row for row, _ in places), len(places)),
                Fraction(sum(column for _, column in places), len(places))) == centre
    assert len(units) == params.rows * (params.columns + 2)


def test_schematic_from_parameters():
    params = MirrorArray(name="mirror_small", bits=2, rows=1, unit_width_um=2.5, unit_length_um=10.0,
                         reference_units=4)
    assert mirror_array.schematic(params).splitlines() == [
        ".subckt mirror_small G REF D0 D1 VSS",
        "XREF REF G VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=4",
        "XB0 D0 G VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=1",
        "XB1 D1 G VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 m=2",
        ".ends mirror_small",
    ]


def test_drain_prefix_names_the_bit_drains():
    params = MirrorArray(name="mirror_small", bits=2, rows=1, unit_width_um=2.5, unit_length_um=10.0,
                         reference_units=4, drain_prefix="M")
    assert params.ports == ["G", "REF", "M0", "M1", "VSS"]
    assert "MB1 M1 G VSS sub sg13_lv_nmos" in mirror_array.cdl(params)


@pytest.mark.parametrize("prefix, accepted", [
    ("M", True), ("ABCDEFGH", True), ("B_", True),
    ("", False), ("ABCDEFGHI", False), ("9", False), ("M1", False), ("_M", False), (None, False),
])
def test_drain_prefix_limits(prefix, accepted):
    make = lambda: MirrorArray(name="mirror_small", bits=2, rows=1, unit_width_um=2.5,  # noqa: E731
                               unit_length_um=10.0, reference_units=4, drain_prefix=prefix)
    if accepted:
        make()
    else:
        with pytest.raises(ValueError, match="drain_prefix"):
            make()


def test_leading_underscore_is_refused_with_the_rule():
    with pytest.raises(ValueError) as error:
        MirrorArray(name="mirror_small", bits=2, rows=1, unit_width_um=2.5, unit_length_um=10.0, reference_units=4,
                    drain_prefix="_M")
    assert str(error.value) == "drain_prefix: '_M' must be a letter followed by at most seven letters or underscores"
