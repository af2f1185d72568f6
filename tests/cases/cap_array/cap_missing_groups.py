# ============================================================================
# cap_missing_groups.py: cap array without its groups
# ============================================================================

from goose_bias.primitives.cap_array import CapArray

PARAMS = CapArray(name="cap_missing_groups", side_um=10.0, rows=2, columns=2)
