# ============================================================================
# mirror_array.py: common-centroid sg13_lv_nmos binary mirror array
# ============================================================================

import re
from dataclasses import dataclass

from goose_bias import kit, views
from goose_bias.primitives.guard_ring import RING_WIDTH_UM, ptap_ring, ring_lines, tap_figures

MAX_BITS = 8
MIN_UNIT_LENGTH_UM = 0.5
DEVICE = "sg13_lv_nmos"

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------

UNIT_GAP = 1.02
SD_EXTENSION = 0.34
SD_STRIPE = (0.07, 0.23)
GATE_PAD_LEFT = 0.65
GATE_CONTACT_X = 0.50
GATE_STRIP = (0.63, 0.37)
GATE_PAD_HEIGHT = 0.9
STUB_HALF = 0.15
RAIL = 0.88
RAIL_METAL = (0.14, 0.74)
RAIL_TO_UNIT = 0.5
UNIT_TO_CHANNEL = 0.6
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.5
BUS_WIDTH = 0.3
BUS_PITCH = 0.7
BUS_OFFSET = 1.0
RING_CLEARANCE = 0.8
RAIL_OVERHANG = 0.3
VIA_PAD = 0.4


@dataclass(frozen=True)
class MirrorArray:
    name: str
    bits: int
    rows: int
    unit_width_um: float
    unit_length_um: float
    reference_units: int
    drain_prefix: str = "D"
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.bits, int) or not 1 <= self.bits <= MAX_BITS:
            raise ValueError(f"bits: {self.bits!r} must be a whole number from 1 to {MAX_BITS}")
        if not isinstance(self.rows, int) or self.rows < 1 or self.rows % 2 == 0:
            raise ValueError(f"rows: {self.rows!r} must be odd, so that the fold keeps every bit "
                             f"point-symmetric about the centre")
        kit.check_mos("unit", self.unit_width_um, self.unit_length_um)
        if self.unit_length_um < MIN_UNIT_LENGTH_UM:
            raise ValueError(f"unit_length_um: {self.unit_length_um} um is below the "
                             f"{MIN_UNIT_LENGTH_UM} um that the gate contact pad needs")
        if (not isinstance(self.reference_units, int) or self.reference_units < 2
                or self.reference_units % 2):
            raise ValueError(f"reference_units: {self.reference_units!r} must be even and at least 2, "
                             f"because reference units are placed in symmetric pairs")
        # A block that reads the cell flat must keep the drains apart from its code inputs D0 to D6
        if not isinstance(self.drain_prefix, str) or not re.fullmatch(r"[A-Za-z][A-Za-z_]{0,7}", self.drain_prefix):
            raise ValueError(f"drain_prefix: {self.drain_prefix!r} must be a letter followed by at most seven "
                             f"letters or underscores")
        if self.rows > self.sequence_length:
            raise ValueError(f"rows: {self.rows} rows exceed the {self.sequence_length} units")

    @property
    def sequence_length(self):
        return self.reference_units + 2 ** self.bits - 1

    @property
    def columns(self):
        columns = -(-self.sequence_length // self.rows)
        return columns if columns % 2 else columns + 1

    @property
    def nets(self):
        return ["G", "REF"] + [self.drain(bit) for bit in range(self.bits)]

    def drain(self, bit):
        return f"{self.drain_prefix}{bit}"

    @property
    def ports(self):
        return self.nets + ["VSS"]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def bit_of_slot(bits, slot):
    """Bit k holds the slots 2^(N-1-k) + j 2^(N-k), so k follows from the slot's lowest set bit."""
    if not 1 <= slot <= 2 ** bits - 1:
        raise ValueError(f"slot {slot} is outside 1 to {2 ** bits - 1}")
    trailing = (slot & -slot).bit_length() - 1
    return bits - 1 - trailing


def sequence(params):
    """The folded sequence: padding dummies, half the reference, slots 1 to 2^N - 1, the rest."""
    padding = params.rows * params.columns - params.sequence_length
    half_reference = params.reference_units // 2
    slots = [("bit", bit_of_slot(params.bits, slot), slot) for slot in range(1, 2 ** params.bits)]
    return ([("dummy", None, None)] * (padding // 2) + [("ref", None, None)] * half_reference + slots
            + [("ref", None, None)] * half_reference + [("dummy", None, None)] * (padding // 2))


def serpentine(position, columns):
    """Row and column of a sequence position; odd rows run right to left."""
    row, index = divmod(position, columns)
    return row, (index if row % 2 == 0 else columns - 1 - index)


def placement(params):
    """Every unit as (row, column, kind, bit, slot); each row ends in a dummy at both sides."""
    units = []
    for position, (kind, bit, slot) in enumerate(sequence(params)):
        row, column = serpentine(position, params.columns)
        units.append((row, column, kind, bit, slot))
    for row in range(params.rows):
        units.append((row, -1, "dummy", None, None))
        units.append((row, params.columns, "dummy", None, None))
    return sorted(units)


def schematic(params):
    """Subcircuit from the parameter set alone; tied dummies are left out."""
    size = f"w={params.unit_width_um:g}u l={params.unit_length_um:g}u ng=1"
    lines = [f".subckt {params.name} {' '.join(params.ports)}",
             f"XREF REF G VSS VSS {DEVICE} {size} m={params.reference_units}"]
    for bit in range(params.bits):
        lines.append(f"XB{bit} {params.drain(bit)} G VSS VSS {DEVICE} {size} m={2 ** bit}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def dummy_count(params):
    """An edge dummy at both ends of every row, and the padding that fills the last places."""
    return 2 * params.rows + params.rows * params.columns - params.sequence_length


def cdl(params):
    """The kit deck's view: every dummy kept, bulks on the substrate, each tap a ptap1 device."""
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    size = (DEVICE, params.unit_width_um, params.unit_length_um)
    lines.append(views.mos_line("MREF", "REF", "G", "VSS", "sub", *size, params.reference_units))
    for bit in range(params.bits):
        lines.append(views.mos_line(f"MB{bit}", params.drain(bit), "G", "VSS", "sub", *size, 2 ** bit))
    lines.append(views.mos_line("MDUMMY", "VSS", "VSS", "VSS", "sub", *size, dummy_count(params)))

    frame = frame_of(params)
    lines += ring_lines(*frame.ring_corner)
    rail_left, rail_right = frame.rail_span
    for row in range(params.rows):
        lines.append(views.tap_line(f"RRAIL{row}", "VSS", "sub", "ptap1",
                                    *tap_figures(rail_right - rail_left, RAIL)))
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

class _Frame:
    """Coordinates of the rows, tracks and busses of one array."""

    def __init__(self, params, x_origin, y_origin):
        self.params = params
        self.width = params.unit_width_um
        self.active_height = params.unit_length_um + 2 * SD_EXTENSION
        self.pitch = self.width + UNIT_GAP
        self.x_origin = x_origin
        self.y_origin = y_origin
        self.row_pitch = (RAIL + RAIL_TO_UNIT + self.active_height + UNIT_TO_CHANNEL
                          + (len(params.nets) - 1) * TRACK_PITCH + TRACK_WIDTH + CHANNEL_MARGIN)
        self.row_end = self.unit_x(params.columns) + self.width
        self.buses = ["VSS"] + params.nets

    def unit_x(self, column):
        return self.x_origin + GATE_STRIP[0] + (column + 1) * self.pitch

    def rail_y(self, row):
        return self.y_origin + row * self.row_pitch

    def unit_y(self, row):
        return self.rail_y(row) + RAIL + RAIL_TO_UNIT

    def track_y(self, row, net):
        index = self.params.nets.index(net)
        return (self.unit_y(row) + self.active_height + UNIT_TO_CHANNEL + TRACK_WIDTH / 2
                + index * TRACK_PITCH)

    def bus_x(self, net):
        return self.row_end + BUS_OFFSET + BUS_WIDTH / 2 + self.buses.index(net) * BUS_PITCH

    @property
    def top(self):
        return self.track_y(self.params.rows - 1, self.params.nets[-1]) + TRACK_WIDTH / 2

    @property
    def right(self):
        return self.bus_x(self.buses[-1]) + BUS_WIDTH / 2

    @property
    def rail_span(self):
        return self.x_origin - RAIL_OVERHANG, self.row_end + RAIL_OVERHANG

    @property
    def ring_corner(self):
        return self.right + RING_CLEARANCE + RING_WIDTH_UM, self.top + RING_CLEARANCE + RING_WIDTH_UM


def frame_of(params):
    """The frame of an array whose ring's lower left corner is at the origin."""
    margin = RING_WIDTH_UM + RING_CLEARANCE
    return _Frame(params, margin + RAIL_OVERHANG, margin)


def _draw_unit(canvas, frame, unit_cell, row, column, net):
    """One unit with its gate pad; net None makes it a dummy tied to the rail."""
    x = frame.unit_x(column)
    y = frame.unit_y(row)
    width = frame.width
    top = y + frame.active_height
    canvas.place(unit_cell, x + width, y, rotation=1)

    # gate pad and strip
    gate_top = y + SD_EXTENSION + frame.params.unit_length_um
    pad_bottom = gate_top - min(GATE_PAD_HEIGHT, frame.params.unit_length_um)
    canvas.rect("GatPoly", x - GATE_PAD_LEFT, pad_bottom, x - kit.POLY_ENDCAP, gate_top)
    canvas.cut_column("Cont", x - GATE_CONTACT_X, pad_bottom + kit.CONT_POLY_ENCLOSURE,
                      gate_top - kit.CONT_POLY_ENCLOSURE, kit.CONT_SIZE, kit.CONT_SPACE)
    strip_left, strip_right = x - GATE_STRIP[0], x - GATE_STRIP[1]

    # source to rail
    rail = frame.rail_y(row)
    canvas.rect("Metal1", x, rail + RAIL_METAL[0], x + width, y + SD_STRIPE[1])

    # dummy: gate strip down to the rail and bridged to the drain stripe
    if net is None:
        canvas.rect("Metal1", strip_left, rail + RAIL_METAL[0], strip_right, top - SD_STRIPE[0])
        canvas.rect("Metal1", strip_left, top - SD_STRIPE[1], x + SD_STRIPE[1], top - SD_STRIPE[0])
        return

    gate_track = frame.track_y(row, "G")
    canvas.rect("Metal1", strip_left, pad_bottom, strip_right, gate_track + STUB_HALF)
    canvas.via("Via1", (strip_left + strip_right) / 2, gate_track)

    drain_track = frame.track_y(row, net)
    centre = kit.snap(x + width / 2)
    canvas.rect("Metal1", centre - STUB_HALF, top - SD_STRIPE[1], centre + STUB_HALF, drain_track + STUB_HALF)
    canvas.via("Via1", centre, drain_track)


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    frame = frame_of(params)
    unit_cell = kit.pcell(layout, "nmos", w=f"{params.unit_width_um:g}u", l=f"{params.unit_length_um:g}u", ng=1)

    # units
    for row, column, kind, bit, slot in placement(params):
        net = {"bit": params.drain(bit), "ref": "REF"}.get(kind)
        _draw_unit(canvas, frame, unit_cell, row, column, net)
        canvas.devices.append({"row": row, "column": column, "kind": kind, "bit": bit, "slot": slot,
                               "x_um": frame.unit_x(column) + frame.width / 2,
                               "y_um": frame.unit_y(row) + frame.active_height / 2})

    # rails, tracks and busses
    bottom = frame.y_origin
    for row in range(params.rows):
        rail = frame.rail_y(row)
        rail_left, rail_right = frame.rail_span
        rail_length = rail_right - rail_left
        tap = kit.pcell(layout, "ptap1", w=f"{rail_length:.3f}u", l=f"{RAIL:.3f}u")
        canvas.place(tap, rail_left, rail)
        canvas.rect("Metal1", rail_left + RAIL_METAL[0], rail + RAIL_METAL[0],
                    frame.bus_x("VSS") + BUS_WIDTH / 2, rail + RAIL_METAL[1])
        canvas.via_stack(frame.bus_x("VSS"), rail + RAIL / 2, 1, 3, pad=VIA_PAD)
        for net in params.nets:
            y = frame.track_y(row, net)
            canvas.rect("Metal2", frame.x_origin, y - TRACK_WIDTH / 2, frame.right, y + TRACK_WIDTH / 2)
            canvas.via("Via2", frame.bus_x(net), y)

    # guard ring around everything
    ptap_ring(canvas, 0.0, 0.0, *frame.ring_corner)
    canvas.via_stack(frame.bus_x("VSS"), RING_WIDTH_UM / 2, 1, 3, pad=VIA_PAD)

    for net in frame.buses:
        x = frame.bus_x(net)
        low = (RING_WIDTH_UM - VIA_PAD) / 2 if net == "VSS" else bottom
        box = canvas.rect("Metal3", x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, frame.top)
        canvas.port(net, "Metal3", box, {"G": "input", "REF": "input", "VSS": "supply"}.get(net, "output"))
    return canvas
