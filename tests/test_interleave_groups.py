# ============================================================================
# test_interleave_groups.py: centroids of interleaved device array groups
# ============================================================================

import os

import pytest

from goose_bias.checks import interleave
from goose_bias.checks.interleave import Finger
from goose_bias.primitives.device_array import Group

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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


@pytest.mark.parametrize("cell", ["devices_dac_turnaround", "devices_fe_mirror"])
def test_built_pairs_are_centred(cell):
    report = interleave.check_cell(cell, os.path.join(ROOT, "build"), os.path.join(ROOT, "params"))
    assert report.startswith(f"interleave {cell}: 2 interleaved groups, worst centroid ")
    assert report.splitlines()[0].endswith(" at 0.0 nm")


def test_grouped_array_has_nothing_to_judge():
    report = interleave.check_cell("devices_fe_p0", os.path.join(ROOT, "build"), os.path.join(ROOT, "params"))
    assert report == "interleave devices_fe_p0: no binary array or interleaved group (DeviceArray), nothing to judge"
