# ============================================================================
# make_cases.py: misplaced mirror arrays for the interleave check (klayout -zz)
# ============================================================================

# Each case draws mirror_n3_r1 with one unit misplaced or resized. The placement is
# replaced in this process only, so the library itself is left as it is.

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db  # noqa: E402

from goose_bias import cells, kit  # noqa: E402
from goose_bias.primitives import mirror_array  # noqa: E402

PARAMS = cells.load(os.path.join("params", "mirror_n3_r1.py"))
PLACEMENT = mirror_array.placement


def exchanged(first, second):
    """The placement with the units in two slots exchanged."""
    def placement(params):
        units = PLACEMENT(params)
        swap = {first: second, second: first}
        return sorted((row, column, kind, mirror_array.bit_of_slot(params.bits, swap[slot]), swap[slot])
                      if slot in swap else (row, column, kind, bit, slot)
                      for row, column, kind, bit, slot in units)
    return placement


def emptied(slot_to_empty):
    """The placement with the unit in one slot drawn as a tied dummy."""
    def placement(params):
        return [(row, column, "dummy", None, None) if slot == slot_to_empty else (row, column, kind, bit, slot)
                for row, column, kind, bit, slot in PLACEMENT(params)]
    return placement


def transistor(canvas, slot):
    """The PCell instance of the unit in one slot."""
    record = next(device for device in canvas.devices if device["slot"] == slot)
    x = kit.um(record["x_um"])
    for instance in canvas.cell.each_inst():
        box = instance.bbox()
        if instance.cell.name.startswith("nmos") and box.left < x < box.right:
            return instance
    raise RuntimeError(f"no transistor found for slot {slot}")


def raised(slot, step_nm):
    """Move the transistor of one slot up, leaving its wiring where it was."""
    def edit(canvas):
        transistor(canvas, slot).transform(db.Trans(0, int(round(step_nm / (kit.DBU_UM * 1000)))))
    return edit


def widened(slot, step_nm):
    """Draw the transistor of one slot wider, in place."""
    def edit(canvas):
        width = PARAMS.unit_width_um + step_nm / 1000
        wider = kit.pcell(canvas.layout, "nmos", w=f"{width:g}u", l=f"{PARAMS.unit_length_um:g}u", ng=1)
        transistor(canvas, slot).cell_index = wider.cell_index()
    return edit


CASES = {
    "slots_4_5_exchanged": (exchanged(4, 5), None),
    "slot_7_empty":        (emptied(7), None),
    "lsb_up_one_step":     (PLACEMENT, raised(4, 5)),
    "bit1_up_one_step":    (PLACEMENT, raised(2, 5)),
    "slot_1_wider":        (PLACEMENT, widened(1, 5)),
}


def main():
    output = globals().get("out", "")
    if not output:
        print("make_cases.py: give the output folder with -rd out=FOLDER")
        sys.exit(2)
    os.makedirs(output, exist_ok=True)
    for name, (placement, edit) in CASES.items():
        mirror_array.placement = placement
        layout = db.Layout()
        layout.technology_name = kit.TECHNOLOGY
        canvas = mirror_array.build(layout, PARAMS)
        if edit:
            edit(canvas)
        canvas.cell.name = name
        folder = os.path.join(output, name)
        os.makedirs(folder, exist_ok=True)
        layout.write(os.path.join(folder, f"{name}.gds"))
        print(f"wrote {name}")


main()
