# ============================================================================
# mirror_n7_r5.py: 7-bit mirror array, five rows, 1:1 reference
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(
    name            = "mirror_n7_r5",
    bits            = 7,
    rows            = 5,
    unit_width_um   = 2.0,
    unit_length_um  = 5.0,
    reference_units = 64,
)
