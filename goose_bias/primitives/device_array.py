# ============================================================================
# device_array.py: sg13_lv fingers in named groups with own nets
# ============================================================================

import re
from dataclasses import dataclass

from goose_bias import kit, views
from goose_bias.checks.classes import DIGITAL_PORT
from goose_bias.primitives.guard_ring import (RING_WIDTH_UM, WELL_ENCLOSURE_UM, WELL_TO_RING_UM,
                                              guarded_device, ptap_ring, ring_lines, tap_figures)

DEVICES    = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAILS      = {"nmos": "VSS", "pmos": "VDD"}
BULKS      = {"nmos": "sub", "pmos": "well"}
TAPS       = {"nmos": "ptap1", "pmos": "ntap1"}
ROLES      = ("analog", "switch")
PLACEMENTS = ("grouped", "interleaved")

# The largest group a block needs is 64 fingers. The bound keeps a mistyped
# count from drawing for minutes before anything fails.
MAX_FINGERS = 256

# Port names as the netlisters and LEF take them
PORT_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,31}")

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------

ACTIVE_EXTRA    = 0.68
SOURCE_CENTRE   = 0.15
DRAIN_CENTRE    = 0.53
FINGER_GAP      = 0.4
STUB_HALF       = 0.15
GATE_HEAD       = 0.48
RAIL            = 0.88
RAIL_METAL      = (0.14, 0.74)
RAIL_OVERHANG   = 0.3
RAIL_TO_TRACK   = 0.5
TRACK_WIDTH     = 0.3
TRACK_PITCH     = 0.6
TRACK_TO_DEVICE = 0.6
HEAD_TO_TRACK   = 0.5
TRACK_TO_RAIL   = 0.5
WELL_GAP        = 1.0
BUS_OFFSET      = 1.0
BUS_WIDTH       = 0.3
BUS_PITCH       = 0.7
RING_CLEARANCE  = 0.8
VIA_PAD         = 0.4
DUMMY_OVERLAP   = 0.1
PSD_OVER_ACTIV  = (0.18, 0.3)
DIODE_SIDE      = 0.78
DIODE_METAL     = 0.09
DIODE_CLEARANCE = 1.0
DIODE_PITCH     = 1.2


@dataclass(frozen=True)
class Group:
    name: str
    fingers: int
    width_um: float
    length_um: float
    gate: str
    source: str
    drain: str
    device: str = "nmos"
    role: str = "analog"

    @property
    def nets(self):
        return (self.gate, self.source, self.drain)


