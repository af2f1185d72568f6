# ============================================================================
# mirror_n3_min.py: 3-bit mirror array of the smallest unit
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(
    name            = "mirror_n3_min",
    bits            = 3,
    rows            = 3,
    unit_width_um   = 0.3,
    unit_length_um  = 0.5,
    reference_units = 2,
)
