# ============================================================================
# guard_ring_min.py: narrowest ring around the smallest nmos
# ============================================================================

from goose_bias.primitives.guard_ring import GuardRing

PARAMS = GuardRing(
    name             = "guard_ring_min",
    device           = "nmos",
    device_width_um  = 0.3,
    device_length_um = 0.13,
    ring_width_um    = 0.78,
)
