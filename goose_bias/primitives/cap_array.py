# ============================================================================
# cap_array.py: unit cap_cmim array, parallel or in ratioed groups
# ============================================================================

import math
from dataclasses import dataclass

from goose_bias import kit
from goose_bias.primitives.device_array import PORT_NAME
from goose_bias.primitives.guard_ring import RING_WIDTH_UM, ptap_ring, ring_lines

MODEL      = "cap_cmim"
PCELL      = "cmim"
RING_NET   = "VSS"
SUPPLIES   = ("VSS", "VDD")
MAX_GROUPS = 2

# A mistyped count would otherwise draw and extract for minutes before
# anything fails.
MAX_ACROSS = 16

# ----------------------------------------------------------------------------
# Unit value
# ----------------------------------------------------------------------------

AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM  = 0.04
UNIT_MAX_FF     = 8000.0

# The kit's MIM.a allows a 1.14 um side, but MIM.f wants 1.3 um2 of MIM in
# each device and 1.14 um squared is 1.2996 um2, so the square unit starts
# one grid step higher.
SIDE_MIN_UM = 1.145


def unit_ff(side_um):
    """Hand value of one square unit: area and edge terms of the kit's model."""
    return AREA_FF_PER_UM2 * side_um ** 2 + EDGE_FF_PER_UM * 4 * side_um


def largest_side_um():
    """The largest side on the grid whose unit stays at or below the kit's 8 pF."""
    area, edge = AREA_FF_PER_UM2, 4 * EDGE_FF_PER_UM
    exact = (-edge + math.sqrt(edge ** 2 + 4 * area * UNIT_MAX_FF)) / (2 * area)
    return kit.snap_down(exact)


SIDE_MAX_UM = round(largest_side_um(), 3)

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------

PCELL_MARGIN   = 0.6
PAD_OVERHANG   = 0.06
TM1_WIDTH      = 1.64
TM1_SPACE      = 1.64
TOPVIA         = 0.42
TOPVIA_SPACE   = 0.42
TOPVIA_TO_MIM  = 1.0
TIE_REACH      = TOPVIA_TO_MIM + 2 * TOPVIA
TIE_METAL5     = 2.0
BRIDGE         = 1.0
CLEARANCE      = 1.0
VIA_PAD        = 0.4
STACK_PITCH    = 1.0
STACK_MARGIN   = 0.5


@dataclass(frozen=True)
class Group:
    name: str
    units: int
    top: str


@dataclass(frozen=True)
class CapArray:
    name: str
    side_um: float
    rows: int
    columns: int
    groups: tuple
    bottom: str = "VSS"
    dummy_ring: bool = False
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        check_side(self.side_um)
        for field in ("rows", "columns"):
            value = getattr(self, field)
            if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= MAX_ACROSS:
                raise ValueError(f"{field}: {value!r} must be a whole number from 1 to {MAX_ACROSS}")
        check_net("bottom", self.bottom)
        check_groups(self)
        if not isinstance(self.dummy_ring, bool):
            raise ValueError(f"dummy_ring: {self.dummy_ring!r} must be True or False")
        if self.dummy_ring and not self.ratioed:
            raise ValueError("dummy_ring: only a ratioed array of two groups takes a dummy ring, because "
                             "units that all sit in parallel gain nothing from it")
        if self.dummy_ring and self.bottom not in SUPPLIES:
            raise ValueError(f"dummy_ring: the dummies tie to the bottom net {self.bottom!r}, which must "
                             f"be a supply ({' or '.join(SUPPLIES)}) so that they stay neutral")
        if self.ratioed:
            check_centroid(self)
        if self.mim_um2 > kit.MIM_TOTAL_MAX_UM2:
            raise ValueError(f"side_um: {self.mim_um2:.0f} um2 of MIM in {self.drawn_units} units of "
                             f"{self.side_um} um exceeds the kit's MIM.gR total of "
                             f"{kit.MIM_TOTAL_MAX_UM2:.0f} um2")

    @property
    def ratioed(self):
        return len(self.groups) > 1

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def drawn_units(self):
        border = 2 if self.dummy_ring else 0
        return (self.rows + border) * (self.columns + border)

    @property
    def mim_um2(self):
        return self.drawn_units * self.side_um ** 2

    @property
    def ports(self):
        tops = [group.top for group in self.groups]
        return tops + [self.bottom] + ([RING_NET] if self.bottom != RING_NET else [])

    def value_ff(self, group):
        return group.units * unit_ff(self.side_um)


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def check_side(side):
    if not isinstance(side, (int, float)) or isinstance(side, bool):
        raise ValueError(f"side_um: {side!r} is no length in um")
    if side < SIDE_MIN_UM:
        raise ValueError(f"side_um: {side} um is below {SIDE_MIN_UM} um, the smallest square unit whose MIM "
                         f"holds the kit's 1.3 um2 (MIM.f) on the {kit.GRID_UM} um grid")
    if unit_ff(side) > UNIT_MAX_FF:
        raise ValueError(f"side_um: {side} um gives a unit of {unit_ff(side) / 1000:.4f} pF, above the kit's "
                         f"{UNIT_MAX_FF / 1000:g} pF (at most {SIDE_MAX_UM} um)")
    kit.check_grid("side_um", side)


