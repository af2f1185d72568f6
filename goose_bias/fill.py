# ============================================================================
# fill.py: frame a finished tile for the kit's filler
# ============================================================================

import sys

import klayout.db as db

from goose_bias import kit

# The kit's filler scripts fill only the holes of the seal ring on EdgeSeal.
# A tile has no seal ring, so a frame on EdgeSeal is drawn around it for the
# filler run and taken away again afterwards.
EDGE_SEAL   = (39, 0)
FRAME_UM    = 2.0


class FillError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FillError(f"{path}: cannot be read ({error})") from None
    if len(layout.top_cells()) != 1:
        raise FillError(f"{path}: {len(layout.top_cells())} top cells, expected one")
    return layout


def frame(source, target):
    """The layout with an EdgeSeal frame whose hole is the cell's bounding box."""
    layout = read(source)
    top = layout.top_cell()
    if top.bbox().empty():
        raise FillError(f"{source}: the top cell {top.name} is empty")
    hole = top.bbox()
    outer = hole.enlarged(int(round(FRAME_UM / layout.dbu)))
    ring = db.Region(outer) - db.Region(hole)
    layer = layout.layer(*EDGE_SEAL)
    if not top.begin_shapes_rec(layer).at_end():
        raise FillError(f"{source}: already holds shapes on EdgeSeal")
    top.shapes(layer).insert(ring)
    layout.write(target)


def fill_counts(layout):
    top = layout.top_cell()
    counts = {}
    for name, number in kit.FILL_LAYERS.items():
        index = layout.find_layer(number, kit.FILL_PURPOSE)
        counts[name] = 0 if index is None else sum(1 for _ in top.begin_shapes_rec(index).each())
    return counts


def unframe(source, target, bounds):
    """The filled layout without its frame; the filler must have filled every layer."""
    layout = read(source)
    top = layout.top_cell()
    layer = layout.find_layer(*EDGE_SEAL)
    if layer is None:
        raise FillError(f"{source}: no EdgeSeal frame, so this is no framed layout")
    top.shapes(layer).clear()
    empty = [name for name, count in fill_counts(layout).items() if not count]
    if empty:
        raise FillError(f"{source}: the filler left {', '.join(empty)} without fill")
    unfilled = read(bounds)
    original = unfilled.top_cell().bbox()
    if top.bbox() != original:
        raise FillError(f"{source}: the fill reaches beyond the cell, {top.dbbox()} against "
                        f"{original.to_dtype(layout.dbu)}")
    layout.write(target)


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "frame":
            frame(*arguments[1:])
        elif len(arguments) == 4 and arguments[0] == "unframe":
            unframe(*arguments[1:])
        else:
            print("usage: python3 -m goose_bias.fill frame IN OUT | unframe IN OUT UNFILLED", file=sys.stderr)
            return 2
    except FillError as error:
        print(f"fill: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
