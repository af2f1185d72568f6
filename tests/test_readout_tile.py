# ============================================================================
# test_readout_tile.py: tile parameter set, netlists, layout and fill
# ============================================================================

import dataclasses
import os
import re

import klayout.db as db
import pytest

from goose_bias import cells, fill, kit
from goose_bias.blocks import bias_dac, frontend, readout_tile, routing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = cells.load(os.path.join(ROOT, "params", "readout_tile.py"))
BUILD = os.path.join(ROOT, "build", "readout_tile")
TARGETS = {"tt": 2.15, "slow": 1.92, "fast": 2.32}


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, words", [
    ("kit", "nokit", "kit"),
    ("dac", None, "dac: None is no BiasDac"),
    ("frontend", None, "frontend: None is no Frontend"),
    ("q0_target_ua", {"tt": 2.15, "slow": 1.92}, "a current in uA for each corner"),
    ("q0_target_ua", {**TARGETS, "hot": 2.0}, "a current in uA for each corner"),
    ("q0_target_ua", {**TARGETS, "slow": 0.0}, "slow = 0.0 must lie above 0"),
    ("q0_target_ua", {**TARGETS, "fast": 100.5}, "fast = 100.5 must lie above 0 and at most 100 uA"),
    ("q0_target_ua", {**TARGETS, "tt": "2u"}, "tt = '2u'"),
])
def test_bad_field_is_refused(field, value, words):
    with pytest.raises(ValueError, match=words):
        dataclasses.replace(PARAMS, **{field: value})


def test_target_at_its_bound_is_taken():
    assert dataclasses.replace(PARAMS, q0_target_ua={**TARGETS, "tt": 100.0}).q0_target_ua["tt"] == 100.0


def test_blocks_are_the_cells_signed_off_alone():
    assert PARAMS.dac == cells.load(os.path.join(ROOT, "params", "bias_dac.py"))
    assert PARAMS.frontend == cells.load(os.path.join(ROOT, "params", "frontend.py"))


def test_bracket_starts_above_code_0():
    assert (readout_tile.CODE_LOW, readout_tile.CODE_HIGH) == (1, 127)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_schematic_joins_the_dac_output_to_the_bias_input():
    text = readout_tile.schematic(PARAMS)
    lines = text.splitlines()
    assert f".subckt readout_tile {' '.join(readout_tile.PORTS)}" in lines
    assert "Xbias_dac IREF D0 D1 D2 D3 D4 D5 D6 IBIAS VDD VSS bias_dac" in lines
    assert "Xfrontend VIN IBIAS RST VRST VOUT VDD VSS frontend" in lines
    assert text.endswith(".ends readout_tile\n")
    for name in ["bias_dac", "frontend"] + [part.name for block in PARAMS.parts for part in block.parts]:
        assert text.count(f".subckt {name} ") == 1, name


def test_cdl_is_flat_and_names_each_block_net():
    text = readout_tile.cdl(PARAMS)
    assert text.count(".SUBCKT") == 1
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(".")]
    assert len(names) == len(set(names))
    assert re.search(r"^QQ0_npn_q0_qd_frontend frontend_V1 VIN VSS sub npn13G2 ", text, re.MULTILINE)
    assert re.search(r"^MMIN_devices_fe_mirror_frontend IBIAS IBIAS VDD ", text, re.MULTILINE)
    assert " IOUT " not in text


def test_dummies_add_up_over_the_blocks():
    dac, fe = bias_dac.dummy_rails(PARAMS.dac), frontend.dummy_rails(PARAMS.frontend)
    assert readout_tile.dummy_rails(PARAMS) == {rail: dac.get(rail, 0) + fe.get(rail, 0)
                                                for rail in set(dac) | set(fe)}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout():
    found = db.Layout()
    found.read(os.path.join(BUILD, "readout_tile.gds"))
    return found


def test_ports_sit_on_the_top_edge_in_order():
    rows = [line.split() for line in open(os.path.join(BUILD, "readout_tile.pins")) if not line.startswith("#")]
    found = layout()
    height = found.top_cell().dbbox().height()
    assert [row[0] for row in rows] == readout_tile.PORTS
    assert {row[2] for row in rows} == {"Metal5"}
    assert all(height - float(row[4]) < routing.PORT_LENGTH for row in rows)


def test_blocks_sit_side_by_side_inside_the_ring():
    found = layout()
    top = found.top_cell()
    blocks = {found.cell(instance.cell_index).name: instance.dbbox() for instance in top.each_inst()
              if found.cell(instance.cell_index).name in ("bias_dac", "frontend")}
    assert sorted(blocks) == ["bias_dac", "frontend"]
    inset = readout_tile.RING_UM + readout_tile.RING_GAP
    assert blocks["bias_dac"].left == pytest.approx(inset) and blocks["bias_dac"].bottom == pytest.approx(inset)
    assert blocks["frontend"].left - blocks["bias_dac"].right == pytest.approx(readout_tile.BLOCK_GAP)
    box = top.dbbox()
    assert box.right - blocks["frontend"].right == pytest.approx(inset)
    for name, size in (("bias_dac", "bias_dac.lef"), ("frontend", "frontend.lef")):
        width, height = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", open(os.path.join(ROOT, "lef", size)).read()).groups()
        assert (blocks[name].width(), blocks[name].height()) == pytest.approx((float(width), float(height)))


