# ============================================================================
# resistor_bank.py: rppd or rhigh segments joined in series
# ============================================================================

import math
import numbers
import re
from dataclasses import dataclass

from goose_bias import kit
from goose_bias.primitives.device_array import PORT_NAME
from goose_bias.primitives.guard_ring import RING_WIDTH_UM, ptap_ring, ring_lines

RAIL = "VSS"

# The bound keeps a mistyped total from drawing for minutes before anything
# fails. Rb, the largest bank of the tile, takes about 50 segments.
MAX_SEGMENTS = 256
MAX_WIDTH_UM = 10.0
MAX_LENGTH_UM = 1000.0

# Segment lengths are set on a 10 nm step. Widths may take any point of the
# kit's 5 nm grid.
STEP_UM = 0.01

# Rounding a segment to the 10 nm step moves it by 5 nm at most, which is
# under 1 % of the shortest segment the PCells allow (0.5 um).
TOLERANCE = 0.01

# Inner nodes of the series chain. An end net of this form is refused.
JOINT = "mid{}"
JOINT_NAME = re.compile(r"mid[0-9]+", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Segment models
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    sheet_ohm: float
    width_offset_um: float
    end_ohm_um: float
    min_width_um: float
    min_length_um: float
    head_um: float
    pad: tuple


# Sheet values of res_typ in libs.tech/ngspice/models/cornerRES.lib. Width
# offsets (weff, and xw of the model card) and rzspec from the rppd and rhigh
# subcircuits of libs.tech/ngspice/models/resistors_mod.lib. Wmin and Lmin
# from libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json. The head
# (implant beyond the body at each end) and the Metal1 pad (its outer and
# inner edge, measured from the end of the body) are those the SG13_dev
# PCells draw.
MODELS = {
    "rppd":  Model(sheet_ohm=260.0,  width_offset_um=0.006, end_ohm_um=35.0, min_width_um=0.5,
                   min_length_um=0.5,  head_um=0.61, pad=(0.43, 0.13)),
    "rhigh": Model(sheet_ohm=1360.0, width_offset_um=-0.04, end_ohm_um=80.0, min_width_um=0.5,
                   min_length_um=0.96, head_um=0.61, pad=(0.41, 0.15)),
}


def segment_ohm(model, width_um, length_um):
    """Value of one straight segment (b = 0) at the typical corner and 27 C.

    The subcircuit hands W = w + offset to the r3_cmc card, whose xw adds the
    same offset once more, so the body sees twice the offset. Each of the two
    ends adds rzspec / w. An ngspice run of res_typ gave 2639.17 ohm for rppd
    w = 1 um, l = 10 um and 324.13 kOhm for rhigh w = 0.5 um, l = 100 um, as
    this sum does."""
    figures = MODELS[model]
    body = figures.sheet_ohm * length_um / (width_um + 2 * figures.width_offset_um)
    return body + 2 * figures.end_ohm_um / width_um


# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------

# At this gap the pSD, nSD, EXTBlock and SalBlock of neighbouring segments
# abut or overlap, so none of their spacing rules applies between segments.
SEGMENT_GAP    = 0.36
SALBLOCK_SIDE  = 0.2
PAD_INSET      = 0.02
RING_CLEARANCE = 1.0
PORT_TAB       = 0.4


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def _number(field, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{field}: {value!r} is no number of {unit}")


@dataclass(frozen=True)
class ResistorBank:
    name: str
    model: str
    total_ohm: float
    width_um: float
    max_length_um: float
    end_a: str = "A"
    end_b: str = "B"
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.model, str) or self.model not in MODELS:
            raise ValueError(f"model: {self.model!r} is not one of {', '.join(MODELS)}")
        figures = MODELS[self.model]

        _number("total_ohm", self.total_ohm, "ohm")
        if self.total_ohm <= 0:
            raise ValueError(f"total_ohm: {self.total_ohm} ohm must be above 0")

        _number("width_um", self.width_um, "um")
        if self.width_um < figures.min_width_um:
            raise ValueError(f"width_um: {self.width_um} um is below the {self.model} PCell's Wmin "
                             f"{figures.min_width_um} um")
        if self.width_um > MAX_WIDTH_UM:
            raise ValueError(f"width_um: {self.width_um} um is above the bank's bound of {MAX_WIDTH_UM} um")
        kit.check_grid("width_um", self.width_um)

        _number("max_length_um", self.max_length_um, "um")
        if self.max_length_um < figures.min_length_um:
            raise ValueError(f"max_length_um: {self.max_length_um} um is below the {self.model} PCell's Lmin "
                             f"{figures.min_length_um} um")
        if self.max_length_um > MAX_LENGTH_UM:
            raise ValueError(f"max_length_um: {self.max_length_um} um is above the PCell's maximum "
                             f"{MAX_LENGTH_UM} um")

        for field in ("end_a", "end_b"):
            net = getattr(self, field)
            if not isinstance(net, str) or not PORT_NAME.fullmatch(net):
                raise ValueError(f"{field}: {net!r} is no legal port name (a letter followed by at most 31 "
                                 f"letters, digits or underscores)")
            if net.upper() == RAIL:
                raise ValueError(f"{field}: {net!r} is the bank's substrate rail, so tie the end to it "
                                 f"outside the bank")
            if JOINT_NAME.fullmatch(net):
                raise ValueError(f"{field}: {net!r} has the form of the bank's inner nodes (mid1, mid2, ...)")
        if self.end_a.upper() == self.end_b.upper():
            raise ValueError(f"end_b: {self.end_b!r} is also end_a, which shorts the bank")

        self._check_split()

    def _check_split(self):
        figures = MODELS[self.model]
        shortest = segment_ohm(self.model, self.width_um, figures.min_length_um)
        if self.total_ohm < shortest:
            raise ValueError(f"total_ohm: {self.total_ohm} ohm is below one {self.model} segment of the "
                             f"PCell's Lmin {figures.min_length_um} um ({shortest:.1f} ohm at "
                             f"{self.width_um} um wide)")
        count = self.segments
        if count > MAX_SEGMENTS:
            raise ValueError(f"total_ohm: {self.total_ohm} ohm needs {count} segments of at most "
                             f"{self.max_length_um} um, above the bound of {MAX_SEGMENTS} segments")
        exact = self._exact_length(count)
        if exact < figures.min_length_um - 1e-9:
            fewer = math.ceil(self._exact_length(count - 1) / STEP_UM - 1e-6) * STEP_UM
            raise ValueError(f"max_length_um: {self.max_length_um} um splits {self.total_ohm} ohm into "
                             f"{count} segments of {exact:.3f} um, below the PCell's Lmin "
                             f"{figures.min_length_um} um, so give at least {fewer:.2f} um")

    # ------------------------------------------------------------------------
    # Split
    # ------------------------------------------------------------------------

    def _exact_length(self, count):
        figures = MODELS[self.model]
        ends = 2 * figures.end_ohm_um / self.width_um
        return ((self.total_ohm / count - ends) * (self.width_um + 2 * figures.width_offset_um)
                / figures.sheet_ohm)

    @property
    def segments(self):
        """The fewest segments no longer than max_length_um."""
        longest = segment_ohm(self.model, self.width_um, self.max_length_um)
        return max(1, math.ceil(self.total_ohm / longest * (1 - 1e-12)))

    @property
    def segment_length_um(self):
        """Segment length on the 10 nm step, the nearest to the exact split that the limits allow."""
        figures = MODELS[self.model]
        steps = round(self._exact_length(self.segments) / STEP_UM)
        steps = min(steps, math.floor(self.max_length_um / STEP_UM + 1e-6))
        steps = max(steps, round(figures.min_length_um / STEP_UM))
        return round(steps * STEP_UM, 3)

    @property
    def value_ohm(self):
        return self.segments * segment_ohm(self.model, self.width_um, self.segment_length_um)

    @property
    def error(self):
        return self.value_ohm / self.total_ohm - 1

    @property
    def ends(self):
        return (self.end_a, self.end_b)

    @property
    def ports(self):
        return [self.end_a, self.end_b, RAIL]

    def nodes(self, index):
        """The two nodes of segment index, counted from 0 at end_a."""
        names = [self.end_a] + [JOINT.format(joint) for joint in range(1, self.segments)] + [self.end_b]
        return names[index], names[index + 1]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def schematic(params):
    """Subcircuit from the parameter set alone: one device a segment, the tied dummies left out."""
    size = f"w={_um(params.width_um)} l={_um(params.segment_length_um)}"
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for index in range(params.segments):
        first, second = params.nodes(index)
        lines.append(f"XR{index + 1} {first} {second} {RAIL} {params.model} {size} m=1 b=0")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def cdl(params):
    """The kit deck's view: every segment and both dummies on the substrate net, each ring bar a ptap1."""
    size = f"w={_um(params.width_um)} l={_um(params.segment_length_um)} b=0 m=1"
    value = f"{segment_ohm(params.model, params.width_um, params.segment_length_um):.6g}"
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    for index in range(params.segments):
        first, second = params.nodes(index)
        lines.append(f"RR{index + 1} {first} {second} {value} $SUB=sub $[{params.model}] {size}")
    for side in range(2):
        lines.append(f"RDUMMY{side} {RAIL} {RAIL} {value} $SUB=sub $[{params.model}] {size}")
    lines += ring_lines(*Frame(params).ring_size)
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"


def dummy_rails(params):
    return {RAIL: 2}


def dummy_count(params):
    return sum(dummy_rails(params).values())


# ----------------------------------------------------------------------------
# Layout frame
# ----------------------------------------------------------------------------

class Frame:
    """Segment origins and ring size, with the ring's lower left corner at the origin."""

    def __init__(self, params):
        figures = MODELS[params.model]
        self.width = params.width_um
        self.length = params.segment_length_um
        self.pitch = params.width_um + SEGMENT_GAP
        self.count = params.segments + 2
        self.left = RING_WIDTH_UM + RING_CLEARANCE + SALBLOCK_SIDE
        self.bottom = RING_WIDTH_UM + RING_CLEARANCE + figures.head_um
        self.pad = figures.pad
        self.head = figures.head_um

    def x(self, slot):
        return self.left + slot * self.pitch

    @property
    def ring_size(self):
        right = self.x(self.count - 1) + self.width + SALBLOCK_SIDE + RING_CLEARANCE + RING_WIDTH_UM
        top = self.bottom + self.length + self.head + RING_CLEARANCE + RING_WIDTH_UM
        return kit.snap(right), kit.snap(top)

    def pad_box(self, slot, end):
        """Metal1 pad of a segment's bottom (0) or top (1) end: left, bottom, right, top."""
        outer, inner = self.pad
        left, right = self.x(slot) + PAD_INSET, self.x(slot) + self.width - PAD_INSET
        if end == 0:
            return left, self.bottom - outer, right, self.bottom - inner
        top = self.bottom + self.length
        return left, top + inner, right, top + outer


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    frame = Frame(params)
    cell = kit.pcell(layout, params.model, w=f"{params.width_um:.3f}u", l=f"{params.segment_length_um:.3f}u",
                     b=0)
    _check_pcell(canvas, cell, frame, params.model)

    # segments, slot 0 and the last slot being dummies
    for slot in range(frame.count):
        canvas.place(cell, frame.x(slot), frame.bottom)
        dummy = slot in (0, frame.count - 1)
        canvas.devices.append({"kind": params.model, "segment": None if dummy else slot - 1,
                               "x_um": frame.x(slot) + params.width_um / 2,
                               "y_um": frame.bottom + params.segment_length_um / 2})

    # series straps, alternating between the top and bottom ends
    for index in range(params.segments - 1):
        end = 1 if index % 2 == 0 else 0
        left, bottom, _, top = frame.pad_box(index + 1, end)
        _, _, right, _ = frame.pad_box(index + 2, end)
        canvas.rect("Metal1", left, bottom, right, top)

    # ports on tabs that reach out from the end pads
    last_end = 1 if params.segments % 2 else 0
    for net, slot, end in ((params.end_a, 1, 0), (params.end_b, params.segments, last_end)):
        left, bottom, right, top = frame.pad_box(slot, end)
        if end == 0:
            bottom -= PORT_TAB
        else:
            top += PORT_TAB
        box = canvas.rect("Metal1", left, bottom, right, top)
        canvas.port(net, "Metal1", box, "inout")

    # ring, and the dummies tied to its side bars at both ends
    ring_width, ring_height = frame.ring_size
    bar = ptap_ring(canvas, 0.0, 0.0, ring_width, ring_height)
    for end in (0, 1):
        left, bottom, right, top = frame.pad_box(0, end)
        canvas.rect("Metal1", RING_WIDTH_UM, bottom, right, top)
        left, bottom, right, top = frame.pad_box(frame.count - 1, end)
        canvas.rect("Metal1", left, bottom, ring_width - RING_WIDTH_UM, top)
    canvas.port(RAIL, "Metal1", bar, "supply")
    return canvas


def _check_pcell(canvas, cell, frame, model):
    """Stop when the kit's PCell no longer draws the outline and pads that the frame assumes."""
    def edges(box):
        return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))

    drawn = [edges(cell.dbbox())] + sorted(edges(shape.dbox) for shape in
                                           cell.shapes(canvas.layer("Metal1", kit.PIN_PURPOSE)).each())
    origin = (frame.x(0), frame.bottom)
    pads = [tuple(round(value - origin[index % 2], 3) for index, value in enumerate(frame.pad_box(0, end)))
            for end in (0, 1)]
    expected = [(-SALBLOCK_SIDE, -frame.head, frame.width + SALBLOCK_SIDE, frame.length + frame.head)] + pads
    if drawn != [tuple(round(value, 3) for value in box) for box in expected]:
        raise RuntimeError(f"PCell {model} draws its outline and pads at {drawn}, where the bank expects {expected}")
