# ============================================================================
# devices_dac_switches.py: DAC bit switches sized by weight, drains on IOUT
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_dac_switches",
    rows   = 3,
    groups = tuple(Group(f"SW{bit}", fingers=2 ** bit, width_um=0.3, length_um=0.13, gate=f"D{bit}",
                         source=f"C{bit}", drain="IOUT", role="switch") for bit in range(7)),
)