def test_metal1_ring_closes_the_tile():
    found = layout()
    top = found.top_cell()
    metal1 = db.Region(top.shapes(found.find_layer(*kit.LAYERS["Metal1"]))).merged()
    ring = int(round(readout_tile.RING_UM / kit.DBU_UM))
    frame = db.Region(top.bbox()) - db.Region(top.bbox().enlarged(-ring))
    assert (frame - metal1).is_empty()
    assert (frame & metal1).merged().count() == 1


def seal_shapes(found):
    index = found.find_layer(*fill.EDGE_SEAL)
    return 0 if index is None else sum(1 for _ in found.top_cell().begin_shapes_rec(index).each())


def test_every_fill_layer_holds_the_kits_fill():
    found = layout()
    assert all(fill.fill_counts(found).values())
    assert not seal_shapes(found)


# ----------------------------------------------------------------------------
# Fill frame
# ----------------------------------------------------------------------------

def write_cell(path, layers=((kit.LAYERS["Metal1"], (0, 0, 10000, 5000)),)):
    made = db.Layout()
    made.dbu = kit.DBU_UM
    cell = made.create_cell("tile")
    for layer, box in layers:
        cell.shapes(made.layer(*layer)).insert(db.Box(*box))
    made.write(str(path))
    return path


def test_frame_leaves_the_cell_as_its_hole(tmp_path):
    fill.frame(str(write_cell(tmp_path / "cell.gds")), str(tmp_path / "framed.gds"))
    framed = db.Layout()
    framed.read(str(tmp_path / "framed.gds"))
    seal = db.Region(framed.top_cell().shapes(framed.find_layer(*fill.EDGE_SEAL)))
    assert seal.holes().bbox() == db.Box(0, 0, 10000, 5000)


def test_unframe_takes_the_frame_away(tmp_path):
    layers = [(kit.LAYERS["Metal1"], (0, 0, 10000, 5000))]
    layers += [((number, kit.FILL_PURPOSE), (100, 100, 1100, 1100)) for number in kit.FILL_LAYERS.values()]
    source = write_cell(tmp_path / "cell.gds", layers)
    fill.frame(str(source), str(tmp_path / "framed.gds"))
    fill.unframe(str(tmp_path / "framed.gds"), str(tmp_path / "out.gds"), str(source))
    out = db.Layout()
    out.read(str(tmp_path / "out.gds"))
    assert not seal_shapes(out)


def test_unframe_without_fill_fails(tmp_path):
    source = write_cell(tmp_path / "cell.gds")
    fill.frame(str(source), str(tmp_path / "framed.gds"))
    with pytest.raises(fill.FillError, match="the filler left Activ, GatPoly, Metal1"):
        fill.unframe(str(tmp_path / "framed.gds"), str(tmp_path / "out.gds"), str(source))


def test_unframe_of_an_unframed_layout_fails(tmp_path):
    source = write_cell(tmp_path / "cell.gds")
    with pytest.raises(fill.FillError, match="no EdgeSeal frame"):
        fill.unframe(str(source), str(tmp_path / "out.gds"), str(source))


def test_fill_beyond_the_cell_fails(tmp_path):
    layers = [(kit.LAYERS["Metal1"], (0, 0, 10000, 5000))]
    layers += [((number, kit.FILL_PURPOSE), (100, 100, 1100, 1100)) for number in kit.FILL_LAYERS.values()]
    source = write_cell(tmp_path / "cell.gds", layers[:1])
    wide = write_cell(tmp_path / "wide.gds", layers + [((8, kit.FILL_PURPOSE), (9500, 100, 10500, 1100))])
    fill.frame(str(wide), str(tmp_path / "framed.gds"))
    with pytest.raises(fill.FillError, match="the fill reaches beyond the cell"):
        fill.unframe(str(tmp_path / "framed.gds"), str(tmp_path / "out.gds"), str(source))


@pytest.mark.parametrize("name", ["absent.gds", "garbled.gds"])
def test_missing_or_garbled_layout_fails(tmp_path, name):
    (tmp_path / "garbled.gds").write_bytes(b"no gds here")
    with pytest.raises(fill.FillError, match="cannot be read"):
        fill.frame(str(tmp_path / name), str(tmp_path / "framed.gds"))


def test_a_framed_layout_is_not_framed_again(tmp_path):
    source = write_cell(tmp_path / "cell.gds")
    fill.frame(str(source), str(tmp_path / "framed.gds"))
    with pytest.raises(fill.FillError, match="already holds shapes on EdgeSeal"):
        fill.frame(str(tmp_path / "framed.gds"), str(tmp_path / "again.gds"))
