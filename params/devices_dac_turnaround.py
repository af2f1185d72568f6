# ============================================================================
# devices_dac_turnaround.py: PMOS turnaround that feeds the DAC replica
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "devices_dac_turnaround",
    placement = "interleaved",
    groups    = (
        Group("TIN",  fingers=2, width_um=1.0, length_um=10.0, gate="VT", source="VDD", drain="VT",
              device="pmos"),
        Group("TOUT", fingers=2, width_um=1.0, length_um=10.0, gate="VT", source="VDD", drain="VCAS",
              device="pmos"),
    ),
)
