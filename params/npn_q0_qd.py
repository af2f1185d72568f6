# ============================================================================
# npn_q0_qd.py: front end input stage Q0 with its bias diode Qd
# ============================================================================

from goose_bias.primitives.npn_array import Group, NpnArray

PARAMS = NpnArray(
    name          = "npn_q0_qd",
    emitter_count = 1,
    centre        = "Qd",
    groups        = (
        Group("Q0", devices=8, collector="VC1", base="VIN"),
        Group("Qd", devices=1, collector="VB",  base="VB"),
    ),
)
