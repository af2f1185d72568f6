# ============================================================================
# wrong_name.py: PARAMS named after another file
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(name="mirror_other", bits=3, rows=1, unit_width_um=2.5,
                     unit_length_um=10.0, reference_units=2)
