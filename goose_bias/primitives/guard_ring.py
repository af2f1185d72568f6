# ============================================================================
# guard_ring.py: closed ptap1 rings and ntap1 well taps
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit

RING_WIDTH_UM = 0.88
METAL_INSET_UM = 0.14
WELL_TAP_WIDTH_UM = 1.0
WELL_ENCLOSURE_UM = 0.5
WELL_TO_RING_UM = 1.0


DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CLEARANCE_UM = 1.0
TAP_TO_DEVICE_UM = 1.0
GATE_HEAD_MIN_UM = 0.3
GATE_METAL_MIN_UM = 0.36
STRIPE_MIN_UM = 0.6


@dataclass(frozen=True)
class GuardRing:
    name: str
    device: str
    device_width_um: float
    device_length_um: float
    ring_width_um: float = RING_WIDTH_UM
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if self.device not in DEVICES:
            raise ValueError(f"device: {self.device!r} is not one of {sorted(DEVICES)}")
        kit.check_mos("device", self.device_width_um, self.device_length_um)
        if self.ring_width_um < kit.TAP_SIDE_MIN_UM:
            raise ValueError(f"ring_width_um: {self.ring_width_um} um is below the ptap1 minimum "
                             f"{kit.TAP_SIDE_MIN_UM} um")
        kit.check_grid("ring_width_um", self.ring_width_um)

    @property
    def ports(self):
        return ["D", "G", "S"] + (["VDD"] if self.device == "pmos" else []) + ["VSS"]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def ptap_ring(canvas, x0, y0, x1, y1, width=RING_WIDTH_UM):
    """A ptap1 ring whose outer Activ edge is the box; returns its bottom Metal1 bar."""
    bars = [
        (x0, y0, x1 - x0, width),
        (x0, y1 - width, x1 - x0, width),
        (x0, y0 + width, width, y1 - y0 - 2 * width),
        (x1 - width, y0 + width, width, y1 - y0 - 2 * width),
    ]
    for left, bottom, size_x, size_y in bars:
        tap = kit.pcell(canvas.layout, "ptap1", w=f"{size_x:.3f}u", l=f"{size_y:.3f}u")
        canvas.place(tap, left, bottom)

    # Metal1 laid over the whole ring, because the PCells stop their Metal1 short of the seams
    inset = METAL_INSET_UM
    canvas.rect("Metal1", x0 + inset, y1 - width + inset, x1 - inset, y1 - inset)
    canvas.rect("Metal1", x0 + inset, y0 + inset, x0 + width - inset, y1 - inset)
    canvas.rect("Metal1", x1 - width + inset, y0 + inset, x1 - inset, y1 - inset)
    return canvas.rect("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + width - inset)


def well_tap(canvas, x0, y0, x1, y1):
    """An NWell over the box with an ntap1 stripe at its left side; returns the tap's Metal1."""
    canvas.rect("NWell", x0, y0, x1, y1)
    left = x0 + WELL_ENCLOSURE_UM
    bottom = y0 + WELL_ENCLOSURE_UM
    height = y1 - y0 - 2 * WELL_ENCLOSURE_UM
    tap = kit.pcell(canvas.layout, "ntap1", w=f"{WELL_TAP_WIDTH_UM:.3f}u", l=f"{height:.3f}u")
    canvas.place(tap, left, bottom)
    inset = METAL_INSET_UM
    return canvas.rect("Metal1", left + inset, bottom + inset, left + WELL_TAP_WIDTH_UM - inset,
                       bottom + height - inset)


def guarded_device(canvas, device, width, length, x, y):
    """A single-finger MOS with its gate contacted above; returns its S, D and G Metal1."""
    cell = kit.pcell(canvas.layout, device, w=f"{width:g}u", l=f"{length:g}u", ng=1)
    canvas.place(cell, x, y)
    top = y + width

    # gate head, widened to hold a contact where the gate is short
    centre = x + 0.34 + length / 2
    head = max(length, GATE_HEAD_MIN_UM)
    canvas.rect("GatPoly", x + 0.34, top, x + 0.34 + length, top + 0.18)
    canvas.rect("GatPoly", centre - head / 2, top + 0.18, centre + head / 2, top + 0.48)
    first, last = canvas.cut_row("Cont", top + 0.25, centre - head / 2 + kit.CONT_POLY_ENCLOSURE,
                                 centre + head / 2 - kit.CONT_POLY_ENCLOSURE, kit.CONT_SIZE, kit.CONT_SPACE)
    pad = max(last - first + 0.1, GATE_METAL_MIN_UM)
    gate = canvas.rect("Metal1", centre - pad / 2, top + 0.2, centre + pad / 2, top + 0.46)
    # source and drain stripes, lengthened below narrow devices for Metal1 area
    bottom = min(y, top - STRIPE_MIN_UM)
    source = canvas.rect("Metal1", x + 0.07, bottom, x + 0.23, top)
    drain = canvas.rect("Metal1", x + length + 0.45, bottom, x + length + 0.61, top)
    return source, drain, gate


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    width, length = params.device_width_um, params.device_length_um
    inner = params.ring_width_um + CLEARANCE_UM
    active_length = length + 0.68

    if params.device == "pmos":
        well_top = inner + 0.6 + width + 0.9
        well_right = inner + 2 * WELL_ENCLOSURE_UM + WELL_TAP_WIDTH_UM + TAP_TO_DEVICE_UM + active_length
        tap = well_tap(canvas, inner, inner, well_right, well_top)
        canvas.port("VDD", "Metal1", tap, "supply")
        device_x = inner + WELL_ENCLOSURE_UM + WELL_TAP_WIDTH_UM + TAP_TO_DEVICE_UM
        device_y = inner + 0.6
        content_right, content_top = well_right, well_top
    else:
        device_x, device_y = inner, inner + 0.2
        content_right, content_top = inner + active_length, device_y + width + 0.48

    source, drain, gate = guarded_device(canvas, params.device, width, length, device_x, device_y)
    canvas.port("S", "Metal1", source, "inout")
    canvas.port("D", "Metal1", drain, "inout")
    canvas.port("G", "Metal1", gate, "input")
    canvas.devices.append({"kind": params.device, "x_um": device_x + active_length / 2,
                           "y_um": device_y + width / 2})

    ring_right = content_right + CLEARANCE_UM + params.ring_width_um
    ring_top = content_top + CLEARANCE_UM + params.ring_width_um
    bar = ptap_ring(canvas, 0.0, 0.0, ring_right, ring_top, params.ring_width_um)
    canvas.port("VSS", "Metal1", bar, "supply")
    return canvas


def schematic(params):
    """Subcircuit from the parameter set alone; the ring and the well tap are wires."""
    bulk = "VDD" if params.device == "pmos" else "VSS"
    return (f".subckt {params.name} {' '.join(params.ports)}\n"
            f"XM1 D G S {bulk} {DEVICES[params.device]} w={params.device_width_um:g}u "
            f"l={params.device_length_um:g}u ng=1 m=1\n"
            f".ends {params.name}\n")
