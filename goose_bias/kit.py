# ============================================================================
# kit.py: SG13G2 layers, rules and PCell access
# ============================================================================

import math
import os

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU_UM = 0.001
GRID_UM = 0.005

# ----------------------------------------------------------------------------
# Layers (layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "nSDBlock":  (7, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "TRANS":     (26, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "EmWind":    (33, 0),
    "MIM":       (36, 0),
    "Substrate": (40, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
    "Vmim":      (129, 0),
}

PIN_PURPOSE = 2
LABEL_PURPOSE = 25

# The kit's filler draws its fill on these layers at one purpose
FILL_PURPOSE = 22
FILL_LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
               "TopMetal1": 126, "TopMetal2": 134}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# ----------------------------------------------------------------------------
# Rules used by the generators (um)
# ----------------------------------------------------------------------------

CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_POLY_ENCLOSURE = 0.07
CONT_POLY_TO_ACTIV = 0.14
VIA_SIZE = 0.19
VIA_SPACE = 0.22
POLY_SPACE = 0.18
POLY_ENDCAP = 0.18
METAL1_SPACE = 0.18
METAL_SPACE = 0.21

# ----------------------------------------------------------------------------
# Device limits of the PCells
# ----------------------------------------------------------------------------

MOS_WIDTH_UM = (0.15, 10.0)
MOS_LENGTH_UM = (0.13, 10.0)
TAP_SIDE_MIN_UM = 0.78

# MIM.gR of the kit's DRC deck (Mim_gR in sg13g2_tech_default.json): the most
# MIM area that a chip may carry. The deck sums the MIM of whatever layout it
# is given, so a cell alone must keep it.
MIM_TOTAL_MAX_UM2 = 174800.0

# Below this width the MOS PCells draw a widened source and drain, which the
# primitives' gate pads do not clear.
MOS_RECTANGLE_WIDTH_UM = 0.3


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit: {kit!r} is not a kit of this library (only {KIT!r})")


def check_range(field, value, limits, unit="um"):
    low, high = limits
    if not low <= value <= high:
        raise ValueError(f"{field}: {value} {unit} is outside the kit's limits {low} to {high} {unit}")


def check_mos(prefix, width, length, separator="_"):
    width_field, length_field = f"{prefix}{separator}width_um", f"{prefix}{separator}length_um"
    check_range(width_field, width, MOS_WIDTH_UM)
    check_range(length_field, length, MOS_LENGTH_UM)
    if width < MOS_RECTANGLE_WIDTH_UM:
        raise ValueError(f"{width_field}: {width} um is below the {MOS_RECTANGLE_WIDTH_UM} um "
                         f"from which the PCell draws a plain rectangle of Activ")
    check_grid(width_field, width)
    check_grid(length_field, length)


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) <= 1e-6


def check_grid(field, value):
    if not on_grid(value):
        raise ValueError(f"{field}: {value} um is off the {GRID_UM} um grid")


def klayout_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, KIT, "libs.tech", "klayout")


def um(value):
    """Database units of a length in um, snapped to the manufacturing grid."""
    return int(round(value / GRID_UM)) * int(round(GRID_UM / DBU_UM))


def snap(value):
    """A coordinate in um on the nearest grid point."""
    return round(value / GRID_UM) * GRID_UM


def snap_down(value):
    """A coordinate in um on the grid point at or below it."""
    return math.floor(value / GRID_UM + 1e-6) * GRID_UM


def pcell(layout, name, **params):
    """One SG13_dev PCell variant; parameters are strings with units, as the kit expects."""
    cell = layout.create_cell(name, PCELL_LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {PCELL_LIBRARY}.{name} is not available: run under klayout -zz "
                           f"with KLAYOUT_PATH={klayout_path()}")
    return cell
