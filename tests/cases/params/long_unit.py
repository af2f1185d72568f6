# ============================================================================
# long_unit.py: unit length above the PCell maximum
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(name="long_unit", bits=3, rows=1, unit_width_um=2.5,
                     unit_length_um=10.005, reference_units=2)
