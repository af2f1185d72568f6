# ============================================================================
# mirror_n3_odd.py: mirror array with units on odd 5 nm steps
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(
    name            = "mirror_n3_odd",
    bits            = 3,
    rows            = 1,
    unit_width_um   = 2.505,
    unit_length_um  = 0.895,
    reference_units = 2,
)
