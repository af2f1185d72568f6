# ============================================================================
# readout_tile.py: bias DAC and front end as one tile
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit
from goose_bias.blocks import bias_dac, frontend, netlists, routing
from goose_bias.blocks.bias_dac import BITS, BiasDac
from goose_bias.blocks.frontend import Frontend

PORTS = (["VDD", "VSS", "IREF"] + [f"D{bit}" for bit in range(BITS)] + ["VIN", "RST", "VRST", "VOUT"])
DIRECTIONS = {**bias_dac.DIRECTIONS, **frontend.DIRECTIONS}
CORNERS = ("tt", "slow", "fast")

# The DAC sinks its output current out of the front end's bias input
BIAS_NET = "IBIAS"

# Calibration bracket over the DAC code. Code 0 cannot supply the sensor's
# DC current, so the search starts at code 1.
CODE_LOW  = 1
CODE_HIGH = 2 ** BITS - 1


@dataclass(frozen=True)
class ReadoutTile:
    name: str
    dac: BiasDac
    frontend: Frontend
    q0_target_ua: dict
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.dac, BiasDac):
            raise ValueError(f"dac: {self.dac!r} is no BiasDac")
        if not isinstance(self.frontend, Frontend):
            raise ValueError(f"frontend: {self.frontend!r} is no Frontend")
        if not isinstance(self.q0_target_ua, dict) or set(self.q0_target_ua) != set(CORNERS):
            raise ValueError(f"q0_target_ua: give a current in uA for each corner ({', '.join(CORNERS)})")
        for corner, current in self.q0_target_ua.items():
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not 0 < current <= 100:
                raise ValueError(f"q0_target_ua: {corner} = {current!r} must lie above 0 and at most 100 uA")

    @property
    def parts(self):
        return [self.dac, self.frontend]

    @property
    def ports(self):
        return list(PORTS)


def generator(part):
    return bias_dac if isinstance(part, BiasDac) else frontend


def connections(part):
    """The tile net on each port of a block."""
    if isinstance(part, BiasDac):
        return {port: BIAS_NET if port == "IOUT" else port for port in part.ports}
    return {port: port for port in part.ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

schematic, cdl, dummy_rails = netlists.views(generator, connections)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

BLOCK_GAP  = 2.0
TRACK_GAP  = 1.0
RING_GAP   = 1.0
VIA_PAD    = 0.4

# A VSS ring on Metal1 closes the tile. Its width lifts the tile's Metal1 to
# the kit's 35 % global density (M1.j), which the kit's fill alone left at 33 %.
RING_UM    = 4.0

# Nets with a pin on both blocks, each on its own Metal4 strap above them,
# from the bottom track up. The DAC's pin of each supply rises on to the top.
JOINED = ("VSS", "VDD", BIAS_NET)


def floorplan(boxes):
    """Lower left corners of the blocks inside the ring: the DAC at the left, the front end beside it."""
    dac, _ = boxes
    inset = RING_UM + RING_GAP
    return [(inset, inset), (inset + dac.width() + BLOCK_GAP, inset)]


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)

    # blocks and their pins
    pins = []
    blocks = [(part, generator(part).build(layout, part)) for part in params.parts]
    boxes = [block.cell.dbbox() for _, block in blocks]
    corners = floorplan(boxes)
    for (part, block), box, (x, y) in zip(blocks, boxes, corners):
        routing.strip_labels(block)
        dx, dy = x - box.left, y - box.bottom
        canvas.adopt(block, dx, dy, part.name)
        nets = connections(part)
        for port, record in block.ports.items():
            pin = record["box"]
            pins.append((nets[port], part.name, kit.snap(pin.center().x * kit.DBU_UM + dx),
                         pin.bottom * kit.DBU_UM + dy))

    # ring and straps of the joined nets
    base = max(y + box.height() for box, (x, y) in zip(boxes, corners)) + TRACK_GAP
    tracks = {net: kit.snap(base + index * routing.STRAP_PITCH) for index, net in enumerate(JOINED)}
    top = kit.snap(base + len(JOINED) * routing.STRAP_PITCH + RING_GAP + RING_UM)
    right = kit.snap(max(x + box.width() for box, (x, y) in zip(boxes, corners)) + RING_GAP + RING_UM)
    for x0, y0, x1, y1 in ((0, 0, right, RING_UM), (0, top - RING_UM, right, top),
                           (0, 0, RING_UM, top), (right - RING_UM, 0, right, top)):
        canvas.rect("Metal1", x0, y0, x1, y1)
    half = routing.WIRE_WIDTH / 2
    for net, y in tracks.items():
        xs = [x for name, _, x, _ in pins if name == net]
        ends = xs + ([RING_UM / 2, right - RING_UM / 2] if net == "VSS" else [])
        canvas.rect("Metal4", min(ends) - routing.VIA_REACH, y - half, max(ends) + routing.VIA_REACH, y + half)
        for x in xs:
            canvas.via("Via4", x, y)
        for x in ends[len(xs):]:
            canvas.via_stack(x, y, 1, 4, VIA_PAD)

    # risers, and the ports at the top edge over the ring
    ports = {}
    for net, block, x, bottom in pins:
        rises = net in params.ports and not (net in JOINED and block != params.dac.name)
        if rises:
            ports[net] = x
        canvas.rect("Metal5", x - half, bottom, x + half, top if rises else tracks[net] + routing.VIA_REACH)
    for net in params.ports:
        x = ports[net]
        pin = canvas.rect("Metal5", x - half, top - routing.PORT_LENGTH, x + half, top)
        canvas.port(net, "Metal5", pin, DIRECTIONS.get(net, "input"))
    return canvas