@dataclass(frozen=True)
class DeviceArray:
    name: str
    groups: tuple
    rows: int = 1
    placement: str = "grouped"
    internal: tuple = ()
    diodes: tuple = ()
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.groups, tuple) or not self.groups:
            raise ValueError("groups: give a tuple of at least one Group")
        seen = set()
        for group in self.groups:
            check_group(group)
            if group.name in seen:
                raise ValueError(f"groups: the name {group.name!r} is used twice, and each group needs its own")
            seen.add(group.name)
        check_one_role(self.groups)
        check_parallel(self.groups)
        if self.placement not in PLACEMENTS:
            raise ValueError(f"placement: {self.placement!r} is not one of {', '.join(PLACEMENTS)}")
        if not isinstance(self.rows, int) or self.rows < 1 or self.rows % 2 == 0:
            raise ValueError(f"rows: {self.rows!r} must be odd, so that an interleaved array stays "
                             f"point-symmetric about its centre")
        for device in self.devices:
            count = sum(group.fingers for group in self.groups if group.device == device)
            if self.rows > count:
                raise ValueError(f"rows: {self.rows} rows exceed the {count} {device} fingers")
            if self.placement == "interleaved":
                check_interleave(device, [group for group in self.groups if group.device == device])
        check_internal(self)
        check_diodes(self)

    @property
    def devices(self):
        return [device for device in DEVICES if any(group.device == device for group in self.groups)]

    @property
    def nets(self):
        """Every net of the groups in order of first use, the rails left out."""
        nets = []
        for group in self.groups:
            for net in group.nets:
                if net not in nets and net not in RAILS.values():
                    nets.append(net)
        return nets

    @property
    def ports(self):
        rails = ["VDD"] if "pmos" in self.devices or any("VDD" in group.nets for group in self.groups) else []
        return [net for net in self.nets if net not in self.internal] + rails + ["VSS"]

    @property
    def buses(self):
        """Nets with a vertical bus: VSS first, VDD next, then the rest."""
        return [rail for rail in ("VSS", "VDD") if rail in self.ports] + self.nets


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def check_group(group):
    if not isinstance(group, Group):
        raise ValueError(f"groups: {group!r} is no Group")
    if not PORT_NAME.fullmatch(str(group.name)):
        raise ValueError(f"groups: name {group.name!r} must be a letter followed by at most 31 letters, "
                         f"digits or underscores")
    field = f"groups.{group.name}"
    if not isinstance(group.fingers, int) or not 1 <= group.fingers <= MAX_FINGERS:
        raise ValueError(f"{field}.fingers: {group.fingers!r} must be a whole number from 1 to {MAX_FINGERS}")
    if group.device not in DEVICES:
        raise ValueError(f"{field}.device: {group.device!r} is not one of {', '.join(DEVICES)}")
    if group.role not in ROLES:
        raise ValueError(f"{field}.role: {group.role!r} is not one of {', '.join(ROLES)}")
    kit.check_mos(field, group.width_um, group.length_um, separator=".")
    for terminal, net in zip(("gate", "source", "drain"), group.nets):
        if not isinstance(net, str) or not PORT_NAME.fullmatch(net):
            raise ValueError(f"{field}.{terminal}: {net!r} is no legal port name (a letter followed by at "
                             f"most 31 letters, digits or underscores)")
    if group.source == group.drain:
        raise ValueError(f"{field}.drain: {group.drain!r} is also the source, which shorts the device")
    if DIGITAL_PORT.fullmatch(group.gate) and group.role != "switch":
        raise ValueError(f"{field}.role: the gate {group.gate!r} is a digital port, so the group is a switch")


def check_one_role(groups):
    roles = {group.role: group.name for group in groups}
    if len(roles) > 1:
        raise ValueError(f"groups: analog group {roles['analog']!r} and switch group {roles['switch']!r} "
                         f"in one array, which must be analog or switch alone")


def check_parallel(groups):
    seen = {}
    for group in groups:
        key = (group.device, group.gate, frozenset((group.source, group.drain)))
        if key in seen:
            raise ValueError(f"groups: {seen[key]!r} and {group.name!r} join the same gate, source and drain "
                             f"({group.gate}, {group.source}, {group.drain}), so they are one device that no "
                             f"netlist or layout check can split, and must be one group")
        seen[key] = group.name


def check_interleave(device, groups):
    sizes = {(group.width_um, group.length_um) for group in groups}
    if len(sizes) > 1:
        raise ValueError(f"placement: interleaved {device} groups must share one W and L, not {sorted(sizes)}")
    odd = [group.name for group in groups if group.fingers % 2]
    if len(odd) > 1:
        raise ValueError(f"placement: interleaved {device} groups {', '.join(odd)} have odd finger counts, "
                         f"and only one can take the centre")


def check_internal(params):
    if not isinstance(params.internal, tuple):
        raise ValueError("internal: give a tuple of net names")
    for net in params.internal:
        if net not in params.nets:
            raise ValueError(f"internal: {net!r} is no net of the groups (rails always leave the array)")
        uses = sum(group.nets.count(net) for group in params.groups)
        if uses < 2:
            raise ValueError(f"internal: {net!r} reaches only one terminal, so it must leave the array")
        if not any(net in (group.source, group.drain) for group in params.groups):
            raise ValueError(f"internal: {net!r} reaches gates alone, which would float inside the array, "
                             f"so it must leave the array")