def check_net(field, net):
    if not isinstance(net, str) or not PORT_NAME.fullmatch(net):
        raise ValueError(f"{field}: {net!r} is no legal port name (a letter followed by at most 31 letters, "
                         f"digits or underscores)")


def check_groups(params):
    groups = params.groups
    if not isinstance(groups, tuple) or not groups:
        raise ValueError("groups: give a tuple of at least one Group")
    if len(groups) > MAX_GROUPS:
        raise ValueError(f"groups: {len(groups)} groups, where at most {MAX_GROUPS} fit, because each row "
                         f"reaches only the two TopMetal1 channels beside it")
    names, tops = set(), {}
    for group in groups:
        if not isinstance(group, Group):
            raise ValueError(f"groups: {group!r} is no Group")
        if not isinstance(group.name, str) or not PORT_NAME.fullmatch(group.name):
            raise ValueError(f"groups: name {group.name!r} must be a letter followed by at most 31 letters, "
                             f"digits or underscores")
        if group.name in names:
            raise ValueError(f"groups: the name {group.name!r} is used twice, and each group needs its own")
        names.add(group.name)
        field = f"groups.{group.name}"
        if not isinstance(group.units, int) or isinstance(group.units, bool) or group.units < 1:
            raise ValueError(f"{field}.units: {group.units!r} must be a whole number of at least 1")
        check_net(f"{field}.top", group.top)
        if group.top == params.bottom:
            raise ValueError(f"{field}.top: {group.top!r} is also the bottom net, which shorts the unit")
        if group.top == RING_NET:
            raise ValueError(f"{field}.top: {RING_NET!r} is the guard ring's net")
        if group.top in tops:
            raise ValueError(f"{field}.top: {group.top!r} is also the top net of group "
                             f"{tops[group.top]!r}")
        tops[group.top] = group.name
    count = sum(group.units for group in groups)
    if count != params.units:
        raise ValueError(f"groups: {count} units do not fill the {params.rows} x {params.columns} array of "
                         f"{params.units}")


def check_centroid(params):
    odd = [group for group in params.groups if group.units % 2]
    centre = params.units % 2 == 1
    if len(odd) > (1 if centre else 0):
        listed = " and ".join(f"{group.name} ({group.units})" for group in odd)
        raise ValueError(f"groups: {listed} have odd unit counts, but a common centroid needs every group's "
                         f"count even, except one group that takes the centre unit when rows and columns "
                         f"are both odd")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def mirror(rows, columns, row, column):
    return rows - 1 - row, columns - 1 - column


def lower_half(rows, columns):
    """Cells before their mirror image through the centre, in serpentine order."""
    cells = []
    for row in range(rows):
        order = range(columns) if row % 2 == 0 else reversed(range(columns))
        for column in order:
            if (row, column) < mirror(rows, columns, row, column):
                cells.append((row, column))
    return cells


