# ============================================================================
# mirror_n8_r7.py: 8-bit mirror array folded into seven rows
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(
    name            = "mirror_n8_r7",
    bits            = 8,
    rows            = 7,
    unit_width_um   = 0.5,
    unit_length_um  = 2.0,
    reference_units = 6,
)
