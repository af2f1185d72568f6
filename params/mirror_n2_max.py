# ============================================================================
# mirror_n2_max.py: 2-bit mirror array of the largest PCell unit
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(
    name            = "mirror_n2_max",
    bits            = 2,
    rows            = 1,
    unit_width_um   = 10.0,
    unit_length_um  = 10.0,
    reference_units = 2,
)
