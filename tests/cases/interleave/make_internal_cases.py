# ============================================================================
# make_internal_cases.py: device arrays with broken internal nets (klayout -zz)
# ============================================================================

# Each case draws internal_cascode.py, as built or with one edit on top.

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db  # noqa: E402

from goose_bias import cells, kit  # noqa: E402
from goose_bias.primitives import device_array  # noqa: E402

PARAMS = cells.load(os.path.join("tests", "cases", "interleave", "internal_cascode.py"))
FRAME = device_array.Frame(PARAMS)


def joined(first, second):
    """A Metal3 strap across the buses of two internal nets."""
    def edit(canvas):
        row = FRAME.rows[0]
        canvas.rect("Metal3", FRAME.bus_x(first), row.base, FRAME.bus_x(second), row.base + device_array.BUS_WIDTH)
    return edit


def apart(group, index):
    """The drain via of one finger of a group taken out, so that its drain is a net of its own."""
    def edit(canvas):
        row = FRAME.rows[0]
        column = [position for position, finger in enumerate(row.fingers)
                  if finger.group and finger.group.name == group][index]
        finger = row.fingers[column]
        centre = db.Point(kit.um(kit.snap(row.x[column] + finger.length_um + device_array.DRAIN_CENTRE)),
                          kit.um(kit.snap(row.diffusion_track(finger.group.drain))))
        shapes = canvas.cell.shapes(canvas.layer("Via1"))
        found = [shape for shape in shapes.each() if shape.box.center() == centre]
        if len(found) != 1:
            raise RuntimeError(f"{len(found)} Via1 shapes at the drain of {group} finger {index}, expected 1")
        shapes.erase(found[0])
    return edit


CASES = {
    "internal_cascode": None,
    "internal_joined":  joined("X", "Y"),
    "internal_apart":   apart("A", 1),
}


def main():
    output = globals().get("out", "")
    if not output:
        print("make_internal_cases.py: give the output folder with -rd out=FOLDER")
        sys.exit(2)
    os.makedirs(output, exist_ok=True)
    for name, edit in CASES.items():
        layout = db.Layout()
        layout.technology_name = kit.TECHNOLOGY
        canvas = device_array.build(layout, PARAMS)
        if edit:
            edit(canvas)
        canvas.cell.name = name
        folder = os.path.join(output, name)
        os.makedirs(folder, exist_ok=True)
        layout.write(os.path.join(folder, f"{name}.gds"))
        print(f"wrote {name}")


main()
