# ============================================================================
# test_bias_dac.py: bias DAC parameter set, netlists and floorplan
# ============================================================================

import dataclasses
import os
import re

import klayout.db as db
import pytest

from goose_bias import cells
from goose_bias.blocks import bias_dac, routing
from goose_bias.primitives import device_array, mirror_array

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = cells.load(os.path.join(ROOT, "params", "bias_dac.py"))
BUILD = os.path.join(ROOT, "build", "bias_dac")


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, words", [
    ("replica_bottom_series", 3, "replica_bottom_series"),
    ("lsb_na", 0.0, "lsb_na"),
    ("lsb_na", 101.0, "lsb_na"),
    ("turnaround_fingers", 0, "turnaround_fingers"),
    ("kit", "nokit", "kit"),
    ("cascode_rows", 2, "rows"),
    ("unit_length_um", 0.4, "unit_length_um"),
    ("switch_width_um", 0.25, "width_um"),
])
def test_bad_field_is_refused(field, value, words):
    with pytest.raises(ValueError, match=words):
        dataclasses.replace(PARAMS, **{field: value})


@pytest.mark.parametrize("index", range(5))
def test_each_part_is_the_cell_signed_off_alone(index):
    part = PARAMS.parts[index]
    assert cells.load(os.path.join(ROOT, "params", f"{part.name}.py")) == part


def test_parts_share_the_block_nets():
    mirror, cascodes, switches, replica, turnaround = PARAMS.parts
    drains = {mirror.drain(bit) for bit in range(bias_dac.BITS)}
    assert {group.source for group in cascodes.groups} == drains
    assert [group.drain for group in cascodes.groups] == [group.source for group in switches.groups]
    assert {group.gate for group in cascodes.groups} == {"VCAS"}
    assert [group.gate for group in switches.groups] == [f"D{bit}" for bit in range(bias_dac.BITS)]
    assert {"VCAS", "VT"} <= set(replica.ports) and {"VCAS", "VT"} <= set(turnaround.ports)
    assert not drains & {f"D{bit}" for bit in range(bias_dac.BITS)}
    assert switches.diodes == tuple(f"D{bit}" for bit in range(bias_dac.BITS))


def test_reference_current_follows_the_units():
    assert PARAMS.reference_na == pytest.approx(PARAMS.reference_units * PARAMS.lsb_na)


def test_series_bottom_adds_an_inner_net():
    single = dataclasses.replace(PARAMS, replica_bottom_series=1).replica
    double = dataclasses.replace(PARAMS, replica_bottom_series=2).replica
    assert single.internal == ("VR",) and double.internal == ("VR", "VX")
    assert len(double.groups) == len(single.groups) + 1


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_schematic_diode_connects_the_reference():
    lines = bias_dac.schematic(PARAMS).splitlines()
    assert f".subckt bias_dac {' '.join(bias_dac.PORTS)}" in lines
    call = next(line for line in lines if line.startswith("Xmirror_dac "))
    assert call.split()[1:4] == ["IREF", "IREF", "M0"]
    diodes = [line for line in lines if line.startswith("XANT_")]
    assert [line.split()[1:3] for line in diodes] == [["VSS", f"D{bit}"] for bit in range(bias_dac.BITS)]
    assert lines.index(diodes[-1]) < lines.index(".ends devices_dac_switches")


def test_schematic_holds_every_part_once():
    text = bias_dac.schematic(PARAMS)
    for part in PARAMS.parts:
        assert text.count(f".subckt {part.name} ") == 1
        assert len(re.findall(rf"^X{part.name} .* {part.name}$", text, re.MULTILINE)) == 1


def test_cdl_is_flat_with_one_substrate():
    text = bias_dac.cdl(PARAMS)
    assert text.count(".SUBCKT") == 1
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(".")]
    assert len(names) == len(set(names))
    assert "devices_dac_replica_VR" in text and " VR " not in text
    assert re.search(r"^RRING0_mirror_dac VSS sub ptap1 ", text, re.MULTILINE)
    assert re.search(r"^MB6_mirror_dac M6 IREF VSS sub sg13_lv_nmos .* M=64$", text, re.MULTILINE)
    assert [line.split()[1:3] for line in text.splitlines() if line.startswith("DANT_")] == \
        [["sub", f"D{bit}"] for bit in range(bias_dac.BITS)]


def test_cdl_refuses_a_line_of_unknown_kind(monkeypatch):
    real = device_array.cdl
    monkeypatch.setattr(device_array, "cdl", lambda part: real(part).replace(".ENDS", "L1 a b 1n\n.ENDS"))
    with pytest.raises(ValueError, match="of no kind the block knows"):
        bias_dac.cdl(PARAMS)


def test_dummies_add_up_over_the_parts():
    rails = bias_dac.dummy_rails(PARAMS)
    expected = mirror_array.dummy_count(PARAMS.mirror)
    for part in PARAMS.parts[1:]:
        expected += sum(device_array.dummy_rails(part).values())
    assert sum(rails.values()) == expected
    assert rails["VDD"] == device_array.dummy_rails(PARAMS.turnaround)["VDD"]


# ----------------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------------

def test_floorplan_keeps_the_parts_apart():
    boxes = [db.DBox(0, 0, 176, 58), db.DBox(0, 0, 158, 39), db.DBox(0, 0, 70, 25.5), db.DBox(0, 0, 63, 13),
             db.DBox(0, 0, 75, 10.5)]
    placed = [box.moved(x, y) for box, (x, y) in zip(boxes, bias_dac.floorplan(boxes))]
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            assert not first.enlarged(bias_dac.PART_GAP / 2 - 1e-6).overlaps(second.enlarged(
                bias_dac.PART_GAP / 2 - 1e-6))


# ----------------------------------------------------------------------------
# Built block
# ----------------------------------------------------------------------------

def pins():
    path = os.path.join(BUILD, "bias_dac.pins")
    rows = [line.split() for line in open(path) if not line.startswith("#")]
    return {row[0]: (row[2], float(row[3]), float(row[4])) for row in rows}


def test_ports_sit_on_the_top_edge_in_order():
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "bias_dac.gds"))
    height = layout.top_cell().dbbox().height()
    found = pins()
    assert list(found) == bias_dac.PORTS
    assert {metal for metal, _, _ in found.values()} == {"Metal5"}
    assert all(height - y < routing.PORT_LENGTH for _, _, y in found.values())
    codes = [found[f"D{bit}"][1] for bit in range(bias_dac.BITS)]
    assert codes == sorted(codes)


def test_parts_are_placed_once_each():
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "bias_dac.gds"))
    top = layout.top_cell()
    children = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    expected = sorted(part.name for part in PARAMS.parts)
    assert children == expected
