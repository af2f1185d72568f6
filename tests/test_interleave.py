# ============================================================================
# test_interleave.py: bit pitch and centroid check of the mirror arrays
# ============================================================================

import os

import klayout.db as db
import pytest

from conftest import draw_cases
from goose_bias import cells
from goose_bias.checks import interleave
from goose_bias.checks.interleave import Finger
from goose_bias.checks.layout import Device, trace
from goose_bias.primitives.mirror_array import MirrorArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
PARAMS = {name[:-3]: cells.load(os.path.join(ROOT, "params", name))
          for name in sorted(os.listdir(os.path.join(ROOT, "params"))) if name.endswith(".py")}
MIRRORS = [name for name, params in PARAMS.items() if isinstance(params, MirrorArray)]


def verdict(path, params):
    try:
        return interleave.check_layout(str(path), params)
    except interleave.InterleaveError as error:
        return error


# ----------------------------------------------------------------------------
# Fingers in one row, slot for slot
# ----------------------------------------------------------------------------

def row_of_fingers(bits, reference_units=2, moved=None, exchanged=None):
    """Dummy, half the reference, slots 1 to 2^N - 1, the rest and a dummy, 1 um apart.

    moved shifts the finger of one slot by (dx, dy) database units, and
    exchanged swaps the nets of two slots."""
    nets = (["VSS"] + ["REF"] * (reference_units // 2)
            + [f"D{interleave_bit(bits, slot)}" for slot in range(1, 2 ** bits)]
            + ["REF"] * (reference_units // 2) + ["VSS"])
    first_slot = 1 + reference_units // 2
    if exchanged:
        a, b = (first_slot + slot - 1 for slot in exchanged)
        nets[a], nets[b] = nets[b], nets[a]
    fingers = []
    for index, net in enumerate(nets):
        x, y = index * 1000, 0
        if moved and index == first_slot + moved[0] - 1:
            x, y = x + moved[1], y + moved[2]
        gate = "VSS" if net == "VSS" else "G"
        fingers.append(Finger(x, y, gate, "VSS", net))
    return fingers


def interleave_bit(bits, slot):
    return bits - 1 - ((slot & -slot).bit_length() - 1)


def faults_of(fingers, bits, reference_units=2):
    return interleave.judge(fingers, bits, reference_units)[1]


def test_clean_row_has_no_fault():
    groups, faults = interleave.judge(row_of_fingers(3), 3, 2)
    assert faults == []
    assert [(group.name, group.slots) for group in groups] == [
        ("D0", [4]), ("D1", [2, 6]), ("D2", [1, 3, 5, 7]), ("REF", [])]


@pytest.mark.parametrize("step_nm, passes", [(4, True), (5, False)])
def test_lsb_centroid_limit(step_nm, passes):
    # The LSB stands alone, so its offset is the step itself
    faults = faults_of(row_of_fingers(3, moved=(4, 0, step_nm)), 3)
    assert (faults == []) == passes
    if not passes:
        assert faults == ["D0 centroid is +0.0, +5.0 nm off the array centre, not within one grid step (5 nm)"]


def test_one_of_two_fingers_one_step_off_passes():
    groups, faults = interleave.judge(row_of_fingers(3, moved=(2, 5, 0)), 3, 2)
    assert faults == []
    assert next(group for group in groups if group.name == "D1").offset_nm == (2.5, 0.0)


def test_pitch_one_slot_off_fails():
    # Slot 5 of the MSB and slot 6 of bit 1 exchanged: MSB gaps become 2, 3 and 1
    faults = faults_of(row_of_fingers(3, exchanged=(5, 6)), 3)
    assert "D2 sits in slots [1, 3, 6, 7], expected [1, 3, 5, 7] (pitch 1,2,3 against 2)" in faults
    assert "D1 sits in slots [2, 5], expected [2, 6] (pitch 3 against 4)" in faults


def test_missing_finger_fails():
    fingers = row_of_fingers(3)
    fingers[1 + 1 + 6] = Finger(fingers[8].x, 0, "VSS", "VSS", "VSS")
    faults = faults_of(fingers, 3)
    assert "6 bit fingers in the sequence, expected 7" in faults
    assert "D2 has 3 fingers, expected 4" in faults


def test_reference_off_centre_fails():
    fingers = row_of_fingers(3)
    fingers[1] = Finger(fingers[1].x + 10, 0, "G", "VSS", "REF")
    assert faults_of(fingers, 3) == [
        "REF centroid is +5.0, +0.0 nm off the array centre, not within one grid step (5 nm)"]


def test_serpentine_turns_odd_rows():
    rows = [[Finger(x, y, "G", "VSS", "D0") for x in (0, 1000)] for y in (0, 20000, 40000)]
    order = interleave.serpentine(rows)
    assert [(finger.x, finger.y) for finger in order] == [
        (0, 0), (1000, 0), (1000, 20000), (0, 20000), (0, 40000), (1000, 40000)]


@pytest.mark.parametrize("reverse", [False, True])
def test_rows_do_not_depend_on_input_order(reverse):
    fingers = [Finger(x, y, "G", "VSS", "D0") for y in (0, 20000) for x in (3000, 1000, 2000)]
    rows = interleave.rows_of(fingers[::-1] if reverse else fingers)
    assert [[finger.x for finger in row] for row in rows] == [[1000, 2000, 3000]] * 2


def test_raised_finger_stays_in_its_row():
    fingers = [Finger(0, 0, "G", "VSS", "D0"), Finger(1000, 5, "G", "VSS", "D0"), Finger(2000, 0, "G", "VSS", "D0")]
    assert len(interleave.rows_of(fingers)) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_offset_in_either_order(order):
    groups = [interleave.Group("D0", 1, 1, [], [], (3.0, 0.0)), interleave.Group("D1", 2, 2, [], [], (0.0, -4.0))]
    assert interleave.worst_offset([groups[index] for index in order]).name == "D1"


@pytest.mark.parametrize("finger, message", [
    (Finger(0, 0, "D0", "VSS", "D1"), "neither a mirror unit nor a tied dummy"),
    (Finger(0, 0, "G", "VSS", "OUT"), "drives OUT, which is no bit track"),
    (Finger(0, 0, "G", "REF", "D1"), "neither a mirror unit nor a tied dummy"),
])
def test_finger_with_foreign_nets_fails(finger, message):
    with pytest.raises(interleave.InterleaveError, match=message):
        interleave.role(finger, 3)


@pytest.mark.parametrize("width, length, faults", [
    (2.5, 10.0, 0), (2.505, 10.0, 1), (2.495, 10.0, 1), (2.5, 9.995, 1), (2.5, 10.005, 1)])
def test_unit_size_limit(width, length, faults):
    device = Device("nmos", "G", "VSS", "D0", 0, 0, width, length)
    assert len(interleave.size_faults([device], 2.5, 10.0)) == faults


def test_no_fingers_fails():
    with pytest.raises(interleave.InterleaveError, match="no fingers"):
        interleave.judge([], 3, 2)


def test_dummies_alone_fail():
    with pytest.raises(interleave.InterleaveError, match="no mirror unit"):
        interleave.judge([Finger(x, 0, "VSS", "VSS", "VSS") for x in (0, 1000)], 3, 2)


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", MIRRORS)
def test_every_mirror_array_passes(cell):
    report = interleave.check_cell(cell, BUILD, os.path.join(ROOT, "params"))
    params = cells.load(os.path.join(ROOT, "params", f"{cell}.py"))
    assert f"worst centroid {params.drain_prefix}0 at 0.0 nm" in report


def test_other_cells_have_nothing_to_judge():
    assert interleave.check_cell("guard_ring_nmos", BUILD, os.path.join(ROOT, "params")) == (
        "interleave guard_ring_nmos: no binary array or interleaved group (GuardRing), nothing to judge")


def test_msb_centroid_by_hand():
    # mirror_n3_r1 is one row: ring 0.88 and clearance 0.8, rail overhang 0.3,
    # gate strip 0.63, unit pitch 2.5 + 1.02 = 3.52, and the whole cell moved
    # right by the 0.03 of pSD around the ring. The MSB holds columns 1, 3, 5
    # and 7, so its centroid is column 4: 0.88 + 0.8 + 0.3 + 0.63 + 5 * 3.52
    # + 2.5 / 2 + 0.03 = 21.49 um. In y it is the ring, clearance, rail 0.88,
    # rail gap 0.5 and half of 10 + 2 * 0.34, plus 0.03: 8.43 um.
    fingers = [device for device in trace(os.path.join(BUILD, "mirror_n3_r1", "mirror_n3_r1.gds")).devices
               if device.drain == "D2"]
    assert len(fingers) == 4
    assert sum(finger.x for finger in fingers) / 4 == 21490
    assert {finger.y for finger in fingers} == {8430}
    groups, _ = interleave.judge([Finger(device.x, device.y, device.gate, device.source, device.drain)
                                  for device in trace(os.path.join(BUILD, "mirror_n3_r1",
                                                                   "mirror_n3_r1.gds")).devices], 3, 2)
    assert groups[2].name == "D2" and groups[2].offset_nm == (0.0, 0.0)


# ----------------------------------------------------------------------------
# Misplaced arrays drawn by tests/cases/interleave/make_cases.py
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases("tests/cases/interleave/make_cases.py", tmp_path_factory.mktemp("interleave"))


def test_exchanged_slots_fail(drawn):
    error = verdict(drawn("slots_4_5_exchanged"), PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError)
    assert "fault: D0 sits in slot 5, expected 4" in str(error)
    assert "fault: D2 sits in slots [1, 3, 4, 7], expected [1, 3, 5, 7] (pitch 1,2,3 against 2)" in str(error)


def test_empty_slot_fails(drawn):
    error = verdict(drawn("slot_7_empty"), PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError)
    assert "fault: D2 has 3 fingers, expected 4" in str(error)


def test_lsb_one_grid_step_up_fails(drawn):
    error = verdict(drawn("lsb_up_one_step"), PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError)
    assert "fault: D0 centroid is +0.0, +5.0 nm off the array centre" in str(error)


def test_wider_finger_fails(drawn):
    error = verdict(drawn("slot_1_wider"), PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError)
    assert "is 2.505/10 um, not the unit's 2.5/10 um" in str(error)


def test_one_bit1_finger_one_grid_step_up_passes(drawn):
    report = verdict(drawn("bit1_up_one_step"), PARAMS["mirror_n3_r1"])
    assert isinstance(report, str)
    assert "worst centroid D1 at 2.5 nm" in report


# ----------------------------------------------------------------------------
# Inputs the check cannot read
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    error = verdict(tmp_path / "none.gds", PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError) and "no such layout" in str(error)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    error = verdict(path, PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError) and "cannot be read" in str(error)


def test_unknown_layer_fails(tmp_path):
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "mirror_n3_r1", "mirror_n3_r1.gds"))
    layout.top_cell().shapes(layout.layer(134, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "topmetal2.gds"
    layout.write(str(path))
    error = verdict(path, PARAMS["mirror_n3_r1"])
    assert isinstance(error, interleave.InterleaveError) and "layer 134/0 is not one this check traces" in str(error)


def test_missing_parameter_module_fails(capsys):
    assert interleave.main(["mirror_n3_r1", "nosuch", "--build", BUILD, "--params",
                            os.path.join(ROOT, "params")]) == 1
    printed = capsys.readouterr().out
    assert "interleave mirror_n3_r1: 3 bits in 1 row" in printed
    assert "interleave nosuch: FAIL: " in printed and "no such parameter module" in printed
