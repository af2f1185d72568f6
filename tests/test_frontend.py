# ============================================================================
# test_frontend.py: front end parameter set, netlists and layout
# ============================================================================

import dataclasses
import os
import re

import klayout.db as db
import pytest

from goose_bias import cells, kit
from goose_bias.blocks import frontend, routing
from goose_bias.primitives import cap_array, device_array, npn_array, resistor_bank

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = cells.load(os.path.join(ROOT, "params", "frontend.py"))
BUILD = os.path.join(ROOT, "build", "frontend")

# block attribute of every part
PARTS = {"npn_q0_qd": "npn", "res_rppd_1meg": "rb", "res_rhigh_r1": "r1", "res_rhigh_100k": "rs2",
         "res_rhigh_1meg": "r2", "cap_c1": "c1", "cap_10p": "c2", "devices_fe_mirror": "mirror",
         "devices_fe_p0": "p0", "devices_fe_reset_n": "reset_n", "devices_fe_reset_p": "reset_p",
         "devices_fe_inverter": "inverter"}


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, words", [
    ("bias_na", 0.0, "bias_na"),
    ("bias_na", 1000.5, "bias_na"),
    ("kit", "nokit", "kit"),
    ("q0_devices", 0, "devices"),
    ("rb_width_um", 0.4, "width_um"),
    ("c2_side_um", 1.0, "side"),
    ("p0_length_um", 11.0, "length_um"),
    ("reset_width_um", 0.1, "width_um"),
])
def test_bad_field_is_refused(field, value, words):
    with pytest.raises(ValueError, match=words):
        dataclasses.replace(PARAMS, **{field: value})


def test_bias_at_its_bound_is_taken():
    assert dataclasses.replace(PARAMS, bias_na=1000.0).bias_na == 1000.0


@pytest.mark.parametrize("gain", [0, 1.5, True])
def test_bad_mirror_gain_is_refused(gain):
    with pytest.raises(ValueError, match="mirror_gain"):
        dataclasses.replace(PARAMS, mirror_gain=gain)


@pytest.mark.parametrize("gain", [1, 3])
def test_mirror_output_has_gain_times_the_fingers(gain):
    params = dataclasses.replace(PARAMS, mirror_gain=gain)
    text = frontend.schematic(params)
    fingers = {name: int(count) for name, count in re.findall(r"^X(MIN|MOUT) .* m=(\d+)$", text, re.MULTILINE)}
    assert fingers == {"MIN": params.mirror_fingers, "MOUT": params.mirror_fingers * gain}


@pytest.mark.parametrize("name, attribute", PARTS.items())
def test_each_part_is_the_cell_signed_off_alone(name, attribute):
    assert cells.load(os.path.join(ROOT, "params", f"{name}.py")) == getattr(PARAMS, attribute)


def test_parts_are_listed_once_and_in_the_floorplan():
    names = [part.name for part in PARAMS.parts]
    assert sorted(names) == sorted(PARTS)
    placed = [name for row in frontend.ROWS for item in row for name in frontend._names(item)]
    assert sorted(placed) == sorted(names)


def test_parts_share_the_block_nets():
    npn, rb, r1, rs2, r2 = PARAMS.npn, PARAMS.rb, PARAMS.r1, PARAMS.rs2, PARAMS.r2
    q0, qd = npn.groups
    assert (q0.collector, q0.base) == ("V1", "VIN") and (qd.collector, qd.base) == ("VB", "VB")
    assert set(rb.ends) == {"VB", "VIN"} and set(r1.ends) == {"VDD", "V1"}
    assert set(rs2.ends) == {"VDD", "VS2"} and frontend.connections(r2)[r2.end_b] == "VSS"
    p0 = PARAMS.p0.groups[0]
    assert (p0.gate, p0.source, p0.drain) == ("V1", "VS2", "VOUT")
    assert {group.drain for group in PARAMS.mirror.groups} == {"IBIAS", "VB"}
    assert PARAMS.c1.groups[0].top == "V1" and PARAMS.c2.groups[0].top == "VOUT"


def test_reset_and_inverter_are_switches_with_diodes():
    for part in (PARAMS.reset_n, PARAMS.reset_p, PARAMS.inverter):
        assert {group.role for group in part.groups} == {"switch"}
    assert PARAMS.reset_n.diodes == ("RST",) and PARAMS.inverter.diodes == ("RST",)
    assert PARAMS.reset_p.diodes == ()
    assert {group.role for group in PARAMS.mirror.groups + PARAMS.p0.groups} == {"analog"}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_schematic_holds_every_part_once():
    text = frontend.schematic(PARAMS)
    assert f".subckt frontend {' '.join(frontend.PORTS)}" in text.splitlines()
    for part in PARAMS.parts:
        assert text.count(f".subckt {part.name} ") == 1
        assert len(re.findall(rf"^X{part.name} .* {part.name}$", text, re.MULTILINE)) == 1
    assert re.search(r"^Xres_rhigh_1meg VOUT VSS VSS res_rhigh_1meg$", text, re.MULTILINE)


