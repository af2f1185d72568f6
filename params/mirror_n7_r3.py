# ============================================================================
# mirror_n7_r3.py: 7-bit mirror array folded into three rows
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(
    name            = "mirror_n7_r3",
    bits            = 7,
    rows            = 3,
    unit_width_um   = 2.5,
    unit_length_um  = 10.0,
    reference_units = 8,
)
