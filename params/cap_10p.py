# ============================================================================
# cap_10p.py: integrating capacitor C2, 10 pF in parallel
# ============================================================================

from goose_bias.primitives.cap_array import CapArray, Group

# Four 2.5 pF units of 40.77 um: 1.5 fF/um2 x 1662.19 um2 plus 0.04 fF/um x
# 163.08 um makes 2499.81 fF a unit, 9999.25 fF in all.
PARAMS = CapArray(
    name    = "cap_10p",
    side_um = 40.77,
    rows    = 2,
    columns = 2,
    groups  = (Group("C2", units=4, top="TOP"),),
)
