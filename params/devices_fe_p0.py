# ============================================================================
# devices_fe_p0.py: front end second stage PMOS P0
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_fe_p0",
    groups = (Group("P0", fingers=4, width_um=5.0, length_um=1.0, gate="V1", source="VS2", drain="VO2",
                    device="pmos"),),
)
