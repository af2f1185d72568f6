# ============================================================================
# interleave.py: bit pitch and centroid of a binary mirror array
# ============================================================================

import itertools
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass

from goose_bias import cells, kit
from goose_bias.checks import arguments, plural, report_cells
from goose_bias.checks.classes import names
from goose_bias.checks.layout import LayoutError, trace
from goose_bias.primitives.device_array import RAILS, DeviceArray
from goose_bias.primitives.mirror_array import MirrorArray

RAIL = "VSS"
GATE = "G"
REFERENCE = "REF"
GRID_NM = kit.GRID_UM * 1000
DBU_NM = kit.DBU_UM * 1000

# Fingers whose centres lie closer than this in y belong to one row.
ROW_TOLERANCE_NM = 500

# The tracer names a net without a port label by its cluster ($12)
UNLABELLED = re.compile(r"\$\d+")

# Internal net mappings tried before the check gives up on a layout
MAX_MAPPINGS = 100000


class InterleaveError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    x: int
    y: int
    gate: str
    source: str
    drain: str


@dataclass
class Group:
    name: str
    fingers: int
    expected_fingers: int
    slots: list
    expected_slots: list
    offset_nm: tuple

    @property
    def gaps(self):
        return sorted({after - before for before, after in zip(self.slots, self.slots[1:])})


# ----------------------------------------------------------------------------
# Order of the fingers
# ----------------------------------------------------------------------------

def rows_of(fingers):
    """Fingers grouped into rows from the bottom, each row sorted left to right."""
    rows = []
    for finger in sorted(fingers, key=lambda finger: (finger.y, finger.x)):
        if rows and finger.y - rows[-1][0].y <= ROW_TOLERANCE_NM / DBU_NM:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    return [sorted(row, key=lambda finger: finger.x) for row in rows]


def serpentine(rows):
    """One sequence from the rows: even rows left to right, odd rows right to left."""
    order = []
    for index, row in enumerate(rows):
        order += row if index % 2 == 0 else row[::-1]
    return order


def role(finger, bits, prefix="D"):
    """'dummy', 'ref' or the bit number of a finger, from its nets."""
    nets = {finger.gate, finger.source, finger.drain}
    if nets == {RAIL}:
        return "dummy"
    if finger.gate != GATE or RAIL not in (finger.source, finger.drain):
        raise InterleaveError(f"finger at {finger.x * DBU_NM / 1000:.3f}, {finger.y * DBU_NM / 1000:.3f} um "
                              f"has gate {finger.gate}, source {finger.source} and drain {finger.drain}, "
                              f"which is neither a mirror unit nor a tied dummy")
    output = finger.drain if finger.source == RAIL else finger.source
    if output == REFERENCE:
        return "ref"
    for bit in range(bits):
        if output == f"{prefix}{bit}":
            return bit
    raise InterleaveError(f"finger at {finger.x * DBU_NM / 1000:.3f}, {finger.y * DBU_NM / 1000:.3f} um "
                          f"drives {output}, which is no bit track")


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def expected_slots(bits, bit):
    return [2 ** (bits - 1 - bit) + index * 2 ** (bits - bit) for index in range(2 ** bit)]


def centre_of(rows):
    """Centre of the finger grid, from the median row heights and row ends, in database units.

    Medians keep one displaced finger from moving the centre along with it."""
    heights = [statistics.median(finger.y for finger in row) for row in rows]
    left = statistics.median(row[0].x for row in rows)
    right = statistics.median(row[-1].x for row in rows)
    return (left + right) / 2, (heights[0] + heights[-1]) / 2


def offset_nm(members, centre):
    x = sum(finger.x for finger in members) / len(members)
    y = sum(finger.y for finger in members) / len(members)
    return (x - centre[0]) * DBU_NM, (y - centre[1]) * DBU_NM


def size_faults(devices, width_um, length_um):
    """Every finger whose W or L differs from the unit's by a grid step or more."""
    faults = []
    for device in devices:
        if abs(device.width_um - width_um) > kit.GRID_UM / 2 or abs(device.length_um - length_um) > kit.GRID_UM / 2:
            faults.append(f"finger at {device.x * DBU_NM / 1000:.3f}, {device.y * DBU_NM / 1000:.3f} um is "
                          f"{device.width_um:g}/{device.length_um:g} um, not the unit's {width_um:g}/{length_um:g} um")
    return faults


