# ============================================================================
# draw.py: rectangles, contacts, vias and port labels
# ============================================================================

import klayout.db as db

from goose_bias import kit
from goose_bias.kit import um


def cut_starts(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred on the grid, at least one."""
    # The tolerance keeps an exact fit from losing a cut to float rounding
    count = max(1, int((high - low + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space

    # A centre half a grid step off would round the two edges of each cut apart
    start = kit.snap_down((low + high - span) / 2)
    return [start + index * (size + space) for index in range(count)]


class Canvas:
    """A cell with its layout, its ports and its record of placed devices."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.devices = []
        self._layers = {}

    def layer(self, name, purpose=None):
        number, datatype = kit.LAYERS[name]
        key = (number, datatype if purpose is None else purpose)
        if key not in self._layers:
            self._layers[key] = self.layout.layer(*key)
        return self._layers[key]

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def place(self, child, x, y, rotation=0):
        trans = db.Trans(rotation, False, um(x), um(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    # ------------------------------------------------------------------------
    # Contacts and vias
    # ------------------------------------------------------------------------

    def adopt(self, child, x, y, part):
        """Place a part's canvas at x, y and take its devices into this record."""
        self.place(child.cell, x, y)
        for device in child.devices:
            self.devices.append(dict(device, part=part, x_um=device["x_um"] + x, y_um=device["y_um"] + y))

    def cut_column(self, layer, x, y0, y1, size, space):
        """Cuts of one size centred on x, spread evenly between y0 and y1; returns their span."""
        starts = cut_starts(y0, y1, size, space)
        for bottom in starts:
            self.rect(layer, x - size / 2, bottom, x + size / 2, bottom + size)
        return starts[0], starts[-1] + size

    def cut_row(self, layer, y, x0, x1, size, space):
        """Cuts of one size with their bottom on y, spread evenly between x0 and x1; returns their span."""
        starts = cut_starts(x0, x1, size, space)
        for left in starts:
            self.rect(layer, left, y, left + size, y + size)
        return starts[0], starts[-1] + size

    def via(self, layer, x, y):
        x, y = kit.snap(x), kit.snap(y)
        half = kit.VIA_SIZE / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via_stack(self, x, y, bottom, top, pad):
        """Vias from Metal<bottom> up to Metal<top>, with square pads between."""
        half = pad / 2
        for level in range(bottom, top):
            self.via(f"Via{level}", x, y)
            if level > bottom:
                self.rect(f"Metal{level}", x - half, y - half, x + half, y + half)

    def move_to_origin(self):
        """Shift the cell, its ports and its record so that the lower left corner is at 0, 0."""
        box = self.cell.bbox()
        shift = db.Trans(-box.left, -box.bottom)
        self.cell.transform(shift)
        for port in self.ports.values():
            port["box"] = port["box"].transformed(shift)
        for device in self.devices:
            device["x_um"] -= box.left * kit.DBU_UM
            device["y_um"] -= box.bottom * kit.DBU_UM

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    def port(self, name, metal, box, direction):
        """A port: pin shape and label text on the metal, in this top cell."""
        self.cell.shapes(self.layer(metal, kit.PIN_PURPOSE)).insert(box)
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(metal, kit.LABEL_PURPOSE)).insert(text)
        self.ports[name] = {"metal": metal, "box": box, "direction": direction}
