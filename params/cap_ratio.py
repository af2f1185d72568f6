# ============================================================================
# cap_ratio.py: 8 to 1 ratioed pair in common centroid
# ============================================================================

from goose_bias.primitives.cap_array import CapArray, Group

# Units of 10 um (151.6 fF); the single CU unit takes the centre.
PARAMS = CapArray(
    name       = "cap_ratio",
    side_um    = 10.0,
    rows       = 3,
    columns    = 3,
    groups     = (Group("CM", units=8, top="TOPM"), Group("CU", units=1, top="TOPU")),
    dummy_ring = True,
)
