# ============================================================================
# cap_3p.py: first stage capacitor C1, 3 pF as one unit
# ============================================================================

from goose_bias.primitives.cap_array import CapArray, Group

# One unit of 44.67 um: 1.5 fF/um2 x 1995.41 um2 plus 0.04 fF/um x 178.68 um
# makes 3000.26 fF.
PARAMS = CapArray(
    name    = "cap_3p",
    side_um = 44.67,
    rows    = 1,
    columns = 1,
    groups  = (Group("C1", units=1, top="TOP"),),
)
