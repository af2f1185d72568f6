# ============================================================================
# make_cases.py: gate antennas for the antenna check (klayout -zz)
# ============================================================================

# Each case is one 1.0/0.13 um nmos whose contacted gate pad carries a
# Metal1 wire and nothing else, so the gate net has no diode. The wire is
# sized to put the net's Metal1 area at a given multiple of the gate area.
# The cells are drawn for the antenna deck alone and are not meant to pass DRC.

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db  # noqa: E402

from goose_bias import kit, views  # noqa: E402
from goose_bias.draw import Canvas  # noqa: E402
from goose_bias.primitives.guard_ring import guarded_device  # noqa: E402

WIDTH_UM = 1.0
LENGTH_UM = 0.13
WIRE_WIDTH_UM = 0.2

# Metal1 area over gate area; the kit's Ant.b fails a net from 200 up
CASES = {
    "wire_past":  202.0,
    "wire_under": 198.0,
    "wire_short": 10.0,
}


def area_um2(canvas, *layers):
    """Area of the flattened cell on the overlap of the layers."""
    region = None
    for name in layers:
        shapes = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name)))
        region = shapes if region is None else region & shapes
    return region.merged().area() * kit.DBU_UM ** 2


def draw(canvas, ratio):
    _, _, gate = guarded_device(canvas, "nmos", WIDTH_UM, LENGTH_UM, 0.0, 0.0)
    gate_area = area_um2(canvas, "GatPoly", "Activ")
    pad_area = gate.area() * kit.DBU_UM ** 2

    # The wire leaves the pad's right edge inside the pad's height, so only its own length adds area
    length = kit.snap((ratio * gate_area - pad_area) / WIRE_WIDTH_UM)
    left, centre = gate.right * kit.DBU_UM, gate.center().y * kit.DBU_UM
    canvas.rect("Metal1", left, centre - WIRE_WIDTH_UM / 2, left + length, centre + WIRE_WIDTH_UM / 2)
    return (pad_area + length * WIRE_WIDTH_UM) / gate_area


def main():
    output = globals().get("out", "")
    if not output:
        print("make_cases.py: give the output folder with -rd out=FOLDER")
        sys.exit(2)
    for name, ratio in CASES.items():
        layout = db.Layout()
        layout.technology_name = kit.TECHNOLOGY
        canvas = Canvas(layout, name)
        drawn = draw(canvas, ratio)
        folder = os.path.join(output, name)
        os.makedirs(folder, exist_ok=True)
        views.write_gds(canvas.cell, os.path.join(folder, f"{name}.gds"))
        print(f"wrote {name}: Metal1 {drawn:.2f} times the gate area")


main()
