# ============================================================================
# cases.py: drawn ring, well and device cases for the layout checks
# ============================================================================

# Plain rectangles only, with no PCell, so that each case can place a ring
# edge or a channel to the grid step it needs. The poly stops at the Activ
# edge and pSD at the ring's own edge, so that a channel can be brought up to
# the hole's edge without other shapes crossing into the ring. A device with
# named nets carries its poly on past the Activ to a gate contact, and each
# named terminal gets a contact, a Metal1 pad and a label.

import klayout.db as db

from goose_bias import kit

PSD_OVER_ACTIV = 0.0
DEVICE_WIDTH   = 1.0
DEVICE_LENGTH  = 0.5
SD_EXTENSION   = 0.34
GATE_EXTENSION = 0.5
PAD_ENCLOSURE  = 0.05


def box(x0, y0, x1, y1):
    return db.Box(kit.um(x0), kit.um(y0), kit.um(x1), kit.um(y1))


def frame(x0, y0, x1, y1, width):
    outer = db.Region(box(x0, y0, x1, y1))
    return outer - db.Region(box(x0 + width, y0 + width, x1 - width, y1 - width))


class Case:
    """A layout of ptap rings, NWells, devices and cuts, written as one GDS cell."""

    def __init__(self, name):
        self.name = name
        self.shapes = {layer: db.Region() for layer in ("Activ", "pSD", "NWell", "Metal1", "Cont", "GatPoly")}
        self.cuts = {layer: db.Region() for layer in self.shapes}
        self.labels = []

    def ring(self, x0, y0, x1, y1, width, contacts=("left", "right", "bottom", "top")):
        """A ptap ring whose outer Activ edge is the box, with one contact in the middle of each bar."""
        self.shapes["Activ"] += frame(x0, y0, x1, y1, width)
        self.shapes["Metal1"] += frame(x0, y0, x1, y1, width)
        grown = PSD_OVER_ACTIV
        self.shapes["pSD"] += frame(x0 - grown, y0 - grown, x1 + grown, y1 + grown, width + 2 * grown)
        middle_x, middle_y, half = kit.snap((x0 + x1) / 2), kit.snap((y0 + y1) / 2), kit.CONT_SIZE / 2
        centres = {"left": (x0 + width / 2, middle_y), "right": (x1 - width / 2, middle_y),
                   "bottom": (middle_x, y0 + width / 2), "top": (middle_x, y1 - width / 2)}
        for side in contacts:
            x, y = (kit.snap(value) for value in centres[side])
            self.shapes["Cont"].insert(box(x - half, y - half, x + half, y + half))

    def device(self, x, y, gate=None, source=None, drain=None, kind="nmos"):
        """A device whose channel's lower left corner is at x, y; a pmos also needs a well around it."""
        activ = box(x - SD_EXTENSION, y, x + DEVICE_LENGTH + SD_EXTENSION, y + DEVICE_WIDTH)
        self.shapes["Activ"].insert(activ)
        self.shapes["GatPoly"].insert(box(x, y, x + DEVICE_LENGTH, y + DEVICE_WIDTH))
        if kind == "pmos":
            self.shapes["pSD"].insert(activ)

        # terminals
        if gate:
            top = y + DEVICE_WIDTH + GATE_EXTENSION
            self.shapes["GatPoly"].insert(box(x, y + DEVICE_WIDTH, x + DEVICE_LENGTH, top))
            self.pad(x + DEVICE_LENGTH / 2, top - kit.CONT_POLY_ENCLOSURE - kit.CONT_SIZE / 2, gate)
        for net, centre in ((source, x - SD_EXTENSION / 2), (drain, x + DEVICE_LENGTH + SD_EXTENSION / 2)):
            if net:
                self.pad(centre, y + DEVICE_WIDTH / 2, net)

    def pad(self, x, y, net):
        """A contact with a Metal1 pad over it, labelled with the net's name, centred at x, y."""
        half = kit.CONT_SIZE / 2
        self.shapes["Cont"].insert(box(x - half, y - half, x + half, y + half))
        half += PAD_ENCLOSURE
        self.shapes["Metal1"].insert(box(x - half, y - half, x + half, y + half))
        self.labels.append((net, x, y))

    def well(self, x0, y0, x1, y1):
        self.shapes["NWell"].insert(box(x0, y0, x1, y1))

    def bar(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(box(x0, y0, x1, y1))

    def cut(self, layers, x0, y0, x1, y1):
        for layer in layers:
            self.cuts[layer].insert(box(x0, y0, x1, y1))

    def write(self, path, extra_layer=None):
        layout = db.Layout()
        layout.dbu = kit.DBU_UM
        cell = layout.create_cell(self.name)
        for layer, region in self.shapes.items():
            cell.shapes(layout.layer(*kit.LAYERS[layer])).insert((region - self.cuts[layer]).merged())
        labels = cell.shapes(layout.layer(kit.LAYERS["Metal1"][0], kit.LABEL_PURPOSE))
        for net, x, y in self.labels:
            labels.insert(db.Text(net, db.Trans(db.Point(kit.um(x), kit.um(y)))))
        if extra_layer:
            cell.shapes(layout.layer(*extra_layer)).insert(box(0, 0, 1, 1))
        layout.write(str(path))
        return str(path)


def guarded(name, width=0.88, device_at=(2.0, 2.0), size=6.0):
    """One ring of the given width around one device."""
    case = Case(name)
    case.ring(0, 0, size, size, width)
    case.device(*device_at)
    return case
