# ============================================================================
# frontend.py: integrating voltage-amplifier front end with reset
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit
from goose_bias.blocks import netlists, routing
from goose_bias.primitives import cap_array, device_array, npn_array, resistor_bank
from goose_bias.primitives import cap_array as caps
from goose_bias.primitives.cap_array import CapArray
from goose_bias.primitives.device_array import DeviceArray, Group
from goose_bias.primitives.npn_array import NpnArray
from goose_bias.primitives.resistor_bank import ResistorBank

PORTS = ["VIN", "IBIAS", "RST", "VRST", "VOUT", "VDD", "VSS"]
DIRECTIONS = {"VIN": "inout", "VOUT": "output", "VDD": "supply", "VSS": "supply"}

# R2's lower end joins VSS in the block, because a bank's end may not be its own rail
R2_LOW = "R2L"


@dataclass(frozen=True)
class Frontend:
    name: str
    q0_devices: int
    qd_devices: int
    emitter_count: int
    rb_ohm: float
    rb_width_um: float
    rb_max_length_um: float
    r1_ohm: float
    r1_width_um: float
    r1_max_length_um: float
    rs2_ohm: float
    rs2_width_um: float
    rs2_max_length_um: float
    r2_ohm: float
    r2_width_um: float
    r2_max_length_um: float
    c1_side_um: float
    c1_rows: int
    c1_columns: int
    c2_side_um: float
    c2_rows: int
    c2_columns: int
    mirror_width_um: float
    mirror_length_um: float
    mirror_fingers: int
    p0_width_um: float
    p0_length_um: float
    p0_fingers: int
    reset_width_um: float
    reset_length_um: float
    inverter_n_width_um: float
    inverter_p_width_um: float
    inverter_length_um: float
    bias_na: float
    mirror_gain: int = 1
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.bias_na, (int, float)) or not 0 < self.bias_na <= 1000:
            raise ValueError(f"bias_na: {self.bias_na!r} must lie above 0 and at most 1000 nA, the range "
                             f"the mirror is drawn for")

        # the parts check their own fields as they are made
        self.parts

    # ------------------------------------------------------------------------
    # Parts, each a cell of the library
    # ------------------------------------------------------------------------

    @property
    def npn(self):
        return NpnArray(name="npn_q0_qd", emitter_count=self.emitter_count, centre="Qd", kit=self.kit,
                        groups=(npn_array.Group("Q0", devices=self.q0_devices, collector="V1", base="VIN"),
                                npn_array.Group("Qd", devices=self.qd_devices, collector="VB", base="VB")))

    @property
    def rb(self):
        return ResistorBank(name="res_rppd_1meg", model="rppd", total_ohm=self.rb_ohm, width_um=self.rb_width_um,
                            max_length_um=self.rb_max_length_um, end_a="VB", end_b="VIN", kit=self.kit)

    @property
    def r1(self):
        return ResistorBank(name="res_rhigh_r1", model="rhigh", total_ohm=self.r1_ohm, width_um=self.r1_width_um,
                            max_length_um=self.r1_max_length_um, end_a="VDD", end_b="V1", kit=self.kit)

    @property
    def rs2(self):
        return ResistorBank(name="res_rhigh_100k", model="rhigh", total_ohm=self.rs2_ohm,
                            width_um=self.rs2_width_um, max_length_um=self.rs2_max_length_um,
                            end_a="VDD", end_b="VS2", kit=self.kit)

    @property
    def r2(self):
        return ResistorBank(name="res_rhigh_1meg", model="rhigh", total_ohm=self.r2_ohm, width_um=self.r2_width_um,
                            max_length_um=self.r2_max_length_um, end_a="VOUT", end_b=R2_LOW, kit=self.kit)

    @property
    def c1(self):
        return CapArray(name="cap_c1", side_um=self.c1_side_um, rows=self.c1_rows, columns=self.c1_columns,
                        groups=(caps.Group("C1", units=self.c1_rows * self.c1_columns, top="V1"),), kit=self.kit)

    @property
    def c2(self):
        return CapArray(name="cap_10p", side_um=self.c2_side_um, rows=self.c2_rows, columns=self.c2_columns,
                        groups=(caps.Group("C2", units=self.c2_rows * self.c2_columns, top="VOUT"),),
                        kit=self.kit)

    @property
    def mirror(self):
        if isinstance(self.mirror_gain, bool) or not isinstance(self.mirror_gain, int) or self.mirror_gain < 1:
            raise ValueError(f"mirror_gain: {self.mirror_gain!r} must be a whole number from 1, the output's "
                             f"fingers for each input finger")
        size = dict(width_um=self.mirror_width_um, length_um=self.mirror_length_um, device="pmos")
        return DeviceArray(
            name="devices_fe_mirror", placement="interleaved", kit=self.kit,
            groups=(Group("MIN", gate="IBIAS", source="VDD", drain="IBIAS", fingers=self.mirror_fingers, **size),
                    Group("MOUT", gate="IBIAS", source="VDD", drain="VB",
                          fingers=self.mirror_fingers * self.mirror_gain, **size)))

    @property
    def p0(self):
        return DeviceArray(
            name="devices_fe_p0", kit=self.kit,
            groups=(Group("P0", fingers=self.p0_fingers, width_um=self.p0_width_um, length_um=self.p0_length_um,
                          gate="V1", source="VS2", drain="VOUT", device="pmos"),))

    # RST reaches gates alone and will be wired across the tile, so both arrays on it
    # carry an antenna diode. RSTB is the inverter's drain, which protects it.
    @property
    def reset_n(self):
        return DeviceArray(
            name="devices_fe_reset_n", kit=self.kit, diodes=("RST",),
            groups=(Group("RN", fingers=1, width_um=self.reset_width_um, length_um=self.reset_length_um,
                          gate="RST", source="VRST", drain="VOUT", role="switch"),))

    @property
    def reset_p(self):
        return DeviceArray(
            name="devices_fe_reset_p", kit=self.kit,
            groups=(Group("RP", fingers=1, width_um=self.reset_width_um, length_um=self.reset_length_um,
                          gate="RSTB", source="VRST", drain="VOUT", device="pmos", role="switch"),))

    @property
    def inverter(self):
        return DeviceArray(
            name="devices_fe_inverter", kit=self.kit, diodes=("RST",),
            groups=(Group("INVN", fingers=1, width_um=self.inverter_n_width_um, length_um=self.inverter_length_um,
                          gate="RST", source="VSS", drain="RSTB", role="switch"),
                    Group("INVP", fingers=1, width_um=self.inverter_p_width_um, length_um=self.inverter_length_um,
                          gate="RST", source="VDD", drain="RSTB", device="pmos", role="switch")))

    @property
    def parts(self):
        return [self.c2, self.c1, self.rb, self.r2, self.r1, self.rs2, self.npn, self.mirror, self.p0,
                self.reset_n, self.reset_p, self.inverter]

    @property
    def ports(self):
        return list(PORTS)


