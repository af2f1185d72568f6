# ============================================================================
# make_cases.py: npn, resistor and MIM cells for the tracer (klayout -zz)
# ============================================================================

# Each case places bare kit PCells, labels their terminals and closes a ptap
# ring where the case needs one. The cells are drawn for the tracer and the
# ring check alone, so they are not meant to pass DRC.

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db  # noqa: E402

from goose_bias import kit, views  # noqa: E402
from goose_bias.draw import Canvas  # noqa: E402
from goose_bias.primitives.guard_ring import guarded_device, ptap_ring  # noqa: E402

RESISTOR = {"w": "0.5u", "l": "5u", "b": "0"}
HEAD = 0.2
LABEL_HALF = 0.1


def label(canvas, name, metal, x, y):
    canvas.port(name, metal, db.Box(kit.um(x - LABEL_HALF), kit.um(y - LABEL_HALF), kit.um(x + LABEL_HALF),
                                    kit.um(y + LABEL_HALF)), "inout")


def resistor(canvas, model, x, y, ends):
    """A 0.5 x 5 um resistor with its lower left body corner at x, y and labels on both heads."""
    cell = kit.pcell(canvas.layout, model, **RESISTOR)
    canvas.place(cell, x, y)
    label(canvas, ends[0], "Metal1", x + 0.25, y - HEAD)
    label(canvas, ends[1], "Metal1", x + 0.25, y + 5.0 + HEAD)


def switch(canvas, x, y):
    """An nmos whose gate is the digital port D0."""
    source, drain, gate = guarded_device(canvas, "nmos", 1.0, 0.13, x, y)
    centre = gate.center()
    label(canvas, "D0", "Metal1", centre.x * kit.DBU_UM, centre.y * kit.DBU_UM)
    label(canvas, "IOUT", "Metal1", drain.center().x * kit.DBU_UM, drain.center().y * kit.DBU_UM)
    label(canvas, "C0", "Metal1", source.center().x * kit.DBU_UM, source.center().y * kit.DBU_UM)


def npn(canvas, x, y):
    """An npn13G2 with Nx = 1; the PCell's upper Metal1 bar is the collector and the lower the base."""
    cell = kit.pcell(canvas.layout, "npn13G2", Nx=1)
    canvas.place(cell, x, y)
    label(canvas, "VC1", "Metal1", x, y + 1.13)
    label(canvas, "VIN", "Metal1", x, y - 1.14)
    label(canvas, "VSS", "Metal2", x, y)


def capacitor(canvas, x, y, top, bottom):
    cell = kit.pcell(canvas.layout, "cmim", w="5u", l="5u")
    canvas.place(cell, x, y)
    label(canvas, top, "TopMetal1", x + 2.5, y + 2.5)
    label(canvas, bottom, "Metal5", x - 0.4, y + 2.5)


CASES = {
    # one rppd inside a ring
    "rppd_in_ring":        lambda canvas: (resistor(canvas, "rppd", 3.0, 3.0, ("A", "B")),
                                           ptap_ring(canvas, 0.0, 0.0, 6.5, 11.0)),
    # one rhigh inside a ring
    "rhigh_in_ring":       lambda canvas: (resistor(canvas, "rhigh", 3.0, 3.0, ("A", "B")),
                                           ptap_ring(canvas, 0.0, 0.0, 6.5, 11.0)),
    # a dummy rppd with both heads on VSS
    "rppd_dummy":          lambda canvas: (resistor(canvas, "rppd", 3.0, 3.0, ("VSS", "VSS")),
                                           ptap_ring(canvas, 0.0, 0.0, 6.5, 11.0)),
    # an rppd beside a closed ring that holds nothing
    "rppd_outside_ring":   lambda canvas: (resistor(canvas, "rppd", 10.0, 3.0, ("A", "B")),
                                           ptap_ring(canvas, 0.0, 0.0, 6.5, 11.0)),
    # an rppd and an nmos switch in one ring
    "rppd_beside_switch":  lambda canvas: (resistor(canvas, "rppd", 3.0, 3.0, ("A", "B")),
                                           switch(canvas, 6.0, 5.0),
                                           ptap_ring(canvas, 0.0, 0.0, 10.0, 11.0)),
    # a MIM capacitor inside a ring
    "cmim_in_ring":        lambda canvas: (capacitor(canvas, 3.0, 3.0, "TOP", "BOT"),
                                           ptap_ring(canvas, 0.0, 0.0, 11.0, 11.0)),
    # a bare npn13G2 inside a ring, its own substrate ring left without contacts
    "npn_bare":            lambda canvas: (npn(canvas, 6.0, 6.0), ptap_ring(canvas, 0.0, 0.0, 12.0, 12.5)),
}


def main():
    output = globals().get("out", "")
    if not output:
        print("make_cases.py: give the output folder with -rd out=FOLDER")
        sys.exit(2)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.technology_name = kit.TECHNOLOGY
        canvas = Canvas(layout, name)
        draw(canvas)
        folder = os.path.join(output, name)
        os.makedirs(folder, exist_ok=True)
        views.write_gds(canvas.cell, os.path.join(folder, f"{name}.gds"))
        print(f"wrote {name}")


main()
