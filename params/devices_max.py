# ============================================================================
# devices_max.py: device array at the largest W and L
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_max",
    groups = (
        Group("NMAX", fingers=1, width_um=10.0, length_um=10.0, gate="G", source="VSS", drain="DN"),
        Group("PMAX", fingers=1, width_um=10.0, length_um=10.0, gate="G", source="VDD", drain="DP",
              device="pmos"),
    ),
)
