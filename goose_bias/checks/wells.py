# ============================================================================
# wells.py: analog and switch devices in separate NWells
# ============================================================================

import os
import sys

import klayout.db as db

from goose_bias.checks import arguments, plural, report_cells
from goose_bias.checks.classes import counts_text, describe, device_classes, position
from goose_bias.checks.layout import trace_devices
from goose_bias.checks.rings import box_text


class WellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judge(regions, devices):
    """The NWell polygons, the devices and classes inside them, and every fault: a well that holds
    analog and switch devices together, or a p-channel device in no well."""
    wells = list(regions["nwell"].merged().each())
    classes = device_classes(devices)
    ordered = sorted(zip(devices, classes), key=lambda pair: position(pair[0]))
    inside, faults = [], []

    # Devices by well
    for well in wells:
        members = [(device, name) for device, name in ordered if well.inside(db.Point(device.x, device.y))]
        inside += members
        names = [name for _, name in members]
        if "analog" in names and "switch" in names:
            first = [next(device for device, held in members if held == name) for name in ("analog", "switch")]
            faults.append(f"NWell at {box_text(well.bbox())} holds {plural(names.count('analog'), 'analog device')} "
                          f"and {plural(names.count('switch'), 'switch device')}, among them "
                          f"{describe(first[0], 'analog')} and {describe(first[1], 'switch')}")

    # A p-channel device outside every well cannot be judged, so it is a fault
    # rather than a device left out of the count.
    placed = {id(device) for device, _ in inside}
    for device, name in ordered:
        if device.kind == "pmos" and id(device) not in placed:
            faults.append(f"{describe(device, name)} lies in no NWell")
    return wells, inside, faults


def check_layout(path):
    """The report of one GDS; raises WellError on a fault or when the check cannot run."""
    traced = trace_devices(path, WellError, "well")
    wells, inside, faults = judge(traced.regions, traced.devices)
    if wells:
        kinds = "/".join(sorted({device.kind for device, _ in inside}))
        noun = f"{kinds} device" if kinds else "device"
        report = (f"wells {traced.cell}: {plural(len(wells), 'NWell')}, "
                  f"{counts_text([name for _, name in inside], noun)}")
    else:
        report = (f"wells {traced.cell}: no NWell, {plural(len(traced.devices), 'device')}, "
                  f"so no well can mix classes")
    if faults:
        raise WellError(report + "\n" + "\n".join(f"  fault: {fault}" for fault in faults))
    return report + (", each NWell of one class" if wells else "")


def check_cell(cell, build="build"):
    return check_layout(os.path.join(build, cell, f"{cell}.gds"))


def main(argv=None):
    options = arguments("Check that no NWell in the GDS holds analog and switch devices together.", argv)
    return report_cells("wells", options.cells, lambda cell: check_cell(cell, options.build), WellError)


if __name__ == "__main__":
    sys.exit(main())
