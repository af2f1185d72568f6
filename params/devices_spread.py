# ============================================================================
# devices_spread.py: 7 grouped fingers spread over 5 rows
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "devices_spread",
    rows      = 5,
    placement = "grouped",
    groups    = (
        Group("NSP", fingers=7, width_um=1.0, length_um=0.5, gate="G", source="VSS", drain="D"),
    ),
)
