# ============================================================================
# spread_7_in_5.py: one grouped group of 7 fingers in 5 rows
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "spread_7_in_5",
    rows   = 5,
    groups = (Group("A", fingers=7, width_um=1.0, length_um=0.5, gate="G", source="VSS", drain="D"),),
)
