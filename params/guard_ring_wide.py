# ============================================================================
# guard_ring_wide.py: 1.76 um ring around a large pmos
# ============================================================================

from goose_bias.primitives.guard_ring import GuardRing

PARAMS = GuardRing(
    name             = "guard_ring_wide",
    device           = "pmos",
    device_width_um  = 6.52,
    device_length_um = 7.935,
    ring_width_um    = 1.76,
)
