# ============================================================================
# test_grid.py: drawn shapes on the kit's 5 nm grid
# ============================================================================

import os

import pytest

from goose_bias import kit
from goose_bias.draw import cut_starts
from test_build import run_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = int(round(kit.GRID_UM / kit.DBU_UM))
CUTS = {"Cont": kit.CONT_SIZE, "Via1": kit.VIA_SIZE, "Via2": kit.VIA_SIZE}


def test_snap():
    assert kit.snap(1.2526) == pytest.approx(1.255)
    assert kit.snap(1.2524) == pytest.approx(1.25)
    assert kit.snap_down(1.2549) == pytest.approx(1.25)
    assert kit.snap_down(1.255) == pytest.approx(1.255)


@pytest.mark.parametrize("low, high", [(0.0, 6.525), (0.005, 0.165), (0.0, 0.5), (3.335, 10.0), (1.0, 1.845)])
def test_cuts_stay_on_grid_and_inside(low, high):
    starts = cut_starts(low, high, kit.CONT_SIZE, kit.CONT_SPACE)
    assert all(kit.on_grid(start) for start in starts)
    assert starts[0] >= low - 1e-9 and starts[-1] + kit.CONT_SIZE <= high + 1e-9


@pytest.mark.parametrize("cell", ["mirror_n3_odd", "guard_ring_odd"])
def test_odd_cell_shapes_on_grid(cell, tmp_path):
    import klayout.db as db

    result = run_build([os.path.join(ROOT, "params", f"{cell}.py")], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / cell / f"{cell}.gds"))
    top = layout.top_cell()

    off_grid = []
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            off_grid += [(layout.get_info(index).to_s(), point) for point in polygon.each_point_hull()
                         if point.x % STEP or point.y % STEP]
    assert not off_grid, off_grid[:5]

    # cuts drawn by the primitive itself, not by the PCells
    for name, size in CUTS.items():
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        sides = {(shape.box.width(), shape.box.height()) for shape in top.shapes(index).each() if shape.is_box()}
        assert sides <= {(int(round(size / kit.DBU_UM)),) * 2}, (name, sides)