def check_diodes(params):
    if not isinstance(params.diodes, tuple):
        raise ValueError("diodes: give a tuple of net names")
    for net in params.diodes:
        if net not in params.ports or net in RAILS.values():
            raise ValueError(f"diodes: {net!r} is no signal port of the array, so no antenna diode can sit on it")
    if len(set(params.diodes)) != len(params.diodes):
        raise ValueError("diodes: a net is named twice")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    group: object
    width_um: float
    length_um: float

    @property
    def pitch(self):
        return self.length_um + ACTIVE_EXTRA + FINGER_GAP


def interleave(groups):
    """A palindrome of the groups' fingers, evenly mixed; an odd group takes the centre."""
    halves = [group.fingers // 2 for group in groups]
    total = sum(halves)
    placed = [0] * len(groups)
    half = []
    for position in range(total):
        deficits = [(position + 1) * count / total - done for count, done in zip(halves, placed)]
        index = max(range(len(groups)), key=lambda item: (deficits[item], -item))
        placed[index] += 1
        half.append(groups[index])
    centre = [group for group in groups if group.fingers % 2]
    return half + centre + half[::-1]


def rows_of(params, device):
    """The fingers of one device kind, row by row in serpentine order, with the dummies."""
    groups = [group for group in params.groups if group.device == device]
    if params.placement == "interleaved":
        sequence = interleave(groups)
    else:
        sequence = [group for group in groups for _ in range(group.fingers)]
    columns = -(-len(sequence) // params.rows)
    padding = 0
    if params.placement == "interleaved":
        padding = params.rows * columns - len(sequence)
        if padding % 2:
            columns += 1
            padding += params.rows
    sequence = [None] * (padding // 2) + sequence + [None] * (padding // 2)
    counts = [min(columns, max(0, len(sequence) - row * columns)) for row in range(params.rows)]
    if not counts[-1]:
        # Full rows of ceil(fingers / rows) would leave the last row empty, so the
        # fingers are spread evenly instead, the longer rows first
        counts = [len(sequence) // params.rows + (row < len(sequence) % params.rows) for row in range(params.rows)]

    rows = []
    for row, count in enumerate(counts):
        start = sum(counts[:row])
        members = sequence[start:start + count]
        if row % 2:
            members = members[::-1]
        fingers = []
        for group in members:
            # interleaved groups share one size, which the padding dummies take
            model = group or groups[0]
            fingers.append(Finger(group, model.width_um, model.length_um))
        first, last = fingers[0], fingers[-1]
        rows.append([Finger(None, first.width_um, first.length_um)] + fingers
                    + [Finger(None, last.width_um, last.length_um)])
    return rows


def dummy_rails(params):
    """Row-end dummies and padding of each rail, each with every terminal on that rail."""
    return {RAILS[device]: sum(finger.group is None for row in rows_of(params, device) for finger in row)
            for device in params.devices}


def dummy_count(params):
    return sum(dummy_rails(params).values())


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def schematic(params):
    """Subcircuit from the parameter set alone: each group one device, tied dummies left out."""
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for group in params.groups:
        bulk = RAILS[group.device]
        lines.append(f"X{group.name} {group.drain} {group.gate} {group.source} {bulk} {DEVICES[group.device]} "
                     f"w={group.width_um:g}u l={group.length_um:g}u ng=1 m={group.fingers}")
    lines += [f"XANT_{net} VSS {net} dantenna w={DIODE_SIDE:g}u l={DIODE_SIDE:g}u" for net in params.diodes]
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def cdl(params):
    """The kit deck's view: every dummy kept, bulks on the substrate or well, each tap a device."""
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    for group in params.groups:
        lines.append(views.mos_line(f"M{group.name}", group.drain, group.gate, group.source,
                                    BULKS[group.device], DEVICES[group.device], group.width_um,
                                    group.length_um, group.fingers))

    dummies = {}
    for device in params.devices:
        for row in rows_of(params, device):
            for finger in row:
                if finger.group is None:
                    key = (device, finger.width_um, finger.length_um)
                    dummies[key] = dummies.get(key, 0) + 1
    for index, ((device, width, length), count) in enumerate(sorted(dummies.items())):
        rail = RAILS[device]
        lines.append(views.mos_line(f"MDUMMY{index}", rail, rail, rail, BULKS[device], DEVICES[device],
                                    width, length, count))

    area, perimeter = DIODE_SIDE ** 2, 4 * DIODE_SIDE
    lines += [f"DANT_{net} sub {net} dantenna A={area:.4f}p P={perimeter:.2f}u" for net in params.diodes]

    frame = Frame(params)
    lines += ring_lines(*frame.ring_size)
    for index, row in enumerate(frame.rows):
        lines.append(views.tap_line(f"RRAIL{index}", RAILS[row.device], BULKS[row.device], TAPS[row.device],
                                    *tap_figures(row.rail_right - row.rail_left, RAIL)))
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Layout frame
# ----------------------------------------------------------------------------

def _channel(count):
    return count * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH) if count else 0.0


class Row:
    """One row: its rail, the source and drain tracks below the fingers, the gate tracks above."""

    def __init__(self, device, fingers, diffusion_nets, gate_nets, base, x_origin):
        self.device = device
        self.fingers = fingers
        self.diffusion_nets = diffusion_nets
        self.gate_nets = gate_nets
        self.base = base
        self.x = []
        x = x_origin
        for finger in fingers:
            self.x.append(x)
            x += finger.pitch
        self.end = self.x[-1] + fingers[-1].length_um + ACTIVE_EXTRA
        self.rail_left = x_origin - RAIL_OVERHANG
        self.rail_right = self.end + RAIL_OVERHANG
        self.device_y = base + RAIL + RAIL_TO_TRACK + _channel(len(diffusion_nets)) + TRACK_TO_DEVICE
        self.device_top = self.device_y + max(finger.width_um for finger in fingers)
        self.top = (self.device_top + GATE_HEAD + HEAD_TO_TRACK + _channel(len(gate_nets)) + TRACK_TO_RAIL)

    @property
    def rail(self):
        return RAILS[self.device]

    def diffusion_track(self, net):
        return self.base + RAIL + RAIL_TO_TRACK + TRACK_WIDTH / 2 + self.diffusion_nets.index(net) * TRACK_PITCH

    def gate_track(self, net):
        return (self.device_top + GATE_HEAD + HEAD_TO_TRACK + TRACK_WIDTH / 2
                + self.gate_nets.index(net) * TRACK_PITCH)


def _diode_rows(centres):
    """A row for each diode, the lowest that keeps it a pitch from every diode already placed there."""
    rows, placed = [], []
    for centre in centres:
        row = 0
        while any(other_row == row and abs(other - centre) < DIODE_PITCH - 1e-6 for other, other_row in placed):
            row += 1
        placed.append((centre, row))
        rows.append(row)
    return rows


def _row_nets(params, device, fingers):
    """Source and drain nets, and gate nets, of the group fingers; rails reach the rail directly."""
    groups = [finger.group for finger in fingers if finger.group]
    if params.placement == "interleaved":
        groups = [group for group in params.groups if group.device == device]
    diffusion, gates = [], []
    for group in groups:
        for net in (group.source, group.drain):
            if net != RAILS[device] and net not in diffusion:
                diffusion.append(net)
        if group.gate not in gates:
            gates.append(group.gate)
    return diffusion, gates


class Frame:
    """Rows, well, busses and ring of one array, with the ring's lower left corner at the origin."""

    def __init__(self, params):
        self.params = params
        margin = RING_WIDTH_UM + RING_CLEARANCE
        has_well = "pmos" in params.devices
        well_margin = WELL_TO_RING_UM + WELL_ENCLOSURE_UM if has_well else 0.0
        self.x_origin = RING_WIDTH_UM + RAIL_OVERHANG + max(RING_CLEARANCE, well_margin)
        self.rows = []
        self.well = None
        base = margin
        for device in params.devices:
            if device == "pmos":
                base = max(base + (WELL_GAP if self.rows else 0.0), RING_WIDTH_UM + well_margin)
                well_bottom = base - WELL_ENCLOSURE_UM
            for fingers in rows_of(params, device):
                diffusion, gates = _row_nets(params, device, fingers)
                row = Row(device, fingers, diffusion, gates, base, self.x_origin)
                self.rows.append(row)
                base = row.top
            if device == "pmos":
                pmos_rows = [row for row in self.rows if row.device == "pmos"]
                self.well = (self.x_origin - RAIL_OVERHANG - WELL_ENCLOSURE_UM, well_bottom,
                             max(row.rail_right for row in pmos_rows) + WELL_ENCLOSURE_UM,
                             base + WELL_ENCLOSURE_UM)
        self.content_top = max(base, self.well[3] if self.well else base)
        self.row_end = max(row.rail_right for row in self.rows)
        if self.well:
            self.row_end = max(self.row_end, self.well[2])

        # antenna diodes in a row above everything, staggered where buses sit close
        self.diode_rows = []
        if params.diodes:
            self.diode_y = self.content_top + DIODE_CLEARANCE
            self.diode_rows = _diode_rows([self.bus_x(net) for net in params.diodes])
            self.content_top = self.diode_y + max(self.diode_rows) * DIODE_PITCH + DIODE_SIDE

    def bus_x(self, net):
        return self.row_end + BUS_OFFSET + BUS_WIDTH / 2 + self.params.buses.index(net) * BUS_PITCH

    @property
    def right(self):
        return self.bus_x(self.params.buses[-1]) + BUS_WIDTH / 2

    @property
    def ring_size(self):
        clearance = WELL_TO_RING_UM if self.well and self.well[3] >= self.content_top else RING_CLEARANCE
        return (kit.snap(self.right + RING_CLEARANCE + RING_WIDTH_UM),
                kit.snap(self.content_top + clearance + RING_WIDTH_UM))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _draw_finger(canvas, row, finger, x):
    """One finger, its gate contacted above; a dummy has every terminal on the row's rail."""
    source, drain, gate = guarded_device(canvas, row.device, finger.width_um, finger.length_um, x,
                                         row.device_y)
    rail_metal = row.base + RAIL_METAL[1] - STUB_HALF
    stripes = {"source": (x + SOURCE_CENTRE, source), "drain": (x + finger.length_um + DRAIN_CENTRE, drain)}
    group = finger.group

    if group is None:
        for centre, stripe in stripes.values():
            canvas.rect("Metal1", centre - STUB_HALF, rail_metal, centre + STUB_HALF, stripe.bottom * kit.DBU_UM)
        # one plate over the stripe tops and the gate pad
        top = row.device_y + finger.width_um
        canvas.rect("Metal1", source.left * kit.DBU_UM, top - DUMMY_OVERLAP, drain.right * kit.DBU_UM,
                    gate.top * kit.DBU_UM)
        return

    for terminal, (centre, stripe) in stripes.items():
        net = getattr(group, terminal)
        bottom = stripe.bottom * kit.DBU_UM
        if net == row.rail:
            canvas.rect("Metal1", centre - STUB_HALF, rail_metal, centre + STUB_HALF, bottom)
            continue
        track = row.diffusion_track(net)
        canvas.rect("Metal1", centre - STUB_HALF, track - STUB_HALF, centre + STUB_HALF, bottom)
        canvas.via("Via1", centre, track)

    centre = kit.snap((gate.left + gate.right) / 2 * kit.DBU_UM)
    track = row.gate_track(group.gate)
    canvas.rect("Metal1", centre - STUB_HALF, gate.bottom * kit.DBU_UM, centre + STUB_HALF, track + STUB_HALF)
    canvas.via("Via1", centre, track)


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    frame = Frame(params)

    # fingers, rails and tracks
    for row in frame.rows:
        for finger, x in zip(row.fingers, row.x):
            _draw_finger(canvas, row, finger, x)
            canvas.devices.append({"group": finger.group.name if finger.group else None, "kind": row.device,
                                   "x_um": x + (finger.length_um + ACTIVE_EXTRA) / 2,
                                   "y_um": row.device_y + finger.width_um / 2})

        # The pmos PCell's own pSD leaves notches between fingers, so one band covers the row
        if row.device == "pmos":
            canvas.rect("pSD", row.x[0] - PSD_OVER_ACTIV[0], row.device_y - PSD_OVER_ACTIV[1],
                        row.end + PSD_OVER_ACTIV[0], row.device_top + PSD_OVER_ACTIV[1])

        tap = kit.pcell(layout, TAPS[row.device], w=f"{row.rail_right - row.rail_left:.3f}u", l=f"{RAIL:.3f}u")
        canvas.place(tap, row.rail_left, row.base)
        bus = frame.bus_x(row.rail)
        canvas.rect("Metal1", row.rail_left + RAIL_METAL[0], row.base + RAIL_METAL[0], bus + BUS_WIDTH / 2,
                    row.base + RAIL_METAL[1])
        canvas.via_stack(bus, row.base + RAIL / 2, 1, 3, pad=VIA_PAD)

        for net, y in [(net, row.diffusion_track(net)) for net in row.diffusion_nets] + \
                      [(net, row.gate_track(net)) for net in row.gate_nets]:
            bus = frame.bus_x(net)
            canvas.rect("Metal2", row.x[0], y - TRACK_WIDTH / 2, bus + BUS_WIDTH / 2, y + TRACK_WIDTH / 2)
            canvas.via("Via2", bus, y)

    if frame.well:
        canvas.rect("NWell", *frame.well)

    # antenna diodes, each on its net's bus
    diode = kit.pcell(canvas.layout, "dantenna", w=f"{DIODE_SIDE}u", l=f"{DIODE_SIDE}u") if params.diodes else None
    for net, row in zip(params.diodes, frame.diode_rows):
        x, y = frame.bus_x(net), frame.diode_y + row * DIODE_PITCH
        canvas.place(diode, x - DIODE_SIDE / 2, y)
        canvas.rect("Metal1", x - DIODE_SIDE / 2 + DIODE_METAL, y + DIODE_METAL, x + DIODE_SIDE / 2 - DIODE_METAL,
                    y + DIODE_SIDE - DIODE_METAL)
        canvas.via_stack(x, y + DIODE_SIDE / 2, 1, 3, pad=VIA_PAD)

    # ring and busses
    ring_width, ring_height = frame.ring_size
    ptap_ring(canvas, 0.0, 0.0, ring_width, ring_height)
    canvas.via_stack(frame.bus_x("VSS"), RING_WIDTH_UM / 2, 1, 3, pad=VIA_PAD)

    bottom = frame.rows[0].base
    top = frame.rows[-1].top - TRACK_TO_RAIL
    for net in params.buses:
        x = frame.bus_x(net)
        low = (RING_WIDTH_UM - VIA_PAD) / 2 if net == "VSS" else bottom
        high = top
        if net in params.diodes:
            high = frame.diode_y + frame.diode_rows[params.diodes.index(net)] * DIODE_PITCH + DIODE_SIDE / 2 + VIA_PAD / 2
        box = canvas.rect("Metal3", x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, high)
        if net not in params.internal:
            canvas.port(net, "Metal3", box, direction(params, net))
    return canvas


def direction(params, net):
    """Supply for the rails, input for a net that reaches gates alone, output for drains alone."""
    if net == "VSS" or (net == "VDD" and "pmos" in params.devices):
        return "supply"
    uses = {terminal for group in params.groups for terminal, name in zip(("gate", "source", "drain"), group.nets)
            if name == net}
    return {frozenset({"gate"}): "input", frozenset({"drain"}): "output"}.get(frozenset(uses), "inout")
