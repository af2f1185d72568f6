# ============================================================================
# npn_array.py: npn13G2 row in named groups with own straps
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit, views
from goose_bias.primitives.device_array import PORT_NAME
from goose_bias.primitives.guard_ring import RING_WIDTH_UM, ptap_ring, ring_bars, tap_figures

DEVICE          = "npn13G2"
RAIL            = "VSS"
EMITTER_COUNT   = (1, 10)
EMITTER_LENGTH  = 0.9
EMITTER_WIDTH   = 0.07
STRAP_METALS    = ("Metal3", "Metal4", "Metal5")

# The largest group a block needs is 8 devices. The bound keeps a mistyped
# count from drawing for minutes before anything fails.
MAX_DEVICES = 64

# ----------------------------------------------------------------------------
# Geometry of the PCell (um, from its origin at the first emitter's centre)
# ----------------------------------------------------------------------------

EMITTER_PITCH   = 1.85
RING_HOLE       = (-2.65, -2.63, 2.65, 3.08)
IMPLANT_HOLE    = (-2.45, -2.43, 2.45, 2.88)
BASE_BAR        = (-1.26, -1.02)
EMITTER_STRIPE  = (-0.785, 0.77)
STRIPE_OVERHANG = 0.925

# The PCell draws a taller collector bar from Nx = 2 on
COLLECTOR_BAR   = {1: (1.01, 1.25), 2: (1.02, 1.46)}

# ----------------------------------------------------------------------------
# Geometry of the array (um)
# ----------------------------------------------------------------------------

RING_GAP        = 0.3
IMPLANT_MARGIN  = 0.2

# The base pad sits 0.235 um from the emitter stripe, so it must stay shorter
# than the 1 um parallel run from which the wide-metal space Mn.e asks 0.24 um.
PAD_WIDTH       = 0.7
PAD_VIA_SPAN    = 0.6
STUB_WIDTH      = 0.3
TRACK_WIDTH     = 0.3
TRACK_PITCH     = 0.6
RING_TO_TRACK   = 0.5
RISER_OFFSET    = 0.8
RISER_PITCH     = 0.7
VIA_PAD         = 0.4
VIA_INSET       = 0.05


@dataclass(frozen=True)
class Group:
    name: str
    devices: int
    collector: str
    base: str


@dataclass(frozen=True)
class NpnArray:
    name: str
    groups: tuple
    emitter_count: int = 1
    emitter_length_um: float = EMITTER_LENGTH
    emitter: str = RAIL
    strap_metal: str = "Metal3"
    centre: object = None
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        low, high = EMITTER_COUNT
        if not isinstance(self.emitter_count, int) or not low <= self.emitter_count <= high:
            raise ValueError(f"emitter_count: {self.emitter_count!r} must be a whole number from {low} to {high}, "
                             f"the PCell's Nx")
        if self.emitter_length_um != EMITTER_LENGTH:
            raise ValueError(f"emitter_length_um: {self.emitter_length_um} um is not the PCell's fixed emitter "
                             f"length of {EMITTER_LENGTH} um (its width is {EMITTER_WIDTH} um)")
        check_net("emitter", self.emitter)
        if self.strap_metal not in STRAP_METALS:
            raise ValueError(f"strap_metal: {self.strap_metal!r} is not one of {', '.join(STRAP_METALS)} "
                             f"(Metal1 closes the rings and Metal2 holds the emitter strap)")

        if not isinstance(self.groups, tuple) or not self.groups:
            raise ValueError("groups: give a tuple of at least one Group")
        seen = set()
        for group in self.groups:
            check_group(group, self.emitter)
            if group.name in seen:
                raise ValueError(f"groups: the name {group.name!r} is used twice, and each group needs its own")
            seen.add(group.name)
        check_centre(self)

    @property
    def nets(self):
        """Collector and base nets in order of first use."""
        nets = []
        for group in self.groups:
            for net in (group.collector, group.base):
                if net not in nets:
                    nets.append(net)
        return nets

    @property
    def ports(self):
        emitter = [self.emitter] if self.emitter != RAIL else []
        return self.nets + emitter + [RAIL]


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def check_net(field, net):
    if not isinstance(net, str) or not PORT_NAME.fullmatch(net):
        raise ValueError(f"{field}: {net!r} is no legal port name (a letter followed by at most 31 letters, "
                         f"digits or underscores)")


