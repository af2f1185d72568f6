# ============================================================================
# devices_min.py: device array at the smallest W and L
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_min",
    groups = (
        Group("NMIN", fingers=1, width_um=0.3, length_um=0.13, gate="G", source="VSS", drain="DN"),
        Group("PMIN", fingers=1, width_um=0.3, length_um=0.13, gate="G", source="VDD", drain="DP",
              device="pmos"),
    ),
)
