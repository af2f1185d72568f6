# ============================================================================
# devices_fe_reset_n.py: NMOS half of the reset transmission gate
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_fe_reset_n",
    groups = (Group("RN", fingers=1, width_um=0.5, length_um=0.13, gate="RST", source="VRST", drain="VO2",
                    role="switch"),),
)