def off_centre(group):
    return max(abs(value) for value in group.offset_nm) >= GRID_NM


def centroid_fault(group):
    dx, dy = group.offset_nm
    return (f"{group.name} centroid is {dx:+.1f}, {dy:+.1f} nm off the array centre, "
            f"not within one grid step ({GRID_NM:g} nm)")


def count_fault(group):
    return f"{group.name} has {group.fingers} fingers, expected {group.expected_fingers}"


def worst_offset(groups):
    """The group whose centroid lies furthest from the centre on either axis."""
    return max(groups, key=lambda group: max(abs(value) for value in group.offset_nm))


def judge(fingers, bits, reference_units, prefix="D"):
    """Each bit's slots and centroid offset, and every fault found."""
    if not fingers:
        raise InterleaveError("no fingers were found")
    rows = rows_of(fingers)
    order = serpentine(rows)
    centre = centre_of(rows)

    members = {"ref": []}
    members.update({bit: [] for bit in range(bits)})
    slots = {bit: [] for bit in range(bits)}
    slot = 0
    for finger in order:
        kind = role(finger, bits, prefix)
        if kind == "dummy":
            continue
        members[kind].append(finger)
        if kind != "ref":
            slot += 1
            slots[kind].append(slot)

    if not any(members.values()):
        raise InterleaveError("only tied dummies were found, no mirror unit")
    faults = []
    if slot != 2 ** bits - 1:
        faults.append(f"{slot} bit fingers in the sequence, expected {2 ** bits - 1}")
    groups = []
    for bit in range(bits):
        if not members[bit]:
            faults.append(f"bit {bit} has no finger")
            continue
        groups.append(Group(f"{prefix}{bit}", len(members[bit]), 2 ** bit, slots[bit], expected_slots(bits, bit),
                            offset_nm(members[bit], centre)))
    if members["ref"]:
        groups.append(Group(REFERENCE, len(members["ref"]), reference_units, [], [],
                            offset_nm(members["ref"], centre)))
    else:
        faults.append("the reference has no finger")

    for group in groups:
        if group.fingers != group.expected_fingers:
            faults.append(count_fault(group))
        elif group.slots != group.expected_slots and len(group.slots) == 1:
            faults.append(f"{group.name} sits in slot {group.slots[0]}, expected {group.expected_slots[0]}")
        elif group.slots != group.expected_slots:
            faults.append(f"{group.name} sits in slots {group.slots}, expected {group.expected_slots} "
                          f"(pitch {','.join(map(str, group.gaps))} against {2 * group.expected_slots[0]})")
        if off_centre(group):
            faults.append(centroid_fault(group))
    return groups, faults


# ----------------------------------------------------------------------------
# Interleaved device arrays
# ----------------------------------------------------------------------------

def where(finger):
    return f"finger at {finger.x * DBU_NM / 1000:.3f}, {finger.y * DBU_NM / 1000:.3f} um"


def fits(finger, groups, rail, internal):
    """'dummy' for a finger tied to the rail, else each (group, internal net bindings) its nets allow.

    A named net of the group must be among the traced net's labels, and an internal
    one must stand on a traced net without a label."""
    traced = (finger.gate, finger.source, finger.drain)
    if all(rail in names(net) for net in traced):
        return "dummy"
    options = []
    for group in groups:
        for gate, source, drain in ((traced[0], traced[1], traced[2]), (traced[0], traced[2], traced[1])):
            bindings = set()
            for wanted, net in zip(group.nets, (gate, source, drain)):
                if wanted in internal and UNLABELLED.fullmatch(net):
                    bindings.add((wanted, net))
                elif wanted in internal or wanted not in names(net):
                    break
            else:
                option = (group.name, tuple(sorted(bindings)))
                if option not in options:
                    options.append(option)
    return options


