# ============================================================================
# make_cases.py: misplaced switches for the ring and well checks (klayout -zz)
# ============================================================================

# The wrong cases put analog and switch groups into one device array, which
# the library refuses. The refusal is replaced in this process only, so the
# library itself is left as it is. Arrays are placed side by side, and the
# reset complement RSTB is joined to the inverter's output by a Metal3 bar
# under the rings, so that the checks can trace it as digital.

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db  # noqa: E402

from goose_bias import kit, views  # noqa: E402
from goose_bias.primitives import device_array  # noqa: E402
from goose_bias.primitives.device_array import DeviceArray, Frame, Group  # noqa: E402

ARRAY_GAP = 2.0
BAR = (-2.5, -2.2)
BUS_HALF = device_array.BUS_WIDTH / 2

CASCODE = Group("CAS", fingers=2, width_um=2.5, length_um=10.0, gate="VCAS", source="M0", drain="C0")
SWITCH = Group("SW", fingers=2, width_um=0.3, length_um=0.13, gate="D0", source="C0", drain="IOUT", role="switch")
P0 = Group("P0", fingers=4, width_um=5.0, length_um=1.0, gate="V1", source="VS2", drain="VO2", device="pmos")
RESET_P = Group("RP", fingers=1, width_um=0.5, length_um=0.13, gate="RSTB", source="VRST", drain="VO2",
                device="pmos", role="switch")
INVERTER = (Group("INVN", fingers=1, width_um=0.5, length_um=0.13, gate="RST", source="VSS", drain="RSTB",
                  role="switch"),
            Group("INVP", fingers=1, width_um=1.0, length_um=0.13, gate="RST", source="VDD", drain="RSTB",
                  device="pmos", role="switch"))


def mixed(name, groups):
    """An array that holds analog and switch groups, which only this script draws."""
    refusal = device_array.check_one_role
    device_array.check_one_role = lambda groups: None
    try:
        return DeviceArray(name=name, groups=groups)
    finally:
        device_array.check_one_role = refusal


def side_by_side(layout, name, arrays):
    """The arrays in a row, left to right, each RSTB bus joined by one bar under the rings."""
    top = layout.create_cell(name)
    metal3 = layout.layer(*kit.LAYERS["Metal3"])
    x, joined = 0.0, []
    for params in arrays:
        canvas = device_array.build(layout, params)
        top.insert(db.CellInstArray(canvas.cell.cell_index(), db.Trans(kit.um(x), 0)))
        frame = Frame(params)
        if "RSTB" in params.buses:
            bus = x + frame.bus_x("RSTB")
            bottom = frame.rows[0].base
            top.shapes(metal3).insert(db.Box(kit.um(bus - BUS_HALF), kit.um(BAR[0]), kit.um(bus + BUS_HALF),
                                             kit.um(bottom)))
            joined.append(bus)
        x += frame.ring_size[0] + ARRAY_GAP
    if len(joined) > 1:
        top.shapes(metal3).insert(db.Box(kit.um(min(joined) - BUS_HALF), kit.um(BAR[0]),
                                         kit.um(max(joined) + BUS_HALF), kit.um(BAR[1])))
    return top


CASES = {
    # An NMOS switch inside the cascodes' analog ring
    "switch_in_analog_ring": lambda: [mixed("switch_in_analog_ring_array", (CASCODE, SWITCH))],
    # The same two groups, each in its own array and ring
    "switch_in_own_ring":    lambda: [DeviceArray("cascode_alone", (CASCODE,)),
                                      DeviceArray("switch_alone", (SWITCH,))],
    # The reset gate's PMOS inside P0's NWell, its gate on the inverter's output
    "reset_p_in_p0_well":    lambda: [mixed("p0_with_reset_p", (P0, RESET_P)),
                                      DeviceArray("inverter", INVERTER)],
    # The same misplacement with RSTB brought in from outside, so nothing marks it digital
    "reset_p_in_p0_well_no_inverter": lambda: [mixed("p0_with_reset_p", (P0, RESET_P))],
    # P0 and the reset gate's PMOS in their own NWells, as the front end places them
    "reset_p_in_own_well":   lambda: [DeviceArray("p0_alone", (P0,)), DeviceArray("reset_p_alone", (RESET_P,)),
                                      DeviceArray("inverter", INVERTER)],
}


def main():
    output = globals().get("out", "")
    if not output:
        print("make_cases.py: give the output folder with -rd out=FOLDER")
        sys.exit(2)
    for name, arrays in CASES.items():
        layout = db.Layout()
        layout.technology_name = kit.TECHNOLOGY
        top = side_by_side(layout, name, arrays())
        folder = os.path.join(output, name)
        os.makedirs(folder, exist_ok=True)
        views.write_gds(top, os.path.join(folder, f"{name}.gds"))
        print(f"wrote {name}")


main()
