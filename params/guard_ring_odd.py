# ============================================================================
# guard_ring_odd.py: guarded pmos with sizes on odd 5 nm steps
# ============================================================================

from goose_bias.primitives.guard_ring import GuardRing

PARAMS = GuardRing(
    name             = "guard_ring_odd",
    device           = "pmos",
    device_width_um  = 1.235,
    device_length_um = 6.665,
    ring_width_um    = 0.885,
)