def agreeing(options, mapping):
    return [group for group, bindings in options if all(mapping.get(name) == net for name, net in bindings)]


def collisions(mapping):
    """Internal names that share one traced net, by net."""
    shared = {}
    for name, net in mapping.items():
        if net is not None:
            shared.setdefault(net, []).append(name)
    return {net: names_of for net, names_of in shared.items() if len(names_of) > 1}


def score(mapping, options, counts):
    """Fingers left without a group, shared nets and wrong finger counts under one mapping, fewest first."""
    members = dict.fromkeys(counts, 0)
    unfit = 0
    for choices in options:
        if choices == "dummy":
            continue
        groups = agreeing(choices, mapping)
        if groups:
            members[groups[0]] += 1
        else:
            unfit += 1
    return unfit, len(collisions(mapping)), sum(members[group] != count for group, count in counts.items())


def internal_nets(options, counts, internal):
    """The traced net of each internal name, and a fault for each pair of names on one net.

    Every mapping of the names onto the unlabelled nets they could take is tried, and the
    one that leaves the fewest fingers without a group is kept."""
    candidates = {name: set() for name in internal}
    for choices in options:
        if choices != "dummy":
            for _, bindings in choices:
                for name, net in bindings:
                    candidates[name].add(net)
    choices_of = [sorted(candidates[name]) or [None] for name in internal]
    if math.prod(len(nets) for nets in choices_of) > MAX_MAPPINGS:
        raise InterleaveError(f"internal nets {', '.join(internal)} could take "
                              f"{' x '.join(str(len(nets)) for nets in choices_of)} traced nets, more mappings "
                              f"than the {MAX_MAPPINGS} the check tries")
    mappings = [dict(zip(internal, nets)) for nets in itertools.product(*choices_of)]
    mapping = min(mappings, key=lambda item: score(item, options, counts))
    faults = [f"internal nets {' and '.join(shared)} are both traced to {net}, so the mapping is not one to one"
              for net, shared in collisions(mapping).items()]
    return mapping, faults


def misfit(finger, choices, mapping):
    """Why a finger belongs to no group."""
    text = f"{where(finger)} has gate {finger.gate}, source {finger.source} and drain {finger.drain}"
    if not choices:
        return f"{text}, which is no group"
    fitting, held = [], set()
    for group, bindings in choices:
        moved = [(name, net) for name, net in bindings if mapping[name] != net]
        fitting.append(f"{group} with " + " and ".join(f"{name} on {net}" for name, net in moved))
        held.update(name for name, _ in moved)
    return (f"{text}, which fits {' or '.join(fitting)} by its labels, but the other fingers have "
            + " and ".join(f"{name} on {mapping[name]}" for name in sorted(held)))


def judge_kinds(kinds, internal=()):
    """Each interleaved group's finger count and centroid offset, and every fault found.

    kinds holds (fingers, groups, rail) for each device kind, each judged on its own centre.
    Internal nets are mapped across every kind at once, because a net may reach both."""
    for fingers, _, _ in kinds:
        if not fingers:
            raise InterleaveError("no fingers were found")
    options = [[fits(finger, groups, rail, internal) for finger in fingers] for fingers, groups, rail in kinds]
    counts = {group.name: group.fingers for _, groups, _ in kinds for group in groups}
    mapping, faults = internal_nets([item for kind in options for item in kind], counts, internal)

    found_by_kind = []
    for (fingers, groups, _), choices_of in zip(kinds, options):
        centre = centre_of(rows_of(fingers))
        members = {group.name: [] for group in groups}
        for finger, choices in zip(fingers, choices_of):
            if choices == "dummy":
                continue
            matched = agreeing(choices, mapping)
            if matched:
                members[matched[0]].append(finger)
            else:
                faults.append(misfit(finger, choices, mapping))

        found = []
        for group in groups:
            if not members[group.name]:
                faults.append(f"{group.name} has no finger")
                continue
            found.append(Group(group.name, len(members[group.name]), group.fingers, [], [],
                               offset_nm(members[group.name], centre)))
        for group in found:
            if group.fingers != group.expected_fingers:
                faults.append(count_fault(group))
            if off_centre(group):
                faults.append(centroid_fault(group))
        found_by_kind.append(found)
    return found_by_kind, faults


