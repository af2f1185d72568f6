# ============================================================================
# views.py: GDS, SPICE, CDL, LEF and pin list of a cell
# ============================================================================

import os

from goose_bias import kit

LEF_HEADER = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
"""

USE = {"supply": "POWER", "ground": "GROUND"}
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "supply": "INOUT"}


def _um(value):
    return f"{value * kit.DBU_UM:.3f}"


def lef_text(name, width, height, ports, obstructions):
    """A LEF macro; boxes are in database units with the cell's origin at its lower left."""
    lines = [LEF_HEADER.rstrip("\n"), f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;", f"  SIZE {_um(width)} BY {_um(height)} ;"]
    for port_name, port in ports.items():
        box = port["box"]
        use = "GROUND" if port_name.upper().startswith("VSS") else USE.get(port["direction"], "SIGNAL")
        lines += [f"  PIN {port_name}", f"    DIRECTION {LEF_DIRECTION[port['direction']]} ;",
                  f"    USE {use} ;", "    PORT", f"      LAYER {port['metal']} ;",
                  f"        RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;",
                  "    END", f"  END {port_name}"]
    lines.append("  OBS")
    for metal, boxes in obstructions.items():
        if not boxes:
            continue
        lines.append(f"    LAYER {metal} ;")
        for box in boxes:
            lines.append(f"      RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def pins_text(name, ports):
    """Pin list: one row for each port, centre in um."""
    lines = [f"# pins of {name}: port, direction, metal, centre x and y (um)"]
    width = max(len(port_name) for port_name in ports)
    metal_width = max(6, max(len(port["metal"]) for port in ports.values()))
    for port_name, port in ports.items():
        centre = port["box"].center()
        lines.append(f"{port_name:<{width}}  {port['direction']:<6}  {port['metal']:<{metal_width}}  "
                     f"{_um(centre.x):>9}  {_um(centre.y):>9}")
    return "\n".join(lines) + "\n"


def _decimal(value, places):
    return f"{value:.{places}f}".rstrip("0").rstrip(".")


def mos_line(name, drain, gate, source, bulk, model, width_um, length_um, count=1):
    """A CDL M line; the kit's LVS deck reads MOS devices only in this form."""
    return (f"{name} {drain} {gate} {source} {bulk} {model} W={_decimal(width_um, 3)}u "
            f"L={_decimal(length_um, 3)}u M={count}")


def tap_line(name, tie, well, model, area_um2, perimeter_um):
    """A CDL line for a ptap1 or ntap1, which the kit's LVS deck extracts as a device."""
    return f"{name} {tie} {well} {model} A={_decimal(area_um2, 6)}p P={_decimal(perimeter_um, 4)}u"


def obstructions(canvas):
    """Each metal's merged shapes, less the pins, as rectangles."""
    import klayout.db as db

    result = {}
    for metal in kit.METALS:
        region = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(metal))).merged()
        pins = db.Region()
        for port in canvas.ports.values():
            if port["metal"] == metal:
                pins.insert(port["box"])
        region = (region - pins).merged()
        boxes = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]
        result[metal] = sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))
    return result


def write_gds(cell, path):
    """One cell and its children, without KLayout's context records."""
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    cell.layout().write(path, options)


def write_views(canvas, spice, cdl, folder):
    """CELL.gds, CELL.spice, CELL.cdl, CELL.lef and CELL.pins of a built cell, moved to the origin."""
    canvas.move_to_origin()
    cell = canvas.cell
    box = cell.bbox()
    os.makedirs(folder, exist_ok=True)
    base = os.path.join(folder, cell.name)

    write_gds(cell, base + ".gds")
    with open(base + ".spice", "w") as stream:
        stream.write(f"* {cell.name}: written from its parameter set by goose_bias\n")
        stream.write(spice)
    with open(base + ".cdl", "w") as stream:
        stream.write(f"* {cell.name}: written from its parameter set by goose_bias for the kit's LVS deck\n")
        stream.write(cdl)
    with open(base + ".lef", "w") as stream:
        stream.write(lef_text(cell.name, box.width(), box.height(), canvas.ports, obstructions(canvas)))
    with open(base + ".pins", "w") as stream:
        stream.write(pins_text(cell.name, canvas.ports))