def core(params):
    """Group name of each unit, bottom row first; ratioed groups in point-symmetric pairs."""
    rows, columns = params.rows, params.columns
    if not params.ratioed:
        return [[params.groups[0].name] * columns for _ in range(rows)]

    grid = [[None] * columns for _ in range(rows)]
    half = lower_half(rows, columns)
    pairs = [group.units // 2 for group in params.groups]
    placed = [0] * len(pairs)
    for position, (row, column) in enumerate(half):
        deficits = [(position + 1) * count / len(half) - done for count, done in zip(pairs, placed)]
        index = max(range(len(pairs)), key=lambda item: (deficits[item], -item))
        placed[index] += 1
        name = params.groups[index].name
        grid[row][column] = name
        other_row, other_column = mirror(rows, columns, row, column)
        grid[other_row][other_column] = name
    if rows * columns % 2:
        odd = next(group for group in params.groups if group.units % 2)
        grid[rows // 2][columns // 2] = odd.name
    return grid


def placement(params):
    """core() inside a border of dummies (None) when the array has its dummy ring."""
    grid = core(params)
    if not params.dummy_ring:
        return grid
    border = [None] * (params.columns + 2)
    return [border] + [[None] + row + [None] for row in grid] + [list(border)]


def dummy_total(params):
    return sum(name is None for row in placement(params) for name in row)


def dummy_rails(params):
    """Dummies by the net that holds both their plates."""
    return {params.bottom: dummy_total(params)}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _size(params):
    return f"w={params.side_um:g}u l={params.side_um:g}u"


def schematic(params):
    """Subcircuit from the parameter set alone: each group one device, top plate first; dummies left out."""
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for group in params.groups:
        lines.append(f"X{group.name} {group.top} {params.bottom} {MODEL} {_size(params)} m={group.units}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def cdl(params):
    """The kit deck's view, each bar of the ring a ptap1 device.

    The deck keeps a shorted MOS dummy, whose bulk is on the substrate, but
    purges a MIM with both plates on one net from the layout before it
    compares (purge_devices in rfmos_model_mapping.lvs), so the dummies stay
    out of this view as well."""
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    for group in params.groups:
        lines.append(f"C{group.name} {group.top} {params.bottom} {MODEL} {_size(params)} m={group.units}")
    lines += ring_lines(*Frame(params).ring_size)
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Layout frame
# ----------------------------------------------------------------------------

def pad_overhang(side):
    """TopMetal1 pad beyond the MIM: the PCell's own at worst, more where TM1.a needs the width."""
    return max(PAD_OVERHANG, math.ceil((TM1_WIDTH - side) / 2 / kit.GRID_UM - 1e-6) * kit.GRID_UM)


@dataclass(frozen=True)
class Unit:
    group: object
    row: int
    column: int
    x: float
    y: float


@dataclass(frozen=True)
class Track:
    group: object
    x0: float
    x1: float
    y: float


class Frame:
    """Units, TopMetal1 channels and spines, Metal5 plate and ring, in um with the first MIM at the origin."""

    def __init__(self, params):
        self.params = params
        side = params.side_um
        self.overhang = overhang = pad_overhang(side)
        if params.ratioed:
            gap_x = max(2 * PCELL_MARGIN, TM1_SPACE + 2 * overhang)
            gap_y = max(2 * PCELL_MARGIN, TM1_WIDTH + 2 * (TM1_SPACE + overhang))
        else:
            gap_x = gap_y = 2 * PCELL_MARGIN
        self.gap = (kit.snap(gap_x), kit.snap(gap_y))
        self.pitch = (side + self.gap[0], side + self.gap[1])
        self.grid = placement(params)
        self.border = 1 if params.dummy_ring else 0

        self.units = []
        for row, names in enumerate(self.grid):
            for column, name in enumerate(names):
                group = next((item for item in params.groups if item.name == name), None)
                self.units.append(Unit(group, row, column, column * self.pitch[0], row * self.pitch[1]))

        columns = len(self.grid[0])
        self.mim_box = (0.0, 0.0, (columns - 1) * self.pitch[0] + side, (len(self.grid) - 1) * self.pitch[1] + side)
        reach = TIE_REACH if params.dummy_ring else overhang
        self.array_x = (self.mim_box[0] - reach, self.mim_box[2] + reach)
        self.tracks = self._tracks() if params.ratioed else []
        self.spines = self._spines()

        self.plates, self.taps = self._plates()
        shapes = self.plates + list(self.spines.values())
        shapes += [(track.x0, track.y - TM1_WIDTH / 2, track.x1, track.y + TM1_WIDTH / 2) for track in self.tracks]
        left = min([self.array_x[0]] + [shape[0] for shape in shapes])
        low = min(shape[1] for shape in shapes)
        right = max([self.array_x[1]] + [shape[2] for shape in shapes])
        top = max(shape[3] for shape in shapes)
        outer = CLEARANCE + RING_WIDTH_UM
        self.ring = tuple(kit.snap(value) for value in (left - outer, low - outer, right + outer, top + outer))

    @property
    def ring_size(self):
        x0, y0, x1, y1 = self.ring
        return kit.snap(x1 - x0), kit.snap(y1 - y0)

    def channel_y(self, channel):
        """Centre of the channel below core row `channel`."""
        return (channel + self.border) * self.pitch[1] - self.gap[1] / 2

    def channel_of(self, unit):
        """The channel that a core unit's top plate reaches: the one below when that channel is its group's."""
        row = unit.row - self.border
        below = self.params.groups[row % 2]
        return row if unit.group == below else row + 1

    def _tracks(self):
        """One track in each channel that a unit reaches, from its group's spine to the farthest such unit."""
        reached = {}
        for unit in self.units:
            if unit.group is not None:
                reached.setdefault(self.channel_of(unit), []).append(unit)
        left_spine, right_spine = self._spine_x()
        side, overhang = self.params.side_um, self.overhang
        tracks = []
        for channel, units in sorted(reached.items()):
            group = units[0].group
            if group == self.params.groups[0]:
                span = (left_spine[0], max(unit.x for unit in units) + side + overhang)
            else:
                span = (min(unit.x for unit in units) - overhang, right_spine[1])
            tracks.append(Track(group, *span, kit.snap(self.channel_y(channel))))
        return tracks

    def _plates(self):
        """Metal5 of the bottom net and the spans where it reaches down to the ring.

        A single group gets one sheet. Where tracks run, the sheet is cut along
        the channels to keep the tracks off the bottom plate, whose capacitance
        would not follow the unit count, and a bridge at each side joins the rows."""
        side, dummies = self.params.side_um, self.params.dummy_ring
        x0, y0, x1, y1 = self.mim_box
        if not self.params.ratioed:
            sheet = (x0 - PCELL_MARGIN, y0 - PCELL_MARGIN, x1 + PCELL_MARGIN, y1 + PCELL_MARGIN)
            return [sheet], [(sheet[0], sheet[2])]

        outer = TIE_METAL5 if dummies else PCELL_MARGIN + BRIDGE
        rows = len(self.grid)
        bands = []
        for row in range(rows):
            below = outer if dummies and row == 0 else PCELL_MARGIN
            above = outer if dummies and row == rows - 1 else PCELL_MARGIN
            bottom = row * self.pitch[1]
            bands.append((x0 - outer, bottom - below, x1 + outer, bottom + side + above))
        low, high = bands[0][1], bands[-1][3]
        sides = [(x0 - outer, x0 - PCELL_MARGIN), (x1 + PCELL_MARGIN, x1 + outer)]
        return bands + [(left, low, right, high) for left, right in sides], sides

    def _spine_x(self):
        left = self.array_x[0] - TM1_SPACE
        right = self.array_x[1] + TM1_SPACE
        return (left - TM1_WIDTH, left), (right, right + TM1_WIDTH)

    def _spines(self):
        spines = {}
        for group, (x0, x1) in zip(self.params.groups, self._spine_x()):
            ys = [track.y for track in self.tracks if track.group == group]
            if ys:
                spines[group.name] = (x0, min(ys) - TM1_WIDTH / 2, x1, max(ys) + TM1_WIDTH / 2)
        return spines


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _pad(frame, unit):
    side, overhang = frame.params.side_um, frame.overhang
    return unit.x - overhang, unit.y - overhang, unit.x + side + overhang, unit.y + side + overhang


def _stub(canvas, frame, unit, pad):
    """TopMetal1 from a unit's pad across the channel gap to its group's track."""
    y = frame.channel_y(frame.channel_of(unit))
    if y < pad[1]:
        canvas.rect("TopMetal1", pad[0], y, pad[2], pad[1])
    else:
        canvas.rect("TopMetal1", pad[0], pad[3], pad[2], y)


def _tie(canvas, frame, unit, pad):
    """Both plates of a dummy on the bottom net: its pad reaches out over TopVia1 to the Metal5 plate."""
    side = frame.params.side_um
    if unit.row in (0, len(frame.grid) - 1):
        outward = -1 if unit.row == 0 else 1
        edge = unit.y if outward < 0 else unit.y + side
        near, far = edge + outward * TOPVIA_TO_MIM, edge + outward * TIE_REACH
        canvas.rect("TopMetal1", pad[0], edge, pad[2], far)
        canvas.cut_row("TopVia1", min(near, near + outward * TOPVIA), pad[0] + TOPVIA, pad[2] - TOPVIA,
                       TOPVIA, TOPVIA_SPACE)
    else:
        outward = -1 if unit.column == 0 else 1
        edge = unit.x if outward < 0 else unit.x + side
        near, far = edge + outward * TOPVIA_TO_MIM, edge + outward * TIE_REACH
        canvas.rect("TopMetal1", edge, pad[1], far, pad[3])
        centre = near + outward * TOPVIA / 2
        canvas.cut_column("TopVia1", centre, pad[1] + TOPVIA, pad[3] - TOPVIA, TOPVIA, TOPVIA_SPACE)


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    frame = Frame(params)
    side = params.side_um
    unit_cell = kit.pcell(layout, PCELL, w=f"{side:g}u", l=f"{side:g}u")

    # units with their pads, stubs and dummy ties
    for unit in frame.units:
        canvas.place(unit_cell, unit.x, unit.y)
        pad = _pad(frame, unit)
        canvas.rect("TopMetal1", *pad)
        if unit.group is None:
            _tie(canvas, frame, unit, pad)
        elif params.ratioed:
            _stub(canvas, frame, unit, pad)
        canvas.devices.append({"kind": MODEL, "group": unit.group.name if unit.group else None,
                               "x_um": unit.x + side / 2, "y_um": unit.y + side / 2})

    # bottom plate
    plates = [canvas.rect("Metal5", *plate) for plate in frame.plates]

    # top plates: one sheet, or tracks and spines of each group
    if params.ratioed:
        for track in frame.tracks:
            canvas.rect("TopMetal1", track.x0, track.y - TM1_WIDTH / 2, track.x1, track.y + TM1_WIDTH / 2)
        for group in params.groups:
            spine = canvas.rect("TopMetal1", *frame.spines[group.name])
            canvas.port(group.top, "TopMetal1", spine, "inout")
    else:
        x0, y0, x1, y1 = frame.mim_box
        overhang = frame.overhang
        sheet = canvas.rect("TopMetal1", x0 - overhang, y0 - overhang, x1 + overhang, y1 + overhang)
        canvas.port(params.groups[0].top, "TopMetal1", sheet, "inout")

    # ring, and the plate down to it when the bottom net is the ring's
    ring_x0, ring_y0, ring_x1, ring_y1 = frame.ring
    bar = ptap_ring(canvas, ring_x0, ring_y0, ring_x1, ring_y1)
    if params.bottom == RING_NET:
        bottom = min(plate[1] for plate in frame.plates)
        for left, right in frame.taps:
            canvas.rect("Metal5", left, ring_y0, right, bottom)
            count = max(1, int((right - left - 2 * STACK_MARGIN) / STACK_PITCH + 1e-9) + 1)
            start = kit.snap((left + right - (count - 1) * STACK_PITCH) / 2)
            for index in range(count):
                canvas.via_stack(start + index * STACK_PITCH, ring_y0 + RING_WIDTH_UM / 2, 1, 5, pad=VIA_PAD)
    else:
        direction = "supply" if params.bottom in SUPPLIES else "inout"
        canvas.port(params.bottom, "Metal5", plates[-1], direction)
    canvas.port(RING_NET, "Metal1", bar, "supply")
    return canvas