def judge_groups(fingers, groups, rail, internal=()):
    """One device kind's groups, as judge_kinds."""
    found_by_kind, faults = judge_kinds([(fingers, groups, rail)], internal)
    return found_by_kind[0], faults


def check_groups(path, params):
    """The report of one interleaved device array's GDS, each device kind on its own centre."""
    try:
        traced = trace(path)
    except LayoutError as error:
        raise InterleaveError(str(error)) from error
    kinds = []
    for device in params.devices:
        groups = [group for group in params.groups if group.device == device]
        fingers = [Finger(item.x, item.y, item.gate, item.source, item.drain) for item in traced.devices
                   if item.kind == device]
        kinds.append((fingers, groups, RAILS[device]))
    found_by_kind, faults = judge_kinds(kinds, params.internal)

    every, lines = [], []
    for device, found in zip(params.devices, found_by_kind):
        every += found
        lines += [f"  {group.name:<6} {device}  {group.fingers:>3} fingers  centroid offset x, y "
                  f"{group.offset_nm[0]:+.1f}, {group.offset_nm[1]:+.1f} nm" for group in found]
    worst = f"worst centroid {worst_offset(every).name} at " \
            f"{max(abs(value) for value in worst_offset(every).offset_nm):.1f} nm" if every else "no group found"
    report = f"interleave {params.name}: {plural(len(every), 'interleaved group')}, {worst}\n" + "\n".join(lines)
    if faults:
        raise InterleaveError(report + "\n" + "\n".join(f"  fault: {fault}" for fault in faults))
    return report


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(groups):
    lines = ["  group  fingers  first slot  pitch  expected  centroid offset x, y (nm)"]
    for group in groups:
        first = str(group.slots[0]) if group.slots else "-"
        pitch = ",".join(map(str, group.gaps)) if group.gaps else "-"
        expected = str(2 * group.expected_slots[0]) if len(group.expected_slots) > 1 else "-"
        dx, dy = group.offset_nm
        lines.append(f"  {group.name:<5}  {group.fingers:>7}  {first:>10}  {pitch:>5}  {expected:>8}  "
                     f"{dx:+7.1f} {dy:+7.1f}")
    return "\n".join(lines)


def check_layout(path, params):
    """The report of one mirror array's GDS; raises InterleaveError on a fault or when it cannot run."""
    try:
        traced = trace(path)
    except LayoutError as error:
        raise InterleaveError(str(error)) from error
    units = [device for device in traced.devices if device.kind == "nmos"]
    fingers = [Finger(device.x, device.y, device.gate, device.source, device.drain) for device in units]
    groups, faults = judge(fingers, params.bits, params.reference_units, params.drain_prefix)
    faults += size_faults(units, params.unit_width_um, params.unit_length_um)
    worst = worst_offset(groups)
    rows = plural(len(rows_of(fingers)), "row")
    report = (f"interleave {params.name}: {params.bits} bits in {rows}, "
              f"worst centroid {worst.name} at {max(abs(value) for value in worst.offset_nm):.1f} nm\n"
              f"{table(groups)}")
    if faults:
        raise InterleaveError(report + "\n" + "\n".join(f"  fault: {fault}" for fault in faults))
    return report


def check_cell(cell, build="build", params_folder="params"):
    params = cells.load(os.path.join(params_folder, f"{cell}.py"))
    path = os.path.join(build, cell, f"{cell}.gds")
    if isinstance(params, DeviceArray) and params.placement == "interleaved":
        return check_groups(path, params)
    if not isinstance(params, MirrorArray):
        return f"interleave {cell}: no binary array or interleaved group ({type(params).__name__}), nothing to judge"
    return check_layout(path, params)


def main(argv=None):
    options = arguments("Check bit pitch and centroids of mirror arrays in the GDS.", argv, params=True)
    return report_cells("interleave", options.cells, lambda cell: check_cell(cell, options.build, options.params),
                        (InterleaveError, cells.ParameterError))


if __name__ == "__main__":
    sys.exit(main())
