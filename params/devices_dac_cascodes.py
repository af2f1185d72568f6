# ============================================================================
# devices_dac_cascodes.py: cascodes of the seven DAC bits, gates on VCAS
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name   = "devices_dac_cascodes",
    rows   = 7,
    groups = tuple(Group(f"CAS{bit}", fingers=2 ** bit, width_um=2.5, length_um=10.0,
                         gate="VCAS", source=f"M{bit}", drain=f"C{bit}") for bit in range(7)),
)
