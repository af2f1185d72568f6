# ============================================================================
# routing.py: Metal4 straps and Metal5 trunks between block parts
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit

WIRE_WIDTH    = 0.3
STRAP_PITCH   = 0.6
TRUNK_PITCH   = 0.7
VIA_REACH     = 0.15
PORT_LENGTH   = 1.0
MIN_STRAP     = 0.6


@dataclass(frozen=True)
class Bus:
    """A vertical Metal3 bus, or one point of it when low equals high, that a strap may leave anywhere."""
    net: str
    x: float
    low: float
    high: float


@dataclass(frozen=True)
class Track:
    """A horizontal Metal3 track that the net's trunk meets from above at its own x."""
    net: str
    y: float
    left: float
    right: float


def strip_labels(canvas):
    """Drop a part's own labels and pin shapes; the block labels its ports in the top cell."""
    for metal in kit.METALS:
        for purpose in (kit.PIN_PURPOSE, kit.LABEL_PURPOSE):
            canvas.cell.shapes(canvas.layer(metal, purpose)).clear()


def trunk_slots(spans, desired, base, pinned, ranges=None):
    """An x for every net's trunk, nearest its buses, apart from every trunk whose span it shares;
    pinned nets keep the x given, and a net with a range keeps inside it."""
    ranges = ranges or {}
    taken = [(net, x) for net, x in pinned.items()]
    slots = {net: kit.snap(x) for net, x in pinned.items()}
    for net in sorted(set(spans) - set(pinned), key=lambda name: (-(spans[name][1] - spans[name][0]), name)):
        low, high = spans[net]
        left, right = ranges.get(net, (-float("inf"), float("inf")))
        start = round((min(max(desired[net], left), right) - base) / TRUNK_PITCH)
        for step in range(4096):
            index = start + (step + 1) // 2 * (1 if step % 2 else -1)
            x = base + index * TRUNK_PITCH
            if not left <= x <= right:
                continue
            clash = [other for other, other_x in taken
                     if abs(other_x - x) < TRUNK_PITCH - 1e-6 and not (high < spans[other][0] or low > spans[other][1])]
            if not clash:
                taken.append((net, x))
                slots[net] = kit.snap(x)
                break
        else:
            raise RuntimeError(f"no trunk slot found for {net}")
    return slots


def strap_track(straps, left, right, low, high, net):
    """The lowest height on a bus whose strap keeps a track apart from every strap it overlaps."""
    y = kit.snap(low)
    while y <= high:
        if all(abs(y - other_y) >= STRAP_PITCH - 1e-6 or right + kit.METAL_SPACE <= other_left
               or left - kit.METAL_SPACE >= other_right for _, other_left, other_right, other_y in straps):
            return y
        y = kit.snap(y + STRAP_PITCH / 2)
    raise RuntimeError(f"no strap track is left on a {net} bus between {low:.3f} and {high:.3f} um")


def _reach(x, trunk):
    left, right = min(x, trunk) - VIA_REACH, max(x, trunk) + VIA_REACH
    if right - left < MIN_STRAP:
        middle = (left + right) / 2
        left, right = kit.snap(middle - MIN_STRAP / 2), kit.snap(middle + MIN_STRAP / 2)
    return left, right


def route(canvas, buses, ports, top, directions, tracks=(), ends=(), pinned=None, ranges=None):
    """Straps from every bus and track to its net's trunk, and the trunks; ports rise to the top edge.

    ends are (net, y) points that a trunk must reach, for wiring the block draws itself, and
    ranges hold a net's trunk between two x.
    Returns the x of every trunk."""
    tracks, ends = list(tracks), list(ends)
    nets = sorted({bus.net for bus in buses} | {track.net for track in tracks} | {net for net, _ in ends})

    # trunk of every net, ports reaching the top edge
    spans, desired = {}, {}
    ranges = dict(ranges or {})
    for net in nets:
        mine = [bus for bus in buses if bus.net == net]
        lows = [bus.low for bus in mine] + [track.y for track in tracks if track.net == net] \
            + [y for name, y in ends if name == net]
        highs = [bus.high for bus in mine] + [track.y for track in tracks if track.net == net] \
            + [y for name, y in ends if name == net]
        spans[net] = (min(lows), top if net in ports else max(highs))
        rows = [track for track in tracks if track.net == net]
        if rows:
            low, high = ranges.get(net, (-float("inf"), float("inf")))
            ranges[net] = (max([low] + [track.left for track in rows]), min([high] + [track.right for track in rows]))
        xs = [bus.x for bus in mine] or [sum(ranges[net]) / 2]
        desired[net] = sum(xs) / len(xs)

    # A port with one bus rises straight from it, so that the code inputs keep their buses' pitch
    fixed = dict(pinned or {})
    for net in ports:
        if net not in fixed and net not in ranges and sum(bus.net == net for bus in buses) == 1:
            fixed[net] = desired[net]
    trunks = trunk_slots(spans, desired, kit.snap(min(desired.values())), fixed, ranges)

    # tracks first, since their straps cannot move
    straps = []
    for track in tracks:
        x = trunks[track.net]
        left, right = _reach(x, x)
        y = strap_track(straps, left, right, track.y, track.y, track.net)
        straps.append((track.net, left, right, y))
        canvas.rect("Metal4", left, y - WIRE_WIDTH / 2, right, y + WIRE_WIDTH / 2)
        canvas.via("Via3", x, y)
        canvas.via("Via4", x, y)

    # straps from each bus to its trunk, points first since they cannot move; a bus that a strap
    # of its own net already crosses takes a via onto it
    for bus in sorted(buses, key=lambda bus: (bus.high > bus.low, bus.low, bus.x)):
        crossing = [y for net, left, right, y in straps if net == bus.net and bus.low <= y <= bus.high
                    and left + VIA_REACH <= bus.x <= right - VIA_REACH]
        if crossing:
            canvas.via("Via3", bus.x, crossing[0])
            continue
        left, right = _reach(bus.x, trunks[bus.net])
        y = strap_track(straps, left, right, bus.low, bus.high, bus.net)
        straps.append((bus.net, left, right, y))
        canvas.rect("Metal4", left, y - WIRE_WIDTH / 2, right, y + WIRE_WIDTH / 2)
        canvas.via("Via3", bus.x, y)
        canvas.via("Via4", trunks[bus.net], y)

    # trunks
    for net in nets:
        heights = [y for name, _, _, y in straps if name == net] + [y for name, y in ends if name == net]
        high = top if net in ports else max(heights) + VIA_REACH
        canvas.rect("Metal5", trunks[net] - WIRE_WIDTH / 2, min(heights) - VIA_REACH,
                    trunks[net] + WIRE_WIDTH / 2, high)

    # ports at the top edge
    for net in ports:
        x = trunks[net]
        pin = canvas.rect("Metal5", x - WIRE_WIDTH / 2, top - PORT_LENGTH, x + WIRE_WIDTH / 2, top)
        canvas.port(net, "Metal5", pin, directions.get(net, "input"))
    return trunks