def check_group(group, emitter):
    if not isinstance(group, Group):
        raise ValueError(f"groups: {group!r} is no Group")
    if not isinstance(group.name, str) or not PORT_NAME.fullmatch(group.name):
        raise ValueError(f"groups: name {group.name!r} must be a letter followed by at most 31 letters, "
                         f"digits or underscores")
    field = f"groups.{group.name}"
    if not isinstance(group.devices, int) or not 1 <= group.devices <= MAX_DEVICES:
        raise ValueError(f"{field}.devices: {group.devices!r} must be a whole number from 1 to {MAX_DEVICES}")
    for terminal in ("collector", "base"):
        net = getattr(group, terminal)
        check_net(f"{field}.{terminal}", net)
        if net == emitter:
            raise ValueError(f"{field}.{terminal}: {net!r} is also the emitter net, which shorts the device")
        if net == RAIL:
            raise ValueError(f"{field}.{terminal}: {RAIL} holds the rings and the dummies, and only the "
                             f"emitter may join it")


def check_centre(params):
    if params.centre is None:
        return
    names = [group.name for group in params.groups]
    if params.centre not in names:
        raise ValueError(f"centre: {params.centre!r} is no group of the array ({', '.join(names)})")
    for group in params.groups:
        if group.name != params.centre and group.devices % 2:
            raise ValueError(f"groups.{group.name}.devices: {group.devices} is odd, but a group beside the "
                             f"centre group {params.centre!r} splits evenly between both sides")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def sequence(params):
    """The group of each device from left to right, None for the two dummies."""
    if params.centre is None:
        order = [group for group in params.groups for _ in range(group.devices)]
    else:
        middle = next(group for group in params.groups if group.name == params.centre)
        side = [group for group in params.groups if group is not middle for _ in range(group.devices // 2)]
        order = side + [middle] * middle.devices + side[::-1]
    return [None] + order + [None]


def dummy_rails(params):
    """The two row-end dummies, each with every terminal on VSS."""
    return {RAIL: 2}


def dummy_count(params):
    return sum(dummy_rails(params).values())


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def schematic(params):
    """Subcircuit from the parameter set alone: each group one device, tied dummies left out."""
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for group in params.groups:
        lines.append(f"X{group.name} {group.collector} {group.base} {params.emitter} {RAIL} {DEVICE} "
                     f"Nx={params.emitter_count} m={group.devices}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def q_line(name, collector, base, emitter, params, count):
    """A CDL Q line of the kit's deck: m counts devices and Nx their emitters."""
    # The kit's xschem symbol writes m=Nx with no Nx. The deck then reads
    # Nx = 1 and fails against an extracted device of Nx > 1, so both are given.
    return (f"{name} {collector} {base} {emitter} sub {DEVICE} le={EMITTER_LENGTH * 1000:g}e-9 "
            f"we={EMITTER_WIDTH * 1000:.1f}n m={count} Nx={params.emitter_count}")


def cdl(params):
    """The kit deck's view: every dummy kept, substrates on sub, each ring bar a ptap1 device."""
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    for group in params.groups:
        lines.append(q_line(f"Q{group.name}", group.collector, group.base, params.emitter, params, group.devices))
    lines.append(q_line("QDUMMY", RAIL, RAIL, RAIL, params, dummy_count(params)))

    width, height = ring_size(params)
    bars = ring_bars(0.0, 0.0, width, height)
    for device in range(len(sequence(params))):
        for index, (_, _, size_x, size_y) in enumerate(bars):
            lines.append(views.tap_line(f"RRING{device}_{index}", RAIL, "sub", "ptap1",
                                        *tap_figures(size_x, size_y)))
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Layout frame
# ----------------------------------------------------------------------------

def span(params):
    """Distance from the first emitter's centre to the last one's."""
    return EMITTER_PITCH * (params.emitter_count - 1)


def collector_bar(params):
    return COLLECTOR_BAR[min(params.emitter_count, 2)]


def ring_size(params):
    """Width and height of one device's ring, whose hole is the PCell's own ring hole."""
    return (kit.snap(RING_HOLE[2] - RING_HOLE[0] + span(params) + 2 * RING_WIDTH_UM),
            kit.snap(RING_HOLE[3] - RING_HOLE[1] + 2 * RING_WIDTH_UM))


class Frame:
    """Device origins, rings, tracks and risers, with the first ring's lower left corner at the origin."""

    def __init__(self, params):
        self.params = params
        self.sequence = sequence(params)
        self.ring_width, self.ring_height = ring_size(params)
        self.pitch = self.ring_width + RING_GAP
        self.origin_x = RING_WIDTH_UM - RING_HOLE[0]
        self.origin_y = RING_WIDTH_UM - RING_HOLE[1]
        self.x = [self.origin_x + index * self.pitch for index in range(len(self.sequence))]
        self.row_right = (len(self.sequence) - 1) * self.pitch + self.ring_width

        self.upper = []
        self.lower = []
        for group in params.groups:
            if group.collector not in self.upper:
                self.upper.append(group.collector)
            if group.base not in self.lower:
                self.lower.append(group.base)
        self.risers = [net for net in params.nets if net in self.upper and net in self.lower]

    def ring_box(self, index):
        left = index * self.pitch
        return (left, 0.0, left + self.ring_width, self.ring_height)

    def centre_x(self, index):
        return self.x[index] + span(self.params) / 2

    def upper_track_y(self, net):
        return self.ring_height + RING_TO_TRACK + TRACK_WIDTH / 2 + self.upper.index(net) * TRACK_PITCH

    def lower_track_y(self, net):
        return -RING_TO_TRACK - TRACK_WIDTH / 2 - self.lower.index(net) * TRACK_PITCH

    def riser_x(self, net):
        return self.row_right + RISER_OFFSET + STUB_WIDTH / 2 + self.risers.index(net) * RISER_PITCH

    @property
    def right(self):
        if not self.risers:
            return self.row_right
        return self.riser_x(self.risers[-1]) + max(STUB_WIDTH, VIA_PAD) / 2

    def active(self):
        return [index for index, group in enumerate(self.sequence) if group is not None]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _level(metal):
    return int(metal[len("Metal"):])


def _terminal_pad(canvas, x, bar):
    """Two Via1 cuts on a collector or base bar under a Metal2 pad."""
    low, high = bar
    middle = (low + high) / 2
    canvas.cut_row("Via1", kit.snap(middle - kit.VIA_SIZE / 2), x - PAD_VIA_SPAN / 2, x + PAD_VIA_SPAN / 2,
                   kit.VIA_SIZE, kit.VIA_SPACE)
    canvas.rect("Metal2", x - PAD_WIDTH / 2, low, x + PAD_WIDTH / 2, high)


def _stub(canvas, params, x, from_y, to_y):
    """A Metal2 stub from a pad to a track, with vias up to the strap metal at its end."""
    end = to_y + (TRACK_WIDTH / 2 if to_y > from_y else -TRACK_WIDTH / 2)
    canvas.rect("Metal2", x - STUB_WIDTH / 2, from_y, x + STUB_WIDTH / 2, end)
    canvas.via_stack(x, to_y, 2, _level(params.strap_metal), pad=VIA_PAD)


def _implant(canvas, params, frame, index):
    """pSD over the ring, 0.2 um past its Activ on both sides for npnG2.c, up to the PCell's own pSD hole."""
    left, bottom, right, top = frame.ring_box(index)
    x, y = frame.x[index], frame.origin_y
    inner = (x + IMPLANT_HOLE[0], y + IMPLANT_HOLE[1], x + span(params) + IMPLANT_HOLE[2], y + IMPLANT_HOLE[3])
    left, bottom = left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN
    right, top = right + IMPLANT_MARGIN, top + IMPLANT_MARGIN
    canvas.rect("pSD", left, bottom, right, inner[1])
    canvas.rect("pSD", left, inner[3], right, top)
    canvas.rect("pSD", left, inner[1], inner[0], inner[3])
    canvas.rect("pSD", inner[2], inner[1], right, inner[3])


def _draw_device(canvas, params, frame, index):
    group = frame.sequence[index]
    x = frame.x[index]
    y = frame.origin_y
    cell = kit.pcell(canvas.layout, DEVICE, Nx=params.emitter_count)
    canvas.place(cell, x, y)

    bar = ptap_ring(canvas, *frame.ring_box(index))
    _implant(canvas, params, frame, index)
    centre = frame.centre_x(index)
    collector = [y + value for value in collector_bar(params)]
    base = [y + value for value in BASE_BAR]

    # A dummy's bars and emitter are tied to its own ring by one Metal1 plate
    if group is None:
        canvas.rect("Metal1", x + RING_HOLE[0], base[0], x + span(params) + RING_HOLE[2], collector[1])
        return bar

    _terminal_pad(canvas, centre, collector)
    _stub(canvas, params, centre, collector[0], frame.upper_track_y(group.collector))
    _terminal_pad(canvas, centre, base)
    _stub(canvas, params, centre, base[1], frame.lower_track_y(group.base))
    return bar


def _ring_gaps(canvas, frame):
    """Metal1 joins the neighbouring rings into one VSS."""
    for index in range(len(frame.sequence) - 1):
        _, bottom, right, top = frame.ring_box(index)
        canvas.rect("Metal1", right, bottom, right + RING_GAP, top)


def _emitter_strap(canvas, params, frame):
    """The shared Metal2 emitter strap over the active devices; on VSS it drops onto each ring's side bars."""
    active = frame.active()
    low, high = (frame.origin_y + value for value in EMITTER_STRIPE)
    first, last = frame.ring_box(active[0]), frame.ring_box(active[-1])
    if params.emitter == RAIL:
        left, right = first[0], last[2]
    else:
        left = frame.x[active[0]] - STRIPE_OVERHANG
        right = frame.x[active[-1]] + span(params) + STRIPE_OVERHANG
    strap = canvas.rect("Metal2", left, low, right, high)

    if params.emitter == RAIL:
        for index in active:
            ring_left, _, ring_right, _ = frame.ring_box(index)
            for bar_x in (ring_left + RING_WIDTH_UM / 2, ring_right - RING_WIDTH_UM / 2):
                canvas.cut_column("Via1", bar_x, low + VIA_INSET, high - VIA_INSET, kit.VIA_SIZE, kit.VIA_SPACE)
    return strap


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    frame = Frame(params)

    # devices and their rings
    bars = []
    for index, group in enumerate(frame.sequence):
        bars.append(_draw_device(canvas, params, frame, index))
        canvas.devices.append({"group": group.name if group else None, "kind": DEVICE,
                               "x_um": frame.centre_x(index), "y_um": frame.origin_y})
    _ring_gaps(canvas, frame)
    strap = _emitter_strap(canvas, params, frame)

    # tracks, upper ones first so that a net on both sides is labelled above
    tracks = {}
    rows = [(net, frame.upper_track_y(net)) for net in frame.upper]
    rows += [(net, frame.lower_track_y(net)) for net in frame.lower]
    for net, y in rows:
        box = canvas.rect(params.strap_metal, 0.0, y - TRACK_WIDTH / 2, frame.right, y + TRACK_WIDTH / 2)
        tracks.setdefault(net, box)

    # risers join a net's upper and lower tracks beyond the last ring
    for net in frame.risers:
        x = frame.riser_x(net)
        low, high = frame.lower_track_y(net), frame.upper_track_y(net)
        canvas.rect("Metal2", x - STUB_WIDTH / 2, low - TRACK_WIDTH / 2, x + STUB_WIDTH / 2, high + TRACK_WIDTH / 2)
        for y in (low, high):
            canvas.via_stack(x, y, 2, _level(params.strap_metal), pad=VIA_PAD)

    # ports
    for net in params.nets:
        canvas.port(net, params.strap_metal, tracks[net], direction(params, net))
    if params.emitter != RAIL:
        canvas.port(params.emitter, "Metal2", strap, "inout")
    canvas.port(RAIL, "Metal1", bars[0], "supply")
    return canvas


def direction(params, net):
    """Input for a net on bases alone, output for collectors alone, inout for a net on both."""
    collector = any(group.collector == net for group in params.groups)
    base = any(group.base == net for group in params.groups)
    if collector and base:
        return "inout"
    return "output" if collector else "input"
