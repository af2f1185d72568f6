# ============================================================================
# guard_ring.py: closed ptap1 rings and ntap1 well taps
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit, views

RING_WIDTH_UM = 0.88
METAL_INSET_UM = 0.0
SEAM_GAP_UM = 0.1
PSD_OVER_ACTIV_UM = 0.03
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
# Tap figures
# ----------------------------------------------------------------------------

def _grid_steps(value):
    return int(round(value / kit.GRID_UM))


def tap_figures(width_um, height_um):
    """Area (um2) and perimeter (um) of a rectangular tap, counted on the grid."""
    step = kit.GRID_UM
    width, height = _grid_steps(width_um), _grid_steps(height_um)
    return width * height * step * step, 2 * (width + height) * step


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def ring_bars(x0, y0, x1, y1, width=RING_WIDTH_UM):
    """The four ptap1 bars of a ring: left, bottom, width and height (um)."""
    side = y1 - y0 - 2 * width - 2 * SEAM_GAP_UM
    return [
        (x0, y0, x1 - x0, width),
        (x0, y1 - width, x1 - x0, width),
        (x0, y0 + width + SEAM_GAP_UM, width, side),
        (x1 - width, y0 + width + SEAM_GAP_UM, width, side),
    ]


def ptap_ring(canvas, x0, y0, x1, y1, width=RING_WIDTH_UM):
    """A ptap1 ring whose outer Activ edge is the box; returns its bottom Metal1 bar."""
    for left, bottom, size_x, size_y in ring_bars(x0, y0, x1, y1, width):
        tap = kit.pcell(canvas.layout, "ptap1", w=f"{size_x:.3f}u", l=f"{size_y:.3f}u")
        canvas.place(tap, left, bottom)

    # Each PCell centres its own contacts, so the side bars stop short of the
    # end bars to keep contacts apart across a seam, and plain p+ closes the gap.
    for x in (x0, x1 - width):
        for y in (y0 + width, y1 - width - SEAM_GAP_UM):
            canvas.rect("Activ", x, y, x + width, y + SEAM_GAP_UM)
            canvas.rect("pSD", x - PSD_OVER_ACTIV_UM, y, x + width + PSD_OVER_ACTIV_UM, y + SEAM_GAP_UM)

    # Metal1 over the whole ring, wider than any PCell's own Metal1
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
    head = max(length, GATE_HEAD_MIN_UM)
    head_left = kit.snap_down(x + 0.34 - (head - length) / 2)
    canvas.rect("GatPoly", x + 0.34, top, x + 0.34 + length, top + 0.18)
    canvas.rect("GatPoly", head_left, top + 0.18, head_left + head, top + 0.48)
    first, last = canvas.cut_row("Cont", top + 0.25, head_left + kit.CONT_POLY_ENCLOSURE,
                                 head_left + head - kit.CONT_POLY_ENCLOSURE, kit.CONT_SIZE, kit.CONT_SPACE)
    centre = (first + last) / 2
    pad = max(last - first + 0.1, GATE_METAL_MIN_UM)
    gate = canvas.rect("Metal1", centre - pad / 2, top + 0.2, centre + pad / 2, top + 0.46)
    # source and drain stripes, lengthened below narrow devices for Metal1 area
    bottom = min(y, top - STRIPE_MIN_UM)
    source = canvas.rect("Metal1", x + 0.07, bottom, x + 0.23, top)
    drain = canvas.rect("Metal1", x + length + 0.45, bottom, x + length + 0.61, top)
    return source, drain, gate


def _outline(params):
    """Device origin, well box and ring box (um), from the parameter set."""
    width, length = params.device_width_um, params.device_length_um
    inner = params.ring_width_um + CLEARANCE_UM
    active_length = length + 0.68
    outline = {"active_length": active_length, "well": None}

    if params.device == "pmos":
        well_top = inner + 0.6 + width + 0.9
        well_right = inner + 2 * WELL_ENCLOSURE_UM + WELL_TAP_WIDTH_UM + TAP_TO_DEVICE_UM + active_length
        outline["well"] = (inner, inner, well_right, well_top)
        outline["device"] = (inner + WELL_ENCLOSURE_UM + WELL_TAP_WIDTH_UM + TAP_TO_DEVICE_UM, inner + 0.6)
        content_right, content_top = well_right, well_top
    else:
        outline["device"] = (inner, inner + 0.2)
        content_right, content_top = inner + active_length, inner + 0.2 + width + 0.48

    outline["ring"] = (content_right + CLEARANCE_UM + params.ring_width_um,
                       content_top + CLEARANCE_UM + params.ring_width_um)
    return outline


def build(layout, params):
    from goose_bias.draw import Canvas

    canvas = Canvas(layout, params.name)
    outline = _outline(params)

    if outline["well"]:
        tap = well_tap(canvas, *outline["well"])
        canvas.port("VDD", "Metal1", tap, "supply")

    device_x, device_y = outline["device"]
    source, drain, gate = guarded_device(canvas, params.device, params.device_width_um,
                                         params.device_length_um, device_x, device_y)
    canvas.port("S", "Metal1", source, "inout")
    canvas.port("D", "Metal1", drain, "inout")
    canvas.port("G", "Metal1", gate, "input")
    canvas.devices.append({"kind": params.device, "x_um": device_x + outline["active_length"] / 2,
                           "y_um": device_y + params.device_width_um / 2})

    bar = ptap_ring(canvas, 0.0, 0.0, *outline["ring"], params.ring_width_um)
    canvas.port("VSS", "Metal1", bar, "supply")
    return canvas


def schematic(params):
    """Subcircuit from the parameter set alone; the ring and the well tap are wires."""
    bulk = "VDD" if params.device == "pmos" else "VSS"
    return (f".subckt {params.name} {' '.join(params.ports)}\n"
            f"XM1 D G S {bulk} {DEVICES[params.device]} w={params.device_width_um:g}u "
            f"l={params.device_length_um:g}u ng=1 m=1\n"
            f".ends {params.name}\n")


def dummy_count(params):
    """The guarded device stands alone, without dummies."""
    return 0


def ring_lines(width_um, height_um, ring_um=RING_WIDTH_UM):
    """CDL lines of a ring's four ptap1 bars, each a device of its own to the kit's deck."""
    return [views.tap_line(f"RRING{index}", "VSS", "sub", "ptap1", *tap_figures(size_x, size_y))
            for index, (_, _, size_x, size_y) in enumerate(ring_bars(0.0, 0.0, width_um, height_um, ring_um))]


def cdl(params):
    """The kit deck's view: each bar of the ring is a ptap1 device and the well tap an ntap1 device."""
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    bulk = "well" if params.device == "pmos" else "sub"
    lines.append(views.mos_line("M1", "D", "G", "S", bulk, DEVICES[params.device],
                                params.device_width_um, params.device_length_um))
    outline = _outline(params)
    if outline["well"]:
        _, bottom, _, top = outline["well"]
        height = top - bottom - 2 * WELL_ENCLOSURE_UM
        lines.append(views.tap_line("RWELL", "VDD", "well", "ntap1", *tap_figures(WELL_TAP_WIDTH_UM, height)))
    lines += ring_lines(*outline["ring"], params.ring_width_um)
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"
