# ============================================================================
# devices_fe_inverter.py: RST inverter that makes the reset complement
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_fe_inverter",
    groups = (
        Group("INVN", fingers=1, width_um=0.5, length_um=0.13, gate="RST", source="VSS", drain="RSTB",
              role="switch"),
        Group("INVP", fingers=1, width_um=1.0, length_um=0.13, gate="RST", source="VDD", drain="RSTB",
              device="pmos", role="switch"),
    ),
)
