# ============================================================================
# npn_nx10.py: widest npn13G2 pair on a floating emitter and Metal5 straps
# ============================================================================

from goose_bias.primitives.npn_array import Group, NpnArray

PARAMS = NpnArray(
    name          = "npn_nx10",
    emitter_count = 10,
    emitter       = "VE",
    strap_metal   = "Metal5",
    centre        = "QB",
    groups        = (
        Group("QA", devices=2, collector="CA", base="BA"),
        Group("QB", devices=1, collector="CB", base="CA"),
    ),
)