GENERATORS = {NpnArray: npn_array, ResistorBank: resistor_bank, CapArray: cap_array, DeviceArray: device_array}


def generator(part):
    return GENERATORS[type(part)]


def connections(part):
    """The block net on each port of a part."""
    return {port: "VSS" if port == R2_LOW else port for port in part.ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

schematic, cdl, dummy_rails = netlists.views(generator, connections)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PART_GAP     = 1.0
RISE         = 0.8
ROW_GAP      = 2.0
BUS_END      = 0.3
VIA_PAD      = 0.4
RISER_WIDTH  = 0.3
CORNER       = 0.44
TOP_MARGIN   = 1.0

# Top plates leave the caps on TopMetal1 and drop onto their trunks with TopVia1
PLATE_WIDTH  = 2.0
PLATE_SPACE  = 1.64
TOPVIA       = 0.42
TOPVIA_PAD   = (0.62, 0.8)
ANCHOR_RISE  = 1.5

# Rows from the bottom, each a list of parts from the left, a tuple being a stack of parts
# from the bottom, and the length of the buses that rise into the channel above each row.
# The small switch and bias arrays stack beside the resistors, whose buses all sit in the
# channel above them, so that every array's straps keep a band of their own.
# Rb shares the caps' row, below C2's top, and its ends still rise into the channel above.
# No device array may go in that row, because its straps would draw trunks down past the
# cap tops.
ROWS = (("cap_10p", "cap_c1", "res_rppd_1meg"),
        ("res_rhigh_1meg", "res_rhigh_r1", "res_rhigh_100k",
         ("devices_fe_p0", "devices_fe_reset_n", "devices_fe_reset_p"), "devices_fe_inverter"),
        ("npn_q0_qd", "devices_fe_mirror"))
BUS_LENGTHS = (4.0, 8.0, 0.0)

# The top row's last part is set against this edge when the row is narrower, so that the
# tile keeps room for Activ fill. The resistor banks take almost none, and a tile built with
# every front end size at the low end of its range had 34.8 % Activ against the 35 % of AFil.g.
MIN_WIDTH = 180.0


def _names(item):
    return item if isinstance(item, tuple) else (item,)


def floorplan(boxes):
    """Lower left corner of every part by name, and the height above each row where its channel starts."""
    corners, channels = {}, []
    y = 0.0
    for index, row in enumerate(ROWS):
        x, top = 0.0, y
        for item in row:
            stack_y = y
            for name in _names(item):
                corners[name] = (x, stack_y)
                stack_y += boxes[name].height() + PART_GAP
            x += max(boxes[name].width() for name in _names(item)) + PART_GAP
            top = max(top, stack_y - PART_GAP)
        if index == len(ROWS) - 1 and x - PART_GAP < MIN_WIDTH:
            for name in _names(row[-1]):
                corners[name] = (corners[name][0] + MIN_WIDTH - (x - PART_GAP), corners[name][1])
        channels.append(top)
        y = top + channel_height(len(channels) - 1)
    return corners, channels


def channel_height(row):
    """The gap above a row: its buses, and above the caps both top plates' anchors."""
    height = RISE + BUS_LENGTHS[row] + 1.0 if BUS_LENGTHS[row] else ROW_GAP
    if row == 0:
        height = max(height, ANCHOR_RISE + 2 * PLATE_WIDTH + PLATE_SPACE + 1.0)
    return height


def _um(value):
    return value * kit.DBU_UM


def _ring(bar, frame):
    """Outer edges of a part's ptap ring from its VSS bar, which runs along the ring's bottom."""
    left, bottom, right, _ = bar
    return left, bottom, right, frame.top - (left - frame.left)


def _riser(canvas, x, y, channel, length):
    """Metal1 up to Metal3 at a point, carried on Metal2 into the channel above the part."""
    canvas.via("Via1", x, y)
    canvas.rect("Metal1", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)
    bottom = kit.snap(channel + RISE)
    canvas.rect("Metal2", x - RISER_WIDTH / 2, y - VIA_PAD / 2, x + RISER_WIDTH / 2, bottom + VIA_PAD / 2)
    canvas.via("Via2", x, bottom)
    canvas.rect("Metal3", x - RISER_WIDTH / 2, bottom - VIA_PAD / 2, x + RISER_WIDTH / 2, bottom + length)
    return bottom


def _access(canvas, part, part_canvas, dx, dy, channel, length):
    """Buses and tracks where the block's straps meet the part's ports, in block coordinates."""
    nets = connections(part)
    frame = part_canvas.cell.dbbox().moved(dx, dy)
    buses, tracks, plates = [], [], []
    for port, record in part_canvas.ports.items():
        net = nets[port]
        box = record["box"]
        left, bottom = _um(box.left) + dx, _um(box.bottom) + dy
        right, top = _um(box.right) + dx, _um(box.top) + dy
        centre_x, centre_y = kit.snap((left + right) / 2), kit.snap((bottom + top) / 2)
        if isinstance(part, DeviceArray):
            buses.append(routing.Bus(net, centre_x, bottom + BUS_END, top - BUS_END))
        elif record["metal"] == "TopMetal1":
            plates.append((net, left, right, top))
        elif isinstance(part, NpnArray) and port != "VSS":
            tracks.append(routing.Track(net, centre_y, left + BUS_END, right - BUS_END))
        elif isinstance(part, NpnArray):
            canvas.via_stack(centre_x, centre_y, 1, 3, pad=VIA_PAD)
            canvas.rect("Metal3", centre_x - VIA_PAD / 2, centre_y - VIA_PAD / 2,
                        centre_x + VIA_PAD / 2, centre_y + VIA_PAD / 2)
            buses.append(routing.Bus(net, centre_x, centre_y, centre_y))
        elif port == "VSS":
            ring_left, _, _, ring_top = _ring((left, bottom, right, top), frame)
            x, y = kit.snap(ring_left + CORNER), kit.snap(ring_top - CORNER)
            low = _riser(canvas, x, y, channel, length)
            buses.append(routing.Bus(net, x, low, low + length - BUS_END))
        else:
            low = _riser(canvas, centre_x, centre_y, channel, length)
            buses.append(routing.Bus(net, centre_x, low, low + length - BUS_END))
    return buses, tracks, plates


def _plate(canvas, plate, x, anchor):
    """A top plate on TopMetal1 from its sheet up to the anchor, across to the trunk and down onto it."""
    _, left, right, top = plate
    rise = kit.snap(min(max(x, left + PLATE_WIDTH / 2), right - PLATE_WIDTH / 2))
    half = PLATE_WIDTH / 2
    canvas.rect("TopMetal1", rise - half, top - PLATE_WIDTH, rise + half, anchor + half)
    canvas.rect("TopMetal1", min(rise, x) - half, anchor - half, max(rise, x) + half, anchor + half)
    canvas.rect("TopVia1", x - TOPVIA / 2, anchor - TOPVIA / 2, x + TOPVIA / 2, anchor + TOPVIA / 2)
    width, height = TOPVIA_PAD
    canvas.rect("Metal5", x - width / 2, anchor - height / 2, x + width / 2, anchor + height / 2)


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)

    # parts
    parts = {}
    for part in params.parts:
        part_canvas = generator(part).build(layout, part)
        routing.strip_labels(part_canvas)
        parts[part.name] = (part, part_canvas)
    boxes = {name: part_canvas.cell.dbbox() for name, (_, part_canvas) in parts.items()}
    corners, channels = floorplan(boxes)

    buses, tracks, plates = [], [], []
    for index, row in enumerate(ROWS):
        for name in [name for item in row for name in _names(item)]:
            part, part_canvas = parts[name]
            box, (x, y) = boxes[name], corners[name]
            dx, dy = x - box.left, y - box.bottom
            canvas.adopt(part_canvas, dx, dy, part.name)
            found = _access(canvas, part, part_canvas, dx, dy, channels[index], BUS_LENGTHS[index])
            buses += found[0]
            tracks += found[1]
            plates += found[2]

    # Each top plate's trunk stays above its own cap, except where a track holds it elsewhere,
    # and the anchors climb from left to right so that no plate crosses another
    plates.sort(key=lambda plate: plate[1])
    ends, ranges = [], {}
    for order, plate in enumerate(plates):
        ends.append((plate[0], kit.snap(channels[0] + ANCHOR_RISE + order * (PLATE_WIDTH + PLATE_SPACE))))
        if not any(track.net == plate[0] for track in tracks):
            ranges[plate[0]] = (plate[1] + PLATE_WIDTH / 2, plate[2] - PLATE_WIDTH / 2)

    top = channels[-1] + TOP_MARGIN
    trunks = routing.route(canvas, buses, params.ports, top, DIRECTIONS, tracks=tracks, ends=ends, ranges=ranges)
    for plate, (net, anchor) in zip(plates, ends):
        _plate(canvas, plate, trunks[net], anchor)
    return canvas
