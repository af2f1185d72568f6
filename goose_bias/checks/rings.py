# ============================================================================
# rings.py: closed ptap guard rings, one device class each
# ============================================================================

import os
import sys
from dataclasses import dataclass

import klayout.db as db

from goose_bias import kit
from goose_bias.checks import arguments, plural, report_cells
from goose_bias.checks.classes import counts_text, describe, device_classes, is_part, position
from goose_bias.checks.layout import trace_devices

MIN_WIDTH_UM = kit.TAP_SIDE_MIN_UM


class RingError(Exception):
    pass


@dataclass
class Ring:
    outer: object
    hole: object
    width_um: float

    def describe(self):
        return f"ring at {box_text(self.outer)}"


def box_text(box):
    return (f"{box.left * kit.DBU_UM:.3f}, {box.bottom * kit.DBU_UM:.3f} to "
            f"{box.right * kit.DBU_UM:.3f}, {box.top * kit.DBU_UM:.3f} um")


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def _rectangle(points):
    xs = {point.x for point in points}
    ys = {point.y for point in points}
    return len(points) == 4 and len(xs) == 2 and len(ys) == 2


def find_rings(ptap):
    """Every p+ tap polygon with a hole, as a ring, and the faults of those that are no plain frame."""
    rings, faults = [], []
    for polygon in ptap.merged().each():
        if polygon.holes() == 0:
            continue
        outer = polygon.bbox()
        if polygon.holes() > 1:
            faults.append(f"p+ tap at {box_text(outer)} has {polygon.holes()} holes, not one")
            continue
        hull = list(polygon.each_point_hull())
        inner = list(polygon.each_point_hole(0))
        if not (_rectangle(hull) and _rectangle(inner)):
            faults.append(f"p+ tap at {box_text(outer)} is a ring but no rectangular frame")
            continue
        hole = db.Box(min(p.x for p in inner), min(p.y for p in inner), max(p.x for p in inner),
                      max(p.y for p in inner))
        width = min(hole.left - outer.left, outer.right - hole.right, hole.bottom - outer.bottom,
                    outer.top - hole.top)
        rings.append(Ring(outer, hole, width * kit.DBU_UM))
    return rings, faults


def sides(ring):
    """The four bars of a ring between its corners: left, right, bottom and top."""
    outer, hole = ring.outer, ring.hole
    return {"left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
            "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
            "top": db.Box(hole.left, hole.top, hole.right, outer.top)}


def metal_closed(ring, metal1):
    """True when Metal1 on the ring forms a loop around the ring's hole."""
    frame = db.Region(ring.outer) - db.Region(ring.hole)
    for polygon in (metal1 & frame).merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (db.Region(ring.hole) - db.Region(hole)).is_empty():
                return True
    return False


def smallest_ring(rings):
    return min(rings, key=lambda ring: ring.width_um)


def innermost(rings, indices):
    """The index, among those given, of the ring with the smallest hole."""
    return min(indices, key=lambda index: (rings[index].hole.area(), rings[index].hole.left,
                                           rings[index].hole.bottom))


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judge(regions, devices):
    """The rings found and every fault: an open or narrow ring, a device outside every ring, or a device
    whose every ring mixes analog and switch devices. An npn, resistor or capacitor counts by its centre."""
    rings, faults = find_rings(regions["ptap"])
    for ring in rings:
        if ring.width_um < MIN_WIDTH_UM - 1e-9:
            faults.append(f"{ring.describe()} is {ring.width_um:.3f} um wide, below the ptap1's "
                          f"{MIN_WIDTH_UM} um")
        if not metal_closed(ring, regions["metal1"]):
            faults.append(f"{ring.describe()}: its Metal1 is no closed loop")
        for side, box in sides(ring).items():
            if (regions["cont"] & db.Region(box)).is_empty():
                faults.append(f"{ring.describe()}: no contact on its {side} bar")

    holes = db.Region()
    for ring in rings:
        holes.insert(ring.hole)
    for channel in (regions["gate"] - holes).merged().each():
        faults.append(f"device channel at {box_text(channel.bbox())} lies outside every ring's hole")
    for part in sorted(filter(is_part, devices), key=position):
        if not any(ring.hole.contains(db.Point(part.x, part.y)) for ring in rings):
            faults.append(f"{part.kind} at {part.x * kit.DBU_UM:.3f}, {part.y * kit.DBU_UM:.3f} um lies outside "
                          f"every ring's hole")

    # Classes within each ring
    classes = device_classes(devices)
    judged = sorted((pair for pair in zip(devices, classes) if pair[1] != "neutral"),
                    key=lambda pair: position(pair[0]))
    homes = [[index for index, ring in enumerate(rings) if ring.hole.contains(db.Point(device.x, device.y))]
             for device, _ in judged]
    held = [[name for (_, name), home in zip(judged, homes) if index in home] for index in range(len(rings))]

    # A device in no hole is passed over here, because its channel or its
    # centre has already been faulted above.
    for (device, name), home in zip(judged, homes):
        if not home or any(len(set(held[index])) == 1 for index in home):
            continue
        index = innermost(rings, home)
        other = "switch" if name == "analog" else "analog"
        faults.append(f"{describe(device, name)} shares the {rings[index].describe()} with "
                      f"{plural(held[index].count(other), other + ' device')}")
    return rings, faults


def check_layout(path):
    """The report of one GDS; raises RingError on a fault or when the check cannot run."""
    traced = trace_devices(path, RingError, "ring")
    rings, faults = judge(traced.regions, traced.devices)
    width = f"smallest width {smallest_ring(rings).width_um:.3f} um" if rings else "no width"
    report = (f"rings {traced.cell}: {plural(len(rings), 'ring')}, {width}, "
              f"{counts_text(device_classes(traced.devices))}")
    if faults:
        raise RingError(report + "\n" + "\n".join(f"  fault: {fault}" for fault in faults))
    return report + ", each inside a ring of one class"


def check_cell(cell, build="build"):
    return check_layout(os.path.join(build, cell, f"{cell}.gds"))


def main(argv=None):
    options = arguments("Check that closed ptap rings guard every device in the GDS, one class to a ring.", argv)
    return report_cells("rings", options.cells, lambda cell: check_cell(cell, options.build), RingError)


if __name__ == "__main__":
    sys.exit(main())
