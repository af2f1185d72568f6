# ============================================================================
# bias_dac.py: 7-bit cascoded binary current sink
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit
from goose_bias.blocks import netlists, routing
from goose_bias.primitives import device_array, mirror_array
from goose_bias.primitives.device_array import DeviceArray, Group
from goose_bias.primitives.mirror_array import MirrorArray

BITS = 7
PORTS = ["IREF"] + [f"D{bit}" for bit in range(BITS)] + ["IOUT", "VDD", "VSS"]
DIRECTIONS = {"IREF": "input", "IOUT": "output", "VDD": "supply", "VSS": "supply"}
SERIES = (1, 2)


@dataclass(frozen=True)
class BiasDac:
    name: str
    lsb_na: float
    unit_width_um: float
    unit_length_um: float
    reference_units: int
    mirror_rows: int
    cascode_width_um: float
    cascode_length_um: float
    cascode_rows: int
    switch_width_um: float
    switch_length_um: float
    switch_rows: int
    replica_bottom_width_um: float
    replica_bottom_length_um: float
    replica_bottom_series: int
    turnaround_width_um: float
    turnaround_length_um: float
    turnaround_fingers: int
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.lsb_na, (int, float)) or not 0 < self.lsb_na <= 100:
            raise ValueError(f"lsb_na: {self.lsb_na!r} must lie above 0 and at most 100 nA, where the "
                             f"units stay in weak inversion")
        if self.replica_bottom_series not in SERIES:
            raise ValueError(f"replica_bottom_series: {self.replica_bottom_series!r} must be 1 or 2")
        if not isinstance(self.turnaround_fingers, int) or self.turnaround_fingers < 1:
            raise ValueError(f"turnaround_fingers: {self.turnaround_fingers!r} must be a whole number from 1")

        # the parts check their own fields as they are made
        self.parts

    # ------------------------------------------------------------------------
    # Parts, each a cell of the library
    # ------------------------------------------------------------------------

    @property
    def mirror(self):
        return MirrorArray(name="mirror_dac", bits=BITS, rows=self.mirror_rows,
                           unit_width_um=self.unit_width_um, unit_length_um=self.unit_length_um,
                           reference_units=self.reference_units, drain_prefix="M", kit=self.kit)

    @property
    def cascodes(self):
        return DeviceArray(
            name="devices_dac_cascodes", rows=self.cascode_rows, kit=self.kit,
            groups=tuple(Group(f"CAS{bit}", fingers=2 ** bit, width_um=self.cascode_width_um,
                               length_um=self.cascode_length_um, gate="VCAS", source=f"M{bit}",
                               drain=f"C{bit}") for bit in range(BITS)))

    @property
    def switches(self):
        # The code inputs reach gates alone, so the wiring above them would break the
        # kit's antenna ratio without a diode on each
        return DeviceArray(
            name="devices_dac_switches", rows=self.switch_rows, kit=self.kit,
            diodes=tuple(f"D{bit}" for bit in range(BITS)),
            groups=tuple(Group(f"SW{bit}", fingers=2 ** bit, width_um=self.switch_width_um,
                               length_um=self.switch_length_um, gate=f"D{bit}", source=f"C{bit}",
                               drain="IOUT", role="switch") for bit in range(BITS)))

    @property
    def replica(self):
        # The bottom of the stack is narrower or longer than a unit, so that
        # the cascodes hold the mirror drains above the reference diode's voltage
        bottom = dict(width_um=self.replica_bottom_width_um, length_um=self.replica_bottom_length_um)
        if self.replica_bottom_series == 1:
            stack = (Group("BOTR", fingers=1, gate="VR", source="VSS", drain="VR", **bottom),)
            internal = ("VR",)
        else:
            stack = (Group("BOTR", fingers=1, gate="VR", source="VX", drain="VR", **bottom),
                     Group("BOTX", fingers=1, gate="VR", source="VSS", drain="VX", **bottom))
            internal = ("VR", "VX")
        return DeviceArray(
            name="devices_dac_replica", internal=internal, kit=self.kit,
            groups=(Group("CASR", fingers=1, width_um=self.cascode_width_um, length_um=self.cascode_length_um,
                          gate="VCAS", source="VR", drain="VCAS"),) + stack
                   + (Group("SINK", fingers=1, width_um=self.unit_width_um, length_um=self.unit_length_um,
                            gate="IREF", source="VSS", drain="VT"),))

    @property
    def turnaround(self):
        size = dict(fingers=self.turnaround_fingers, width_um=self.turnaround_width_um,
                    length_um=self.turnaround_length_um, device="pmos")
        return DeviceArray(
            name="devices_dac_turnaround", placement="interleaved", kit=self.kit,
            groups=(Group("TIN", gate="VT", source="VDD", drain="VT", **size),
                    Group("TOUT", gate="VT", source="VDD", drain="VCAS", **size)))

    @property
    def parts(self):
        return [self.mirror, self.cascodes, self.switches, self.replica, self.turnaround]

    @property
    def reference_na(self):
        return self.reference_units * self.lsb_na

    @property
    def ports(self):
        return list(PORTS)


def generator(part):
    return mirror_array if isinstance(part, MirrorArray) else device_array


def connections(part):
    """The block net on each port of a part; the mirror's reference is a diode on IREF."""
    if isinstance(part, MirrorArray):
        return {port: "IREF" if port in ("G", "REF") else port for port in part.ports}
    return {port: port for port in part.ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

schematic, cdl, dummy_rails = netlists.views(generator, connections)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PART_GAP      = 1.0
BUS_END       = 0.3
TOP_MARGIN    = 1.0


def floorplan(boxes):
    """Lower left corners of the parts: mirror, cascodes above it, then the switches beside the
    replica and the turnaround stacked."""
    mirror, cascodes, switches, replica, turnaround = boxes
    corners = [(0.0, 0.0), (0.0, mirror.height() + PART_GAP)]
    band = corners[1][1] + cascodes.height() + PART_GAP
    corners.append((0.0, band))
    side = switches.width() + PART_GAP
    corners.append((side, band))
    corners.append((side, band + replica.height() + PART_GAP))
    return corners


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)

    # parts
    parts = []
    for part in params.parts:
        part_canvas = generator(part).build(layout, part)
        routing.strip_labels(part_canvas)
        parts.append((part, part_canvas))
    boxes = [part_canvas.cell.dbbox() for _, part_canvas in parts]
    corners = floorplan(boxes)
    buses = []
    for (part, part_canvas), box, (x, y) in zip(parts, boxes, corners):
        dx, dy = x - box.left, y - box.bottom
        canvas.adopt(part_canvas, dx, dy, part.name)
        nets = connections(part)
        for port, record in part_canvas.ports.items():
            bus = record["box"]
            buses.append(routing.Bus(nets[port], kit.snap(bus.center().x * kit.DBU_UM + dx),
                                     bus.bottom * kit.DBU_UM + dy + BUS_END, bus.top * kit.DBU_UM + dy - BUS_END))
    top = max(y + box.height() for box, (x, y) in zip(boxes, corners)) + TOP_MARGIN
    routing.route(canvas, buses, params.ports, top, DIRECTIONS)
    return canvas
