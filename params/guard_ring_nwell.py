# ============================================================================
# guard_ring_nwell.py: ptap ring around a pmos in its tapped NWell
# ============================================================================

from goose_bias.primitives.guard_ring import GuardRing

PARAMS = GuardRing(
    name             = "guard_ring_nwell",
    device           = "pmos",
    device_width_um  = 4.0,
    device_length_um = 2.0,
)