def test_cdl_is_flat_with_one_substrate():
    text = frontend.cdl(PARAMS)
    assert text.count(".SUBCKT") == 1
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(".")]
    assert len(names) == len(set(names))
    assert re.search(r"^QQ0_npn_q0_qd V1 VIN VSS sub npn13G2 .* m=8 Nx=1$", text, re.MULTILINE)
    assert re.search(r"^CC2_cap_10p VOUT VSS cap_cmim ", text, re.MULTILINE)
    assert "res_rppd_1meg_mid1" in text and " mid1 " not in text
    assert re.search(r"^RR23_res_rhigh_1meg res_rhigh_1meg_mid22 VSS ", text, re.MULTILINE)
    assert "devices_fe_mirror_well" in text and "devices_fe_p0_well" in text


def test_dummies_add_up_over_the_parts():
    rails = frontend.dummy_rails(PARAMS)
    expected = {}
    for part in PARAMS.parts:
        for rail, count in frontend.generator(part).dummy_rails(part).items():
            expected[rail] = expected.get(rail, 0) + count
    assert rails == expected
    assert rails["VSS"] == npn_array.dummy_count(PARAMS.npn) + 4 * 2 \
        + sum(device_array.dummy_rails(part).get("VSS", 0) for part in PARAMS.parts
              if isinstance(part, device_array.DeviceArray))
    assert cap_array.dummy_rails(PARAMS.c2) == {"VSS": 0}
    assert resistor_bank.dummy_rails(PARAMS.rb) == {"VSS": 2}


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_floorplan_keeps_parts_apart_and_rows_above_their_channels():
    boxes = {part.name: db.DBox(0, 0, 10 + index, 5 + 2 * index) for index, part in enumerate(PARAMS.parts)}
    corners, channels = frontend.floorplan(boxes)
    placed = [db.DBox(x, y, x + boxes[name].width(), y + boxes[name].height()) for name, (x, y) in corners.items()]
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            assert not first.enlarged(frontend.PART_GAP / 2 - 1e-6).overlaps(
                second.enlarged(frontend.PART_GAP / 2 - 1e-6))
    for row, top in enumerate(channels[:-1]):
        above = min(corners[name][1] for item in frontend.ROWS[row + 1] for name in frontend._names(item))
        assert above - top == pytest.approx(frontend.channel_height(row))


def test_candidate_floorplan_keeps_parts_apart():
    found = layout()
    boxes = {found.cell(instance.cell_index).name: found.cell(instance.cell_index).dbbox()
             for instance in found.top_cell().each_inst()}
    corners, _ = frontend.floorplan(boxes)
    placed = {name: db.DBox(x, y, x + boxes[name].width(), y + boxes[name].height())
              for name, (x, y) in corners.items()}
    names = sorted(placed)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            margin = frontend.PART_GAP / 2 - 1e-6
            assert not placed[first].enlarged(margin).overlaps(placed[second].enlarged(margin)), (first, second)
    for instance in found.top_cell().each_inst():
        box = instance.dbbox()
        name = found.cell(instance.cell_index).name
        assert (box.left, box.bottom) == pytest.approx(corners[name])


@pytest.mark.parametrize("width", [5.0, 89.0, 90.0])
def test_top_row_reaches_the_minimum_width(width):
    boxes = {part.name: db.DBox(0, 0, width, 5) for part in PARAMS.parts}
    corners, _ = frontend.floorplan(boxes)
    top_row = frontend.ROWS[-1]
    natural = len(top_row) * (width + frontend.PART_GAP) - frontend.PART_GAP
    edges = [corners[name][0] + width for item in top_row for name in frontend._names(item)]
    assert max(edges) == pytest.approx(max(natural, frontend.MIN_WIDTH))
    assert corners[frontend._names(top_row[0])[0]][0] == 0.0


def test_cap_channel_holds_both_anchors():
    plates = 2 * frontend.PLATE_WIDTH + frontend.PLATE_SPACE
    assert frontend.channel_height(0) >= frontend.ANCHOR_RISE + plates


# ----------------------------------------------------------------------------
# Built block
# ----------------------------------------------------------------------------

def layout():
    found = db.Layout()
    found.read(os.path.join(BUILD, "frontend.gds"))
    return found


def test_ports_sit_on_the_top_edge_in_order():
    rows = [line.split() for line in open(os.path.join(BUILD, "frontend.pins")) if not line.startswith("#")]
    found = layout()
    height = found.top_cell().dbbox().height()
    assert [row[0] for row in rows] == frontend.PORTS
    assert {row[2] for row in rows} == {"Metal5"}
    assert all(height - float(row[4]) < routing.PORT_LENGTH for row in rows)


def test_parts_are_placed_once_each():
    found = layout()
    children = sorted(found.cell(instance.cell_index).name for instance in found.top_cell().each_inst())
    assert children == sorted(PARTS)


def test_top_plates_stay_apart():
    found = layout()
    layer = found.find_layer(*kit.LAYERS["TopMetal1"])
    merged = db.Region(found.top_cell().begin_shapes_rec(layer)).merged()
    assert merged.count() == 2
    assert not merged.space_check(int(frontend.PLATE_SPACE / kit.DBU_UM) - 1).count()


def test_no_trunk_runs_over_a_cap():
    found = layout()
    top = found.top_cell()
    caps = db.Region(top.begin_shapes_rec(found.find_layer(*kit.LAYERS["MIM"])))
    trunks = db.Region(top.shapes(found.find_layer(*kit.LAYERS["Metal5"])))
    assert caps.count() and trunks.count()
    assert (caps & trunks).is_empty()
