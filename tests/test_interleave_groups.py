# ============================================================================
# test_interleave_groups.py: centroids of interleaved device array groups
# ============================================================================

import os

import pytest

from conftest import draw_cases
from goose_bias import cells
from goose_bias.checks import interleave
from goose_bias.checks.interleave import Finger
from goose_bias.primitives.device_array import Group

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "interleave")
PITCH = 2000
GROUPS = (Group("A", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VDD", drain="G", device="pmos"),
          Group("B", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VDD", drain="OUT", device="pmos"))


def finger(name, column, shift=0, row=0, swapped=False):
    if name == "-":
        return Finger(column * PITCH + shift, row * 10000, "VDD", "VDD", "VDD")
    drain = {"A": "G", "B": "OUT", "C": "X"}[name]
    source, drain = ("VDD", drain) if not swapped else (drain, "VDD")
    return Finger(column * PITCH + shift, row * 10000, "G", source, drain)


def fingers(pattern, shifts=None):
    shifts = shifts or {}
    return [finger(name, column, shifts.get(column, 0)) for column, name in enumerate(pattern)]


def judged(pattern, shifts=None, groups=GROUPS):
    return interleave.judge_groups(fingers(pattern, shifts), groups, "VDD")


def test_abba_is_centred():
    found, faults = judged("-ABBA-")
    assert faults == []
    assert [(group.name, group.fingers, group.offset_nm) for group in found] == [("A", 2, (0.0, 0.0)),
                                                                               ("B", 2, (0.0, 0.0))]


def test_abab_is_off_centre():
    _, faults = judged("-ABAB-")
    assert faults == ["A centroid is -1000.0, +0.0 nm off the array centre, not within one grid step (5 nm)",
                      "B centroid is +1000.0, +0.0 nm off the array centre, not within one grid step (5 nm)"]


@pytest.mark.parametrize("shift_nm, failing", [(8, False), (10, True), (-10, True)])
def test_one_finger_moved_just_inside_and_past_one_grid_step(shift_nm, failing):
    _, faults = judged("-ABBA-", {1: shift_nm})
    assert bool(faults) == failing
    if failing:
        assert faults[0].startswith(f"A centroid is {shift_nm / 2:+.1f}, +0.0 nm")


def test_swapped_source_and_drain_still_count():
    traced = [finger(name, column, swapped=column == 2) for column, name in enumerate("-ABBA-")]
    found, faults = interleave.judge_groups(traced, GROUPS, "VDD")
    assert faults == [] and [group.fingers for group in found] == [2, 2]


def test_missing_and_foreign_fingers_fail():
    _, faults = judged("-ABB-")
    assert faults == ["A has 1 fingers, expected 2"] + faults[1:]
    _, faults = judged("-ABCBA-")
    assert faults[0].startswith("finger at 6.000, 0.000 um has gate G, source VDD and drain X, which is no group")


def test_group_without_finger_fails():
    _, faults = judged("-BB-")
    assert faults[0] == "A has no finger"


def test_no_fingers_fail():
    with pytest.raises(interleave.InterleaveError, match="no fingers"):
        interleave.judge_groups([], GROUPS, "VDD")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_group_in_both_orders(order):
    found, _ = judged("-ABAB-", {2: 100})
    ordered = [found[index] for index in order]
    assert interleave.worst_offset(ordered).name == "B"


# ----------------------------------------------------------------------------
# Internal nets
# ----------------------------------------------------------------------------

INTERNAL = (Group("A", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VDD", drain="X", device="pmos"),
            Group("B", fingers=2, width_um=1.0, length_um=1.0, gate="X", source="VDD", drain="OUT", device="pmos"))


def internal_fingers(a_drains, b_gates):
    """-ABBA- with the traced net of each A drain and each B gate, in column order."""
    a_drains, b_gates = iter(a_drains), iter(b_gates)
    traced = []
    for column, name in enumerate("-ABBA-"):
        if name == "-":
            traced.append(Finger(column * PITCH, 0, "VDD", "VDD", "VDD"))
        elif name == "A":
            traced.append(Finger(column * PITCH, 0, "G", "VDD", next(a_drains)))
        else:
            traced.append(Finger(column * PITCH, 0, next(b_gates), "VDD", "OUT"))
    return traced


def test_internal_net_on_an_unlabelled_net_passes():
    found, faults = interleave.judge_groups(internal_fingers(["$2", "$2"], ["$2", "$2"]), INTERNAL, "VDD", ("X",))
    assert faults == [] and [group.fingers for group in found] == [2, 2]


def test_internal_net_without_internal_list_is_no_group():
    _, faults = interleave.judge_groups(internal_fingers(["$2", "$2"], ["$2", "$2"]), INTERNAL, "VDD")
    assert faults[0] == "finger at 2.000, 0.000 um has gate G, source VDD and drain $2, which is no group"


@pytest.mark.parametrize("apart, net", [(0, "$1"), (0, "$9"), (1, "$1"), (1, "$9")])
def test_finger_on_another_net_than_its_group_fails(apart, net):
    drains = ["$5", "$5"]
    drains[apart] = net
    _, faults = interleave.judge_groups(internal_fingers(drains, ["$5", "$5"]), INTERNAL, "VDD", ("X",))
    column = [2.0, 8.0][apart]
    assert faults[0] == (f"finger at {column:.3f}, 0.000 um has gate G, source VDD and drain {net}, which fits A "
                         f"with X on {net} by its labels, but the other fingers have X on $5")
    assert "A has 1 fingers, expected 2" in faults


def test_two_internal_names_on_one_net_fail():
    groups = (INTERNAL[0], Group("B", fingers=2, width_um=1.0, length_um=1.0, gate="H", source="VDD", drain="Y",
                                 device="pmos"))
    traced = [Finger(column * PITCH, 0, *nets) for column, nets in enumerate([
        ("VDD", "VDD", "VDD"), ("G", "VDD", "$3"), ("H", "VDD", "$3"), ("H", "$3", "VDD"), ("G", "VDD", "$3"),
        ("VDD", "VDD", "VDD")])]
    found, faults = interleave.judge_groups(traced, groups, "VDD", ("X", "Y"))
    assert faults == ["internal nets X and Y are both traced to $3, so the mapping is not one to one"]
    assert [group.fingers for group in found] == [2, 2]


@pytest.mark.parametrize("traced", ["VDD", "(open)", "OUT"])
def test_labelled_or_open_net_in_an_internal_place_is_no_group(traced):
    _, faults = interleave.judge_groups(internal_fingers([traced, "$2"], ["$2", "$2"]), INTERNAL, "VDD", ("X",))
    assert faults[0] == f"finger at 2.000, 0.000 um has gate G, source VDD and drain {traced}, which is no group"


@pytest.mark.parametrize("limit, fails", [(4, False), (3, True)])
def test_mappings_just_inside_and_past_the_bound(limit, fails, monkeypatch):
    monkeypatch.setattr(interleave, "MAX_MAPPINGS", limit)
    groups = (INTERNAL[0], Group("B", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VDD", drain="Y",
                                 device="pmos"))
    traced = [Finger(column * PITCH, 0, "G", "VDD", net) for column, net in enumerate(["$2", "$3", "$3", "$2"])]
    if fails:
        with pytest.raises(interleave.InterleaveError, match="2 x 2 traced nets, more mappings than the 3"):
            interleave.judge_groups(traced, groups, "VDD", ("X", "Y"))
    else:
        _, faults = interleave.judge_groups(traced, groups, "VDD", ("X", "Y"))
        assert faults == []


# Device arrays drawn by tests/cases/interleave/make_internal_cases.py

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases("tests/cases/interleave/make_internal_cases.py", tmp_path_factory.mktemp("internal"))


CASCODE = cells.load(os.path.join(CASES, "internal_cascode.py"))


def test_interleaved_array_with_internal_nets_passes(drawn):
    report = interleave.check_groups(str(drawn("internal_cascode")), CASCODE)
    assert report.splitlines()[0] == "interleave internal_cascode: 4 interleaved groups, worst centroid A at 0.0 nm"


def test_joined_internal_nets_fail(drawn):
    with pytest.raises(interleave.InterleaveError) as error:
        interleave.check_groups(str(drawn("internal_joined")), CASCODE)
    assert "fault: internal nets X and Y are both traced to $" in str(error.value)


def test_finger_cut_from_its_internal_net_fails(drawn):
    with pytest.raises(interleave.InterleaveError) as error:
        interleave.check_groups(str(drawn("internal_apart")), CASCODE)
    faults = [line for line in str(error.value).splitlines() if line.startswith("  fault:")]
    assert "which fits A with X on $" in faults[0] and "but the other fingers have X on $" in faults[0]
    assert "  fault: A has 3 fingers, expected 4" in faults


@pytest.mark.parametrize("cell", ["devices_dac_turnaround", "devices_fe_mirror"])
def test_built_pairs_are_centred(cell):
    report = interleave.check_cell(cell, os.path.join(ROOT, "build"), os.path.join(ROOT, "params"))
    assert report.startswith(f"interleave {cell}: 2 interleaved groups, worst centroid ")
    assert report.splitlines()[0].endswith(" at 0.0 nm")


def test_grouped_array_has_nothing_to_judge():
    report = interleave.check_cell("devices_fe_p0", os.path.join(ROOT, "build"), os.path.join(ROOT, "params"))
    assert report == "interleave devices_fe_p0: no binary array or interleaved group (DeviceArray), nothing to judge"
