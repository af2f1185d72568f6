# ============================================================================
# devices_fe_reset_p.py: PMOS half of the reset transmission gate
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_fe_reset_p",
    groups = (Group("RP", fingers=1, width_um=0.5, length_um=0.13, gate="RSTB", source="VRST", drain="VO2",
                    device="pmos", role="switch"),),
)
