# ============================================================================
# spread_4_in_3.py: one grouped group of 4 fingers in 3 rows
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "spread_4_in_3",
    rows   = 3,
    groups = (Group("A", fingers=4, width_um=1.0, length_um=0.5, gate="G", source="VSS", drain="D"),),
)
