# ============================================================================
# guard_ring_nmos.py: ptap ring around one sg13_lv_nmos
# ============================================================================

from goose_bias.primitives.guard_ring import GuardRing

PARAMS = GuardRing(
    name             = "guard_ring_nmos",
    device           = "nmos",
    device_width_um  = 2.0,
    device_length_um = 1.0,
)
