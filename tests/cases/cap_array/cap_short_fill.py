# ============================================================================
# cap_short_fill.py: group counts one unit short of the array
# ============================================================================

from goose_bias.primitives.cap_array import CapArray, Group

PARAMS = CapArray(name="cap_short_fill", side_um=10.0, rows=2, columns=2,
                  groups=(Group("C", units=3, top="TOP"),))
